* boostif constant-density bias
.subckt boostif_bias vdd vss iref tailgate
* reference input mirror, pin stays near 0.9 V at 100 uA
xmn0 iref iref vss vss sg13_hv_nmos w=20u l=2u ng=2        ; long channel for a pin well under 1.3 V and good matching
xmn1 pref iref vss vss sg13_hv_nmos w=5u l=2u ng=1         ; a quarter of the reference, 25 uA, to save supply current
xmp0 pref pref vdd vdd sg13_hv_pmos w=40u l=0.5u ng=8      ; 25 uA diode of the replica feed, 5 um fingers
xmp1 rep pref vdd vdd sg13_hv_pmos w=255u l=0.5u ng=51     ; 6.375:1 gives I_u / 8 = 159 uA, same 5 um fingers as the diode

* The replica leg runs at an eighth of I_u on an eighth of a tail unit to save 2.8 mW. Every
* tail still carries I_u, because the tail-to-reference finger ratio sets it, not the replica's Vbe.
xq0 rep rep tailgate vss npn13G2 Nx=1                      ; one unit at I_u / 8, Vbe about 54 mV under the pairs'
xmnt tailgate tailgate vss vss sg13_hv_nmos w=40u l=1u ng=4     ; 4 of a tail unit's 32 fingers, same Vgs as every tail

* wire load of the tail gate line across the core
xcw tailgate vss cparasitic c=60f
.ends boostif_bias

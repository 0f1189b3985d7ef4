* boostif constant-density bias
.subckt boostif_bias vdd vss iref tailgate
* reference input mirror, pin stays near 0.9 V at 100 uA
xmn0 iref iref vss vss sg13_hv_nmos w=20u l=2u ng=2        ; long channel for a pin well under 1.3 V and good matching
xmn1 pref iref vss vss sg13_hv_nmos w=10u l=2u ng=1        ; half the reference, 50 uA, to save supply current
xmp0 pref pref vdd vdd sg13_hv_pmos w=40u l=0.5u ng=8      ; 50 uA diode of the replica feed, 5 um fingers
xmp1 rep pref vdd vdd sg13_hv_pmos w=1020u l=0.5u ng=204   ; 25.5:1 gives I_u = 1.275 mA; wide to stay saturated with 0.3 V across at slow_cold

* replica HBT at the pair density on a copy of one tail unit
xq0 rep rep tailgate vss npn13G2 Nx=1                      ; one unit at I_u, the pairs' own density
xmnt tailgate tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; tail-reference unit, Vgs stays under 1.0 V at slow_cold

* wire load of the tail gate line across the core
xcw tailgate vss cparasitic c=60f
.ends boostif_bias

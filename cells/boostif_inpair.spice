* boostif input pair
.subckt boostif_inpair vdd vss inp inn outp outn tailgate makeup clamp
* loads, outp rises with inp
* R1 is rppd, not rsil, because the rsil corner and slope would double the make-up range and
* drop the stage-1 pole at 125 C. It is sized at rppd bcs and -40 C, where it must leave
* 0.3 mA to the make-up sources at D1 = 0.75 V.
xrca vdd outn vss rppd w=6u l=8.5u     ; 380 ohm
xrcb vdd outp vss rppd w=6u l=8.5u     ; 380 ohm, matched to the other load

* make-up sources, thin oxide in an n-well at vdd for a small drain capacitance. They feed the
* device end of the collector resistors, so those carry only the load current and drop little
xmka ca makeup vdd vdd sg13_lv_pmos w=160u l=0.3u ng=32   ; up to 2.6 mA at Vsd = 0.4 V
xmkb cb makeup vdd vdd sg13_lv_pmos w=160u l=0.3u ng=32   ; matched

* Collector resistors cut the electrothermal loop of the input pair (dP/dIc = Vce - Ic R), whose
* gain below the thermal corner is higher than above it. rhigh falls 0.23 %/K, so it is largest
* at -40 C, where the loop is largest, and smallest at 125 C, where Vce is least. The hot crossing
* (Vce1 at least 0.7 V) and the 0.3 V overload at the cold crossing (vce_max) bound its size.
xrka outn ca vss rhigh w=28u l=0.96u   ; about 52 ohm at 27 C, 62 ohm at -40 C, 41 ohm at 125 C
xrkb outp cb vss rhigh w=28u l=0.96u   ; matched; 28 um wide carries 8.4 mA at the kit's 0.3 mA/um, over the 5.1 mA of the overload
xcka outn ca cap_cmim w=80u l=80u      ; 9.6 pF bypass, corner near 300 MHz, so the band sees no collector resistor
xckb outp cb cap_cmim w=80u l=80u      ; 9.6 pF, matched

* clamp, each device in its own n-well tied to its source; the higher output passes current
* to the other once it rises above the clamp level of the common-mode loop
xclampa outp clamp outn outn sg13_lv_pmos w=40u l=0.13u ng=4   ; four replica fingers
xclampb outn clamp outp outp sg13_lv_pmos w=40u l=0.13u ng=4   ; four replica fingers

xcore ca cb inp inn ea eb vss boostif_inpair_core

* Peaking branch across the core's 10 ohm degeneration: above about 1.2 GHz it takes the
* degeneration to 2.5 ohm and lifts the top of the band, while the DC degeneration, and with it
* the gain pair's and the off devices' overload levels, stays as it was
xrpk ea pk vss rppd w=60u l=0.5u      ; 3.3 ohm
xcpk pk eb cap_cmim w=80u l=80u       ; 9.6 pF

* split tails, one unit each per HBT unit
xmta1 ea tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmta2 ea tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmtb1 eb tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmtb2 eb tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit

* wire loads
xcwa outp vss cparasitic c=20f
xcwb outn vss cparasitic c=20f
.ends boostif_inpair

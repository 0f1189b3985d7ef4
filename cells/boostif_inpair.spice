* boostif input pair
.subckt boostif_inpair vdd vss inp inn outp outn tailgate makeup clamp
.param wrk=28u wck=80u lr1=8.5u
* loads, outp rises with inp
* R1 is rppd, not rsil, because the rsil corner and slope would double the make-up range and
* drop the stage-1 pole at 125 C. It is sized at rppd bcs and -40 C, where it must leave
* 0.3 mA to the make-up sources at D1 = 0.75 V.
xrca vdd outn vss rppd w=6u l={lr1}
xrcb vdd outp vss rppd w=6u l={lr1}

* make-up sources, thin oxide in an n-well at vdd for a small drain capacitance; they feed the
* device end of the collector resistors
xmka ca makeup vdd vdd sg13_lv_pmos w=160u l=0.3u ng=32   ; up to 2.6 mA at Vsd = 0.4 V
xmkb cb makeup vdd vdd sg13_lv_pmos w=160u l=0.3u ng=32   ; matched

* collector resistors against the electrothermal loop
xrka outn ca vss rhigh w={wrk} l=0.96u ; collector resistor
xrkb outp cb vss rhigh w={wrk} l=0.96u ; matched
xcka outn ca cap_cmim w={wck} l={wck} ; bypass
xckb outp cb cap_cmim w={wck} l={wck} ; bypass

* clamp, each device in its own n-well tied to its source; the higher output passes current
* to the other once it rises above the clamp level of the common-mode loop
xclampa outp clamp outn outn sg13_lv_pmos w=40u l=0.13u ng=4   ; four replica fingers
xclampb outn clamp outp outp sg13_lv_pmos w=40u l=0.13u ng=4   ; four replica fingers

xcore ca cb inp inn ea eb vss boostif_inpair_core

* split tails, one unit each per HBT unit
xmta1 ea tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmta2 ea tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmtb1 eb tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmtb2 eb tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit

* wire loads
xcwa outp vss cparasitic c=20f
xcwb outn vss cparasitic c=20f
.ends boostif_inpair

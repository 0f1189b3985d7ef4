* boostif output pair
.subckt boostif_outbuf vdd vss inp inn outp outn tailgate
* drawn core: pair, degeneration with its peaking MIM, collector resistors with their bypass MIMs,
* and the back-terminations
xcore vddcore outp outn inp inn ka kb eacore ebcore vss boostif_outbuf_core

* drawn leads that end at the core's ports, estimated by layout/outbuf_core.py
xrvdd vdd vddcore Rparasitic R=0.093   ; both back-terminations' heads to the vdd rail, in parallel
xrea ea eacore Rparasitic R=0.499      ; side a's far unit to the middle of the ea track
xreb eb ebcore Rparasitic R=0.499      ; side b's far unit to the middle of the eb track

* split tails, one unit each per HBT unit
xmta1 ea tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmta2 ea tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmta3 ea tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmtb1 eb tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmtb2 eb tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmtb3 eb tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit

* Run from the core's output junctions to the pads. The pads are not drawn, so this wire load stays
* an estimate.
xcwa outp vss cparasitic c=30f
xcwb outn vss cparasitic c=30f
.ends boostif_outbuf

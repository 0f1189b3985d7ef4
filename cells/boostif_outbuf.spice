* boostif output pair
.subckt boostif_outbuf vdd vss inp inn outp outn tailgate
* drawn core: pair, degeneration with its peaking MIM, collector resistors with their bypass MIMs,
* and the back-terminations
xcore vddcore outp outn inp inn ka kb eacore ebcore vss boostif_outbuf_core

* drawn leads that end at the core's ports, estimated by layout/outbuf_core.py
xrvdd vdd vddcore Rparasitic R=0.093   ; both back-terminations' heads to the vdd rail, in parallel
xrea ea eacore Rparasitic R=0.499      ; side a's far unit to the middle of the ea track
xreb eb ebcore Rparasitic R=0.499      ; side b's far unit to the middle of the eb track

* Split tails, one unit each per HBT unit. Each source runs through a copy of a back-termination,
* so the tail current rises where the rsil falls (bcs, cold) and the swing at compression follows
* less of the rsil's spread; the widths give the tail-reference unit's current at tt.
xmta1 ea tailgate sa1 vss sg13_hv_nmos w=600u l=1u ng=60   ; 1.3 mA through 48 ohm
xmta2 ea tailgate sa2 vss sg13_hv_nmos w=600u l=1u ng=60
xmta3 ea tailgate sa3 vss sg13_hv_nmos w=600u l=1u ng=60
xmtb1 eb tailgate sb1 vss sg13_hv_nmos w=600u l=1u ng=60
xmtb2 eb tailgate sb2 vss sg13_hv_nmos w=600u l=1u ng=60
xmtb3 eb tailgate sb3 vss sg13_hv_nmos w=600u l=1u ng=60
xrsa1 sa1 vss vss rsil w=6u l=40u      ; 48 ohm, as a back-termination
xrsa2 sa2 vss vss rsil w=6u l=40u
xrsa3 sa3 vss vss rsil w=6u l=40u
xrsb1 sb1 vss vss rsil w=6u l=40u
xrsb2 sb2 vss vss rsil w=6u l=40u
xrsb3 sb3 vss vss rsil w=6u l=40u

* Run from the core's output junctions to the pads. The pads are not drawn, so this wire load stays
* an estimate.
xcwa outp vss cparasitic c=30f
xcwb outn vss cparasitic c=30f
.ends boostif_outbuf

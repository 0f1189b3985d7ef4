* boostif input pair
.subckt boostif_inpair vdd vss inp inn outp outn tailgate
* loads, outp rises with inp
xrca vdd outn vss rsil w=3u l=81u      ; 190 ohm, Vd1 of 0.5 V at 2.6 mA
xrcb vdd outp vss rsil w=3u l=81u      ; 190 ohm, matched to the other load

xcore outn outp inp inn ea eb vss boostif_inpair_core

* split tails, one unit each per HBT unit
xmta1 ea tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmta2 ea tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmtb1 eb tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmtb2 eb tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit

* wire loads
xcwa outp vss cparasitic c=20f
xcwb outn vss cparasitic c=20f
xcwe1 ea vss cparasitic c=10f
xcwe2 eb vss cparasitic c=10f
.ends boostif_inpair

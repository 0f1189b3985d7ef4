* boostif gain pair
.subckt boostif_gain2 vdd vss inp inn outp outn tailgate
* loads, outp rises with inp
xrca vdd outn vss rsil w=3u l=88u      ; 208 ohm, Vd2 of 0.54 V at 2.6 mA
xrcb vdd outp vss rsil w=3u l=88u      ; 208 ohm, matched to the other load

* pair, side a driven by inp, ABBA
xq1 outn inp ea vss npn13G2 Nx=1       ; one unit at I_u, its own area draw
xq2 outp inn eb vss npn13G2 Nx=1       ; one unit at I_u
xq3 outp inn eb vss npn13G2 Nx=1       ; one unit at I_u
xq4 outn inp ea vss npn13G2 Nx=1       ; one unit at I_u

* degeneration with a MIM peaking zero across its middle part
xrd1 ea pa vss rsil w=4u l=2u          ; fixed part, 6 ohm
xrd2 pa pb vss rsil w=4u l=1.5u        ; bypassed part, 5 ohm
xrd3 pb eb vss rsil w=4u l=2u          ; fixed part, 6 ohm
xcpk pa pb cap_cmim w=80u l=80u        ; 9.6 pF, zero near 3 GHz with the bypassed part

* split tails, one unit each per HBT unit
xmta1 ea tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmta2 ea tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmtb1 eb tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmtb2 eb tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit

* wire loads
xcwa outp vss cparasitic c=20f
xcwb outn vss cparasitic c=20f
.ends boostif_gain2

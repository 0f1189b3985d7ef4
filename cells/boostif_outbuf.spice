* boostif output pair
.subckt boostif_outbuf vdd vss inp inn outp outn tailgate
* back-terminations, outp rises with inp
xrca vdd outn vss rsil w=6u l=40u      ; 50 ohm back-termination
xrcb vdd outp vss rsil w=6u l=40u      ; 50 ohm back-termination

* Collector resistors lower Vce and cut each unit's electrothermal loop below the thermal
* corner. They are rppd, whose value hardly moves with temperature: rsil (+0.31 %/K) was
* smallest at -40 C, where the loop is largest, and largest at 125 C, where Vce is least.
* The MIM bypass takes them out above about 220 MHz so that the 1 GHz swing stays off the collectors.
xrka outn ka vss rppd w=16u l=7u       ; 121 ohm; Vce at least 0.57 V at 2.25 V and 125 C
xrkb outp kb vss rppd w=16u l=7u       ; 121 ohm, matched to the other side
xcka outn ka cap_cmim w=63u l=63u      ; 6 pF bypass
xckb outp kb cap_cmim w=63u l=63u      ; 6 pF bypass

* pair, three units a side for 3.9 mA a side
xq1 ka inp ea vss npn13G2 Nx=1         ; one unit at I_u
xq2 kb inn eb vss npn13G2 Nx=1         ; one unit at I_u
xq3 ka inp ea vss npn13G2 Nx=1         ; one unit at I_u
xq4 kb inn eb vss npn13G2 Nx=1         ; one unit at I_u
xq5 ka inp ea vss npn13G2 Nx=1         ; one unit at I_u
xq6 kb inn eb vss npn13G2 Nx=1         ; one unit at I_u

* degeneration with a MIM peaking zero
xrd1 ea pa vss rsil w=8u l=1u          ; fixed part, 2 ohm
xrd2 pa eb vss rsil w=8u l=1u          ; bypassed part, 2 ohm
xcpk pa eb cap_cmim w=80u l=80u        ; 9.6 pF, zero near 8 GHz to flatten the top of the band

* split tails, one unit each per HBT unit
xmta1 ea tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmta2 ea tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmta3 ea tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmtb1 eb tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmtb2 eb tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmtb3 eb tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit

* wire loads to the pads
xcwa outp vss cparasitic c=30f
xcwb outn vss cparasitic c=30f
.ends boostif_outbuf

* boostif gain pair
.subckt boostif_gain2 vdd vss inp inn outp outn tailgate
* loads, outp rises with inp
* rppd like the degeneration, so the gain follows one material and hardly moves with temperature
xrca vdd outn vss rppd w=10u l=6.5u    ; 176 ohm, D2 of 0.45 V at 2.55 mA
xrcb vdd outp vss rppd w=10u l=6.5u    ; 176 ohm, matched to the other load

* clamp at 0.3 V under vdd, 0.15 V above the rest level of each output
xlevel vdd level vss rppd w=0.5u l=57.7u                     ; 30 kohm, 0.3 V at 10 uA
xreplica level clamp clamp level sg13_lv_pmos w=10u l=0.13u  ; one finger of the clamp devices, own n-well
xmreplica clamp tailgate vss vss sg13_hv_nmos w=2.2u l=1u    ; 10 uA
xclampa outp clamp outn outn sg13_lv_pmos w=40u l=0.13u ng=4 ; four replica fingers
xclampb outn clamp outp outp sg13_lv_pmos w=40u l=0.13u ng=4 ; four replica fingers

* pair, side a driven by inp, ABBA
xq1 outn inp ea vss npn13G2 Nx=1       ; one unit at I_u, its own area draw
xq2 outp inn eb vss npn13G2 Nx=1       ; one unit at I_u
xq3 outp inn eb vss npn13G2 Nx=1       ; one unit at I_u
xq4 outn inp ea vss npn13G2 Nx=1       ; one unit at I_u

* Degeneration with a MIM peaking zero across its middle part. Most of it is bypassed, so the
* gain below the zero (and the thermal droop, which is there) falls against the band's top. The
* whole of it stays near the release-3 value, because under the 0.3 V overload the off emitter
* sits one tail current times the whole degeneration under the on one.
xrd1 ea pa vss rppd w=60u l=0.5u       ; fixed part, 3.3 ohm
xrd2 pa pb vss rppd w=10u l=1.2u       ; bypassed part, 38 ohm
xrd3 pb eb vss rppd w=60u l=0.5u       ; fixed part, 3.3 ohm
xcpk pa pb cap_cmim w=55u l=55u        ; 4.54 pF, zero near 0.9 GHz against the stage-1 and bus poles

* split tails, one unit each per HBT unit
xmta1 ea tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmta2 ea tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmtb1 eb tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmtb2 eb tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit

* wire loads
xcwa outp vss cparasitic c=20f
xcwb outn vss cparasitic c=20f
.ends boostif_gain2

* boostif gain pair core
.subckt boostif_gain2_core vdd outp outn inp inn ea eb vss
* loads side by side, outp rises with inp
* rppd like the degeneration, so the gain follows one material and hardly moves with temperature
xrca vdd outn vss rppd w=10u l=6.5u    ; 176 ohm, D2 of 0.45 V at 2.55 mA
xrcb vdd outp vss rppd w=10u l=6.5u    ; 176 ohm, matched to the other load

* ABBA row; side a is driven by inp
xq1 outn inp ea vss npn13G2 Nx=1       ; one unit at I_u, its own area draw
xq2 outp inn eb vss npn13G2 Nx=1       ; one unit at I_u
xq3 outp inn eb vss npn13G2 Nx=1       ; one unit at I_u
xq4 outn inp ea vss npn13G2 Nx=1       ; one unit at I_u

* Fixed parts split one a unit under its emitter, two in parallel a side. The middle part keeps
* most of the degeneration, so the off emitter under the 0.3 V overload sits one tail current
* times the whole of it under the on one.
xrd1 ea pa vss rppd w=30u l=0.5u       ; 6.6 ohm, under xq1
xrd2 pb eb vss rppd w=30u l=0.5u       ; 6.6 ohm, under xq2
xrd3 pb eb vss rppd w=30u l=0.5u       ; 6.6 ohm, under xq3
xrd4 ea pa vss rppd w=30u l=0.5u       ; 6.6 ohm, under xq4
xrm pa pb vss rppd w=10u l=1.2u        ; bypassed part, 38 ohm
xcpk pa pb cap_cmim w=55u l=55u        ; 4.54 pF, zero near 0.9 GHz against the stage-1 and bus poles
.ends boostif_gain2_core

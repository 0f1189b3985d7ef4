* boostif gain pair core with its drawn leads
* Diagnosis copy of cells/boostif_gain2_core.spice: every lead inside the drawn core is put in
* series as the kit's wire resistor, at the values that layout/gain2_core.py prints
.subckt boostif_gain2_core vdd outp outn inp inn ea eb vss
* loads and their output leads
xrca vdd loada vss rppd w=10u l=6.5u
xrcb vdd loadb vss rppd w=10u l=6.5u
xrla outn loada Rparasitic R=0.596
xrlb outp loadb Rparasitic R=0.596

* units with their collector and emitter leads
xq1 c1 inp e1 vss npn13G2 Nx=1
xq2 c2 inn e2 vss npn13G2 Nx=1
xq3 c3 inn e3 vss npn13G2 Nx=1
xq4 c4 inp e4 vss npn13G2 Nx=1
xrc1 c1 outn Rparasitic R=1.299
xrc2 c2 outp Rparasitic R=1.299
xrc3 c3 outp Rparasitic R=1.299
xrc4 c4 outn Rparasitic R=1.299
xre1 e1 ea Rparasitic R=0.463
xre2 e2 eb Rparasitic R=0.463
xre3 e3 eb Rparasitic R=0.463
xre4 e4 ea Rparasitic R=0.463

* degeneration, with the peaking link from the pa heads through the MIM to the pb track
xrd1 ea pa vss rppd w=30u l=0.5u
xrd2 pb eb vss rppd w=30u l=0.5u
xrd3 pb eb vss rppd w=30u l=0.5u
xrd4 ea pa vss rppd w=30u l=0.5u
xrm pa pb vss rppd w=10u l=1.2u
xrpk pa pk Rparasitic R=0.826
xcpk pk pb cap_cmim w=55u l=55u
.ends boostif_gain2_core

* boostif output pair core with its drawn leads
* Diagnosis copy of cells/boostif_outbuf_core.spice: every lead inside the drawn core is put in
* series as the kit's wire resistor, at the values that layout/outbuf_core.py prints.
* Run once on the ac bench's deck at tt, vcm 1.7 V, the other cores extracted: the schematic core
* gave 24.682 dB at DC, 23.613 dB least gain and a 1.864 GHz band, this copy 24.616 dB, 23.556 dB
* and 1.869 GHz.
.subckt boostif_outbuf_core vdd outp outn inp inn ka kb ea eb vss
* back-terminations, their half of the output junction
xrca vdd ta vss rsil w=6u l=40u
xrcb vdd tb vss rsil w=6u l=40u
xrta ta outn Rparasitic R=0.156
xrtb tb outp Rparasitic R=0.156

* collector resistors with their half of the junction and their track leads
xrka ha la vss rppd w=16u l=7u
xrkb hb lb vss rppd w=16u l=7u
xrha ha outn Rparasitic R=0.156
xrhb hb outp Rparasitic R=0.156
xrla la ka Rparasitic R=0.501
xrlb lb kb Rparasitic R=0.344

* bypass MIMs, top plates on the collectors, and their tabs
xcka pta bta cap_cmim w=63u l=63u
xckb ptb btb cap_cmim w=63u l=63u
xrpta ka pta Rparasitic R=0.099
xrptb kb ptb Rparasitic R=0.099
xrbta bta outn Rparasitic R=0.648
xrbtb btb outp Rparasitic R=0.648

* units with their collector straps and emitter straps down to the near pads
xq1 c1 inp e1 vss npn13G2 Nx=1
xq2 c2 inn e2 vss npn13G2 Nx=1
xq3 c3 inp e3 vss npn13G2 Nx=1
xq4 c4 inn e4 vss npn13G2 Nx=1
xq5 c5 inp e5 vss npn13G2 Nx=1
xq6 c6 inn e6 vss npn13G2 Nx=1
xrc1 c1 ka Rparasitic R=0.517
xrc2 c2 kb Rparasitic R=0.818
xrc3 c3 ka Rparasitic R=0.517
xrc4 c4 kb Rparasitic R=0.818
xrc5 c5 ka Rparasitic R=0.517
xrc6 c6 kb Rparasitic R=0.818
xre1 e1 ea Rparasitic R=0.357
xre2 e2 eb Rparasitic R=0.357
xre3 e3 ea Rparasitic R=0.357
xre4 e4 eb Rparasitic R=0.357
xre5 e5 ea Rparasitic R=0.357
xre6 e6 eb Rparasitic R=0.357

* pieces between their near and far pads
xrn1 ea n1 Rparasitic R=0.043
xrn2 eb n2 Rparasitic R=0.043
xrn3 ea n3 Rparasitic R=0.043
xrn4 eb n4 Rparasitic R=0.043
xrn5 ea n5 Rparasitic R=0.043
xrn6 eb n6 Rparasitic R=0.043
xrd1 n1 f1 vss rsil w=5.5u l=3.45u
xrd2 f2 n2 vss rsil w=5.5u l=3.45u
xrd3 n3 f3 vss rsil w=5.5u l=3.45u
xrd4 f4 n4 vss rsil w=5.5u l=3.45u
xrd5 n5 f5 vss rsil w=5.5u l=3.45u
xrd6 f6 n6 vss rsil w=5.5u l=3.45u
xrf1 f1 pa Rparasitic R=0.126
xrf2 f2 pa Rparasitic R=0.126
xrf3 f3 pa Rparasitic R=0.126
xrf4 f4 pa Rparasitic R=0.126
xrf5 f5 pa Rparasitic R=0.126
xrf6 f6 pa Rparasitic R=0.126

* peaking MIM halves through the pa tabs and the eb straps
xrpk pa pk Rparasitic R=0.219
xcpk1 pk eb cap_cmim w=80u l=40u
xcpk2 pk eb cap_cmim w=80u l=40u
.ends boostif_outbuf_core

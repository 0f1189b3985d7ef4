* boostif output pair core
.subckt boostif_outbuf_core vdd outp outn inp inn ka kb ea eb vss
* back-terminations, outp rises with inp
xrca vdd outn vss rsil w=6u l=40u      ; 50 ohm back-termination
xrcb vdd outp vss rsil w=6u l=40u      ; 50 ohm back-termination

* Collector resistors lower Vce and cut each unit's electrothermal loop below the thermal
* corner. They are rppd, whose value hardly moves with temperature: rsil (+0.31 %/K) was
* smallest at -40 C, where the loop is largest, and largest at 125 C, where Vce is least.
* The MIM bypass takes them out above about 220 MHz so that the 1 GHz swing stays off the collectors.
xrka outn ka vss rppd w=16u l=7u       ; 121 ohm; Vce at least 0.57 V at 2.25 V and 125 C
xrkb outp kb vss rppd w=16u l=7u       ; 121 ohm, matched to the other side
* Each bypass MIM has its top plate on the collector, so that the bottom plate's capacitance to the
* substrate sits on the 25 ohm output instead of the collector.
xcka ka outn cap_cmim w=63u l=63u      ; 6 pF bypass
xckb kb outp cap_cmim w=63u l=63u      ; 6 pF bypass

* ABABAB row, three units a side for 3.825 mA a side
xq1 ka inp ea vss npn13G2 Nx=1         ; one unit at I_u
xq2 kb inn eb vss npn13G2 Nx=1         ; one unit at I_u
xq3 ka inp ea vss npn13G2 Nx=1         ; one unit at I_u
xq4 kb inn eb vss npn13G2 Nx=1         ; one unit at I_u
xq5 ka inp ea vss npn13G2 Nx=1         ; one unit at I_u
xq6 kb inn eb vss npn13G2 Nx=1         ; one unit at I_u

* Degeneration in one piece under each emitter, all meeting at pa, with a MIM peaking zero across
* side b's pieces
xrd1 ea pa vss rsil w=5.5u l=3.45u     ; 6 ohm under xq1, three make side a's 2 ohm
xrd2 pa eb vss rsil w=5.5u l=3.45u     ; 6 ohm under xq2, three make the bypassed 2 ohm
xrd3 ea pa vss rsil w=5.5u l=3.45u     ; 6 ohm under xq3
xrd4 pa eb vss rsil w=5.5u l=3.45u     ; 6 ohm under xq4
xrd5 ea pa vss rsil w=5.5u l=3.45u     ; 6 ohm under xq5
xrd6 pa eb vss rsil w=5.5u l=3.45u     ; 6 ohm under xq6
* The kit allows 5625 um2 a MIM (MIM.g), so the 9.6 pF is drawn in two halves
xcpk1 pa eb cap_cmim w=80u l=40u       ; 4.8 pF, with xcpk2 a zero near 8 GHz to flatten the top of the band
xcpk2 pa eb cap_cmim w=80u l=40u       ; 4.8 pF
.ends boostif_outbuf_core

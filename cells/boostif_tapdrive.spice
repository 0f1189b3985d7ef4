* boostif tap switch drive
.subckt boostif_tapdrive vdd vss s1p s1n tailgate
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15

* sense the stage-1 output common mode
xsensep s1p sense vss rppd w=0.5u l=77u      ; 40 kohm, 0.4 % of the stage-1 differential load
xsensen s1n sense vss rppd w=0.5u l=77u      ; 40 kohm, matched

* Hang the rail one drop under the sensed level. The drop stays near 1.0 V at the slow, hot,
* low-supply end, not the 1.2 V that the thin oxide could carry at rest, because the 0.3 V overload
* lifts one stage-1 output 0.15 V over the common mode and with it the on switch's source.
xdrop sense rail vss rppd w=0.5u l=57.7u     ; 30 kohm, with the sense pair 50 kohm
xsink rail tailgate vss vss sg13_hv_nmos w=2.3u l=1u   ; 10 uA, I_u / 128
* Give the rail a path to vss that needs no bias, so that through a supply ramp it sits at half
* the sensed level and the selected tap conducts before the tails draw base current from the bus.
* At rest it adds the rail's own level to the drop: (sense + 0.5 V) / 2 in all, 1.05 to 1.3 V.
xstart rail vss vss rppd w=0.5u l=96.2u      ; 50 kohm
* Tie the rail to the sensed level, not to vss, so that it follows the stage-1 outputs through a
* supply ramp and takes the gate charge of a code change
xcrail sense rail cap_cmim w=18.2u l=18.2u   ; 0.5 pF, 25 ns with the drop resistors

* Drive each tap's gates between vdd (off) and the rail (on). The level shifters stay referenced
* to vss, because their input nMOS would see under 0.55 V of gate drive from the rail.
xpoff0 g0 d0 vdd vdd sg13_hv_pmos w=2u l=0.45u     ; charges 60 fF of gate and wire in about 1 ns
xnon0 g0 d0 rail vss sg13_hv_nmos w=2u l=0.45u     ; source on the rail, 1.3 V or more of drive when on
xpoff1 g1 d1 vdd vdd sg13_hv_pmos w=2u l=0.45u
xnon1 g1 d1 rail vss sg13_hv_nmos w=2u l=0.45u
xpoff2 g2 d2 vdd vdd sg13_hv_pmos w=2u l=0.45u
xnon2 g2 d2 rail vss sg13_hv_nmos w=2u l=0.45u
xpoff3 g3 d3 vdd vdd sg13_hv_pmos w=2u l=0.45u
xnon3 g3 d3 rail vss sg13_hv_nmos w=2u l=0.45u
xpoff4 g4 d4 vdd vdd sg13_hv_pmos w=2u l=0.45u
xnon4 g4 d4 rail vss sg13_hv_nmos w=2u l=0.45u
xpoff5 g5 d5 vdd vdd sg13_hv_pmos w=2u l=0.45u
xnon5 g5 d5 rail vss sg13_hv_nmos w=2u l=0.45u
xpoff6 g6 d6 vdd vdd sg13_hv_pmos w=2u l=0.45u
xnon6 g6 d6 rail vss sg13_hv_nmos w=2u l=0.45u
xpoff7 g7 d7 vdd vdd sg13_hv_pmos w=2u l=0.45u
xnon7 g7 d7 rail vss sg13_hv_nmos w=2u l=0.45u
xpoff8 g8 d8 vdd vdd sg13_hv_pmos w=2u l=0.45u
xnon8 g8 d8 rail vss sg13_hv_nmos w=2u l=0.45u
xpoff9 g9 d9 vdd vdd sg13_hv_pmos w=2u l=0.45u
xnon9 g9 d9 rail vss sg13_hv_nmos w=2u l=0.45u
xpoff10 g10 d10 vdd vdd sg13_hv_pmos w=2u l=0.45u
xnon10 g10 d10 rail vss sg13_hv_nmos w=2u l=0.45u
xpoff11 g11 d11 vdd vdd sg13_hv_pmos w=2u l=0.45u
xnon11 g11 d11 rail vss sg13_hv_nmos w=2u l=0.45u
xpoff12 g12 d12 vdd vdd sg13_hv_pmos w=2u l=0.45u
xnon12 g12 d12 rail vss sg13_hv_nmos w=2u l=0.45u
xpoff13 g13 d13 vdd vdd sg13_hv_pmos w=2u l=0.45u
xnon13 g13 d13 rail vss sg13_hv_nmos w=2u l=0.45u
xpoff14 g14 d14 vdd vdd sg13_hv_pmos w=2u l=0.45u
xnon14 g14 d14 rail vss sg13_hv_nmos w=2u l=0.45u
xpoff15 g15 d15 vdd vdd sg13_hv_pmos w=2u l=0.45u
xnon15 g15 d15 rail vss sg13_hv_nmos w=2u l=0.45u

xcw rail vss cparasitic c=30f
.ends boostif_tapdrive

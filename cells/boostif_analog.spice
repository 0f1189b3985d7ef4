* boostif analog macro
.subckt boostif_analog vdd vddd vss iref inp inn outp outn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ mag0 mag1 mag2 mag3 mag4 sign
xbias vdd vss iref tailgate boostif_bias

* signal path
xinpair vdd vss inp inn s1p s1n tailgate makeup clamp1 boostif_inpair
xcmloop vdd vss inp inn s1p s1n tailgate makeup clamp1 boostif_cmloop
xatten vdd vss s1p s1n tapbusp tapbusn
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 boostif_atten
* bus run inside the drawn attenuator, from the far switch to its port (layout script's estimate)
xrbusp tapbusp busp Rparasitic R=2.72
xrbusn tapbusn busn Rparasitic R=2.72
xgain2 vdd vss busp busn s2p s2n tailgate boostif_gain2
xoutbuf vdd vss s2p s2n outp outn tailgate boostif_outbuf

* offset DAC on the stage-1 loads
xdac vdd vss tailgate s1p s1n tsign tsignb t0 t1 t2 t3 t4 boostif_dac

* Level shifters, then the tap drive. d15 is the shifter's inverted output, because sel15 is
* active low. Without vddd the shifters hold no defined state, so vddd and a logic reset must
* come before the output is used.
xls0 sel0 d0 dx0 vdd vddd vss boostif_lvlshift
xls1 sel1 d1 dx1 vdd vddd vss boostif_lvlshift
xls2 sel2 d2 dx2 vdd vddd vss boostif_lvlshift
xls3 sel3 d3 dx3 vdd vddd vss boostif_lvlshift
xls4 sel4 d4 dx4 vdd vddd vss boostif_lvlshift
xls5 sel5 d5 dx5 vdd vddd vss boostif_lvlshift
xls6 sel6 d6 dx6 vdd vddd vss boostif_lvlshift
xls7 sel7 d7 dx7 vdd vddd vss boostif_lvlshift
xls8 sel8 d8 dx8 vdd vddd vss boostif_lvlshift
xls9 sel9 d9 dx9 vdd vddd vss boostif_lvlshift
xls10 sel10 d10 dx10 vdd vddd vss boostif_lvlshift
xls11 sel11 d11 dx11 vdd vddd vss boostif_lvlshift
xls12 sel12 d12 dx12 vdd vddd vss boostif_lvlshift
xls13 sel13 d13 dx13 vdd vddd vss boostif_lvlshift
xls14 sel14 d14 dx14 vdd vddd vss boostif_lvlshift
xls15 sel15 dx15 d15 vdd vddd vss boostif_lvlshift
xls16 mag0 t0 tx0 vdd vddd vss boostif_lvlshift
xls17 mag1 t1 tx1 vdd vddd vss boostif_lvlshift
xls18 mag2 t2 tx2 vdd vddd vss boostif_lvlshift
xls19 mag3 t3 tx3 vdd vddd vss boostif_lvlshift
xls20 mag4 t4 tx4 vdd vddd vss boostif_lvlshift
xls21 sign tsign tsignb vdd vddd vss boostif_lvlshift
xtapdrive vdd vss s1p s1n tailgate
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 boostif_tapdrive

* wire loads of the switch lines and the stage-2 to stage-3 run
xcg0 g0 vss cparasitic c=8f
xcg1 g1 vss cparasitic c=8f
xcg2 g2 vss cparasitic c=8f
xcg3 g3 vss cparasitic c=8f
xcg4 g4 vss cparasitic c=8f
xcg5 g5 vss cparasitic c=8f
xcg6 g6 vss cparasitic c=8f
xcg7 g7 vss cparasitic c=8f
xcg8 g8 vss cparasitic c=8f
xcg9 g9 vss cparasitic c=8f
xcg10 g10 vss cparasitic c=8f
xcg11 g11 vss cparasitic c=8f
xcg12 g12 vss cparasitic c=8f
xcg13 g13 vss cparasitic c=8f
xcg14 g14 vss cparasitic c=8f
xcg15 g15 vss cparasitic c=8f
xct0 t0 vss cparasitic c=8f
xct1 t1 vss cparasitic c=8f
xct2 t2 vss cparasitic c=8f
xct3 t3 vss cparasitic c=8f
xct4 t4 vss cparasitic c=8f
xcts tsign vss cparasitic c=8f
xctsb tsignb vss cparasitic c=8f
xcs2p s2p vss cparasitic c=15f ; gain pair to output pair, about 80 um of Metal3 at 0.183 fF/um
xcs2n s2n vss cparasitic c=15f ; matched
.ends boostif_analog

* boostif model fit: ladder, gain pair and output pair
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/boostif_gain2.spice
.include @ROOT@/cells/boostif_outbuf.spice

.param code=0 vtone=0

* supplies, bias from the reference current
vdd vdd 0 {vdd}
iref vdd iref 100u
xbias vdd 0 iref tailgate boostif_bias

* stage-1 outputs: their rest level behind a copy of the input pair's load, the n side
* mirroring the p side
vcm cm 0 @S1CM@
vdp ta cm dc 0 ac 0.5
vt20 tb ta dc 0 sin(0 {vtone} 20e6)
vt100 tc tb dc 0 sin(0 {vtone} 100e6)
vt300 dp tc dc 0 sin(0 {vtone} 300e6)
bdn dn 0 v = 2 * v(cm) - v(dp)
xrp dp s1p 0 rppd w=6u l=8.5u
xrn dn s1n 0 rppd w=6u l=8.5u

* the ladder, the code's tap selected through the tap drive
xatten vdd 0 s1p s1n busp busn g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 boostif_atten
vg0 d0 0 dc {code==0 ? vdd : 0}
vg1 d1 0 dc {code==1 ? vdd : 0}
vg2 d2 0 dc {code==2 ? vdd : 0}
vg3 d3 0 dc {code==3 ? vdd : 0}
vg4 d4 0 dc {code==4 ? vdd : 0}
vg5 d5 0 dc {code==5 ? vdd : 0}
vg6 d6 0 dc {code==6 ? vdd : 0}
vg7 d7 0 dc {code==7 ? vdd : 0}
vg8 d8 0 dc {code==8 ? vdd : 0}
vg9 d9 0 dc {code==9 ? vdd : 0}
vg10 d10 0 dc {code==10 ? vdd : 0}
vg11 d11 0 dc {code==11 ? vdd : 0}
vg12 d12 0 dc {code==12 ? vdd : 0}
vg13 d13 0 dc {code==13 ? vdd : 0}
vg14 d14 0 dc {code==14 ? vdd : 0}
vg15 d15 0 dc {code==15 ? vdd : 0}
xtapdrive vdd 0 s1p s1n tailgate d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 boostif_tapdrive

* gain pair loaded by the output pair, which drives the bench load
xgain2 vdd 0 busp busn s2p s2n tailgate boostif_gain2
xcs2p s2p 0 cparasitic c=15f
xcs2n s2n 0 cparasitic c=15f
xoutbuf vdd 0 s2p s2n outp outn tailgate boostif_outbuf
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f

.nodeset v(tailgate)=0.9 v(xbias.rep)=1.74
.nodeset v(busp)=@S1CM@ v(busn)=@S1CM@ v(s2p)=@S2CM@ v(s2n)=@S2CM@
.nodeset v(outp)={vdd-0.2} v(outn)={vdd-0.2} v(xoutbuf.ka)={vdd-0.78} v(xoutbuf.kb)={vdd-0.78}

.control
* stage responses at code 0
ac dec 20 1e3 5e9
let ladder = (v(busp) - v(busn)) / (v(s1p) - v(s1n))
let stage2 = (v(s2p) - v(s2n)) / (v(busp) - v(busn))
let stage3 = (v(outp) - v(outn)) / (v(s2p) - v(s2n))
wrdata model_stage2 ladder stage2 stage3

* DC gains of the gain pair and the output pair
dc vdp -0.5m 0.5m 0.5m
let vbus = v(busp) - v(busn)
let vs2 = v(s2p) - v(s2n)
let vout = v(outp) - v(outn)
let gain2_dc = (vs2[2] - vs2[0]) / (vbus[2] - vbus[0])
let gain3_dc = (vout[2] - vout[0]) / (vs2[2] - vs2[0])
print gain2_dc gain3_dc

* 20, 100 and 300 MHz tones of 0.5 mV a side, read after 100 ns of settling
alterparam vtone = 0.5m
reset
tran 25p 150n 100n 50p
linearize busp busn s2p s2n outp outn
let vbus = v(busp) - v(busn)
let vs2 = v(s2p) - v(s2n)
let vout = v(outp) - v(outn)
wrdata model_stage2_tones vbus vs2 vout
alterparam vtone = 0
reset

* ladder loss of every code at 1 MHz
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  ac lin 1 1e6 1e6
  let loss = (v(busp) - v(busn)) / (v(s1p) - v(s1n))
  wrdata model_ladder_$code loss
end
echo "step = @STEP@"
.endc
.end

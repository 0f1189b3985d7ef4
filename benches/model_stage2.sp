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

* the ladder, tap code selected with its gate low
xatten vdd 0 s1p s1n busp busn g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 boostif_atten
vg0 d0 0 dc {code==0 ? 0 : vdd}
vg1 d1 0 dc {code==1 ? 0 : vdd}
vg2 d2 0 dc {code==2 ? 0 : vdd}
vg3 d3 0 dc {code==3 ? 0 : vdd}
vg4 d4 0 dc {code==4 ? 0 : vdd}
vg5 d5 0 dc {code==5 ? 0 : vdd}
vg6 d6 0 dc {code==6 ? 0 : vdd}
vg7 d7 0 dc {code==7 ? 0 : vdd}
vg8 d8 0 dc {code==8 ? 0 : vdd}
vg9 d9 0 dc {code==9 ? 0 : vdd}
vg10 d10 0 dc {code==10 ? 0 : vdd}
vg11 d11 0 dc {code==11 ? 0 : vdd}
vg12 d12 0 dc {code==12 ? 0 : vdd}
vg13 d13 0 dc {code==13 ? 0 : vdd}
vg14 d14 0 dc {code==14 ? 0 : vdd}
vg15 d15 0 dc {code==15 ? 0 : vdd}
rg0 d0 g0 1k
rg1 d1 g1 1k
rg2 d2 g2 1k
rg3 d3 g3 1k
rg4 d4 g4 1k
rg5 d5 g5 1k
rg6 d6 g6 1k
rg7 d7 g7 1k
rg8 d8 g8 1k
rg9 d9 g9 1k
rg10 d10 g10 1k
rg11 d11 g11 1k
rg12 d12 g12 1k
rg13 d13 g13 1k
rg14 d14 g14 1k
rg15 d15 g15 1k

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

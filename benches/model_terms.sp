* boostif model fit: gains and side current of the block chain at one condition
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/boostif_inpair.spice
.include @ROOT@/cells/boostif_gain2.spice
.include @ROOT@/cells/boostif_outbuf.spice
.include @ROOT@/cells/boostif_dac.spice

.param vcm=@VCM@

* supplies, bias from the reference current
vdd vdd 0 {vdd}
vout vddout 0 {vdd}
iref vdd iref 100u
xbias vdd 0 iref tailgate boostif_bias

* 100 ohm differential source, the n side mirroring the p side about vcm
vcm cm 0 {vcm}
vsp sp cm dc 0 ac 0.5
bsn sn 0 v = 2 * v(cm) - v(sp)
rsp sp inp 50
rsn sn inn 50

* input pair, its loop and the offset DAC at zero, the ladder at code 0, the gain pair and the
* output pair on its own supply into the bench load
xinpair vdd 0 inp inn s1p s1n tailgate makeup clamp1 boostif_inpair
xcmloop vdd 0 inp inn s1p s1n tailgate makeup clamp1 boostif_cmloop
xdac vdd 0 tailgate s1p s1n 0 vdd 0 0 0 0 0 boostif_dac
xatten vdd 0 s1p s1n busp busn g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 boostif_atten
xtapdrive vdd 0 s1p s1n tailgate vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 boostif_tapdrive
xgain2 vdd 0 busp busn s2p s2n tailgate boostif_gain2
xcs2p s2p 0 cparasitic c=15f
xcs2n s2n 0 cparasitic c=15f
xoutbuf vddout 0 s2p s2n outp outn tailgate boostif_outbuf
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f

.nodeset v(tailgate)=0.9 v(xbias.rep)=1.74
.nodeset v(s1p)={(vdd+vcm)/2-0.225} v(s1n)={(vdd+vcm)/2-0.225}
.nodeset v(busp)={(vdd+vcm)/2-0.225} v(busn)={(vdd+vcm)/2-0.225}
.nodeset v(makeup)={vdd-0.55} v(xcmloop.error)={(vdd+vcm)/2-0.2}
.nodeset v(s2p)={vdd-0.45} v(s2n)={vdd-0.45} v(outp)={vdd-0.2} v(outn)={vdd-0.2}
.nodeset v(xoutbuf.ka)={vdd-0.78} v(xoutbuf.kb)={vdd-0.78}

.control
op
let side_current = -i(vout) / 2
print side_current

* DC gain of each stage
dc vsp -0.5m 0.5m 0.5m
let vin = v(inp) - v(inn)
let vs1 = v(s1p) - v(s1n)
let vbus = v(busp) - v(busn)
let vs2 = v(s2p) - v(s2n)
let vo = v(outp) - v(outn)
let stage1_dc = (vs1[2] - vs1[0]) / (vin[2] - vin[0])
let ladder_dc = (vbus[2] - vbus[0]) / (vs1[2] - vs1[0])
let gain2_dc = (vs2[2] - vs2[0]) / (vbus[2] - vbus[0])
let gain3_dc = (vo[2] - vo[0]) / (vs2[2] - vs2[0])
print stage1_dc ladder_dc gain2_dc gain3_dc

* each stage above the thermal corner and at the top of the band, where AC is right
ac dec 5 200e6 3.2e9
let stage1 = (v(s1p) - v(s1n)) / (v(inp) - v(inn))
let ladder = (v(busp) - v(busn)) / (v(s1p) - v(s1n))
let stage2 = (v(s2p) - v(s2n)) / (v(busp) - v(busn))
let stage3 = (v(outp) - v(outn)) / (v(s2p) - v(s2n))
wrdata @NAME@ stage1 ladder stage2 stage3
echo "step = @STEP@"
.endc
.end

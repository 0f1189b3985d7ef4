boostif stage-1 common-mode loop, closed, stepped at its input and at its output
.include cells/boostif_inpair.spice
.include cells/boostif_gain2.spice
.include cells/boostif_outbuf.spice
.include cells/boostif_dac.spice

.param vcm=1.8 vstep=10m istep=0

vdd vdd 0 {vdd}
iref vdd iref 100u

* 100 ohm differential source; both sides step together
vcm cm 0 dc {vcm} pwl(0 {vcm} 200n {vcm} 200.1n {vcm+vstep})
vsp cm sp 0
vsn cm sn 0
rsp sp inp 50
rsn sn inn 50

* stage 1 and its loop, closed as in the macro
xbias vdd 0 iref tailgate boostif_bias
xinpair vdd 0 inp inn s1p s1n tailgate makeup clamp boostif_inpair
xcmloop vdd 0 inp inn s1p s1n tailgate makeup clamp boostif_cmloop

* a common-mode current step into both stage-1 outputs
iinp 0 s1p dc 0 pwl(0 0 200n 0 200.1n {istep})
iinn 0 s1n dc 0 pwl(0 0 200n 0 200.1n {istep})

* stage-1 loads as in the macro: gain code 0, trim 0
xatten vdd 0 s1p s1n busp busn g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 boostif_atten
xtapdrive vdd 0 s1p s1n tailgate vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 boostif_tapdrive
xdac vdd 0 tailgate s1p s1n 0 vdd 0 0 0 0 0 boostif_dac
xgain2 vdd 0 busp busn s2p s2n tailgate boostif_gain2
xoutbuf vdd 0 s2p s2n outp outn tailgate boostif_outbuf
xcs2p s2p 0 cparasitic c=15f
xcs2n s2n 0 cparasitic c=15f
rl outp outn 100
clp outp 0 200f
cln outn 0 200f

.nodeset v(tailgate)=0.85 v(xbias.rep)=1.75 v(s1p)={vdd-0.55} v(s1n)={vdd-0.55}
.nodeset v(makeup)={vdd-0.55} v(xcmloop.error)={(vdd+vcm)/2-0.2}
.nodeset v(s2p)={vdd-0.45} v(s2n)={vdd-0.45} v(outp)={vdd-0.2} v(outn)={vdd-0.2}

.control
* a 10 mV step of the input common mode at 200 ns; the last 400 ns give the settled level
tran 0.2n 1.4u 0 0.5n
linearize s1p s1n makeup
let s1cm = (v(s1p) + v(s1n)) / 2
wrdata cmloop_step_input s1cm v(makeup)

* a 5 uA step into each stage-1 output, the input held
alterparam vstep = 0
alterparam istep = 5u
reset
tran 0.2n 1.4u 0 0.5n
linearize s1p s1n makeup
let s1cm = (v(s1p) + v(s1n)) / 2
wrdata cmloop_step_current s1cm v(makeup)
.endc
.end

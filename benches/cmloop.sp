boostif stage-1 common-mode loop gain
.include cells/boostif_inpair.spice
.include cells/boostif_gain2.spice
.include cells/boostif_outbuf.spice
.include cells/boostif_dac.spice

.param vcm=1.8

vdd vdd 0 {vdd}
iref vdd iref 100u

* 100 ohm differential source at rest
vsp sp 0 {vcm}
vsn sn 0 {vcm}
rsp sp inp 50
rsn sn inn 50

* stage 1 and its loop, broken at the make-up gates
xbias vdd 0 iref tailgate boostif_bias
xinpair vdd 0 inp inn s1p s1n tailgate gates clamp boostif_inpair
xcmloop vdd 0 inp inn s1p s1n tailgate drive clamp boostif_cmloop
vbreak gates drive dc 0 ac 0
ibreak 0 gates dc 0 ac 0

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

* starting point; the self-heating HBTs can run away from an all-zero start
.nodeset v(tailgate)=0.85 v(xbias.rep)=1.75 v(s1p)={vdd-0.55} v(s1n)={vdd-0.55}
.nodeset v(s2p)={vdd-0.45} v(s2n)={vdd-0.45} v(outp)={vdd-0.2} v(outn)={vdd-0.2}
.nodeset v(gates)={vdd-0.55} v(drive)={vdd-0.55} v(xcmloop.error)={(vdd+vcm)/2-0.2}
.nodeset v(xinpair.ca)={vdd-0.6} v(xinpair.cb)={vdd-0.6} v(xoutbuf.ka)={vdd-0.78} v(xoutbuf.kb)={vdd-0.78}

.control
op

* report the stage-1 drop against its rule
let d1 = v(vdd) - (v(s1p) + v(s1n)) / 2
let d1_error_mv = 1000 * (d1 - 0.225 - (v(vdd) - (v(sp) + v(sn)) / 2) / 2)
let makeup_vsg = v(vdd) - v(gates)
let vce1 = v(xinpair.ca) - v(xinpair.ea)
print d1 d1_error_mv makeup_vsg vce1 v(xcmloop.ref) v(xcmloop.sense) v(xcmloop.error)

* inject a voltage, then a current, at the break
alter vbreak acmag=1
ac dec 20 1e3 10e9
let forward = -v(drive) / v(gates)
alter vbreak acmag=0
alter ibreak acmag=1
ac dec 20 1e3 10e9
let back = i(vbreak) / (1 - i(vbreak))

* combine the two injections into the loop gain
let loop = (ac1.forward * back - 1) / (ac1.forward + back + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac loop_dc_db find loop_db at=1e3
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=unity_hz
let phase_margin_deg = 180 + unity_deg
let unity_mhz = unity_hz / 1e6
print unity_mhz phase_margin_deg
.endc
.end

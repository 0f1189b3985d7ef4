* boostif model fit: input pair into the ladder and the gain pair
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/boostif_inpair.spice
.include @ROOT@/cells/boostif_gain2.spice
.include @ROOT@/cells/boostif_outbuf.spice
.include @ROOT@/cells/boostif_dac.spice

.param vcm=@VCM@ vdif=0 mag=0 polarity=0 vtone=0

* supplies, bias from the reference current
vdd vdd 0 {vdd}
iref vdd iref 100u
xbias vdd 0 iref tailgate boostif_bias

* 100 ohm differential source; the n side mirrors the p side about vcm, so one swept or
* driven source sets a purely differential input
vcm cm 0 {vcm}
vsp sa cm dc {vdif/2} ac 0.5
vt20 sb sa dc 0 sin(0 {vtone} 20e6)
vt100 sc sb dc 0 sin(0 {vtone} 100e6)
vt300 sp sc dc 0 sin(0 {vtone} 300e6)
bsn sn 0 v = 2 * v(cm) - v(sp)
rsp sp inp 50
rsn sn inn 50

* input pair with its loop and the offset DAC, gates driven to 0 or vdd as by the level shifters
xinpair vdd 0 inp inn s1p s1n tailgate makeup clamp1 boostif_inpair
xcmloop vdd 0 inp inn s1p s1n tailgate makeup clamp1 boostif_cmloop
xdac vdd 0 tailgate s1p s1n tsign tsignb t0 t1 t2 t3 t4 boostif_dac
vsign tsign 0 dc {polarity * vdd}
vsignb tsignb 0 dc {vdd - polarity * vdd}
vt0 t0 0 dc {(floor(mag/1) - 2*floor(mag/2)) * vdd}
vt1 t1 0 dc {(floor(mag/2) - 2*floor(mag/4)) * vdd}
vt2 t2 0 dc {(floor(mag/4) - 2*floor(mag/8)) * vdd}
vt3 t3 0 dc {(floor(mag/8) - 2*floor(mag/16)) * vdd}
vt4 t4 0 dc {(floor(mag/16) - 2*floor(mag/32)) * vdd}

* next stage: the ladder at code 0 and the gain pair on its bus
xatten vdd 0 s1p s1n busp busn g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 boostif_atten
xtapdrive vdd 0 s1p s1n tailgate vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 boostif_tapdrive
xgain2 vdd 0 busp busn s2p s2n tailgate boostif_gain2
xcs2p s2p 0 cparasitic c=15f
xcs2n s2n 0 cparasitic c=15f

.nodeset v(tailgate)=0.9 v(xbias.rep)=1.74
.nodeset v(s1p)={(vdd+vcm)/2-0.225} v(s1n)={(vdd+vcm)/2-0.225}
.nodeset v(busp)={(vdd+vcm)/2-0.225} v(busn)={(vdd+vcm)/2-0.225}
.nodeset v(makeup)={vdd-0.55} v(xcmloop.error)={(vdd+vcm)/2-0.2}
.nodeset v(s2p)={vdd-0.45} v(s2n)={vdd-0.45}

.control
* rest levels for the next decks
op
let s1_cm = (v(s1p) + v(s1n)) / 2
let s2_cm = (v(s2p) + v(s2n)) / 2
print s1_cm s2_cm

* stage responses at code 0
ac dec 20 1e3 5e9
let stage1 = (v(s1p) - v(s1n)) / (v(inp) - v(inn))
let ladder = (v(busp) - v(busn)) / (v(s1p) - v(s1n))
wrdata model_stage1 stage1 ladder

* DC gains, the slopes through zero of a dc sweep of the differential input
dc vsp -0.5m 0.5m 0.5m
let vin = v(inp) - v(inn)
let vs1 = v(s1p) - v(s1n)
let vbus = v(busp) - v(busn)
let vs2 = v(s2p) - v(s2n)
let stage1_dc = (vs1[2] - vs1[0]) / (vin[2] - vin[0])
let ladder_dc = (vbus[2] - vbus[0]) / (vs1[2] - vs1[0])
let gain2_dc = (vs2[2] - vs2[0]) / (vbus[2] - vbus[0])
print stage1_dc ladder_dc gain2_dc

* 20, 100 and 300 MHz tones of 0.5 mV a side, read after 100 ns of settling
alterparam vtone = 0.5m
reset
tran 25p 150n 100n 50p
linearize inp inn s1p s1n busp busn s2p s2n
let vin = v(inp) - v(inn)
let vs1 = v(s1p) - v(s1n)
let vbus = v(busp) - v(busn)
let vs2 = v(s2p) - v(s2n)
wrdata model_stage1_tones vin vs1 vbus vs2
alterparam vtone = 0

* offset, trim step and DC gain from 27 C to both ends of the range, each sweep
* starting from a converged 27 C point
alterparam vdif = 0
alterparam mag = 0
alterparam polarity = 0
reset
dc temp 27 -40 -6.7
wrdata model_untrimmed_cold v(s1p)-v(s1n) v(s2p)-v(s2n)
reset
dc temp 27 125 7
wrdata model_untrimmed_hot v(s1p)-v(s1n) v(s2p)-v(s2n)

alterparam vdif = 0.004
alterparam mag = 0
alterparam polarity = 0
reset
dc temp 27 -40 -6.7
wrdata model_gain_cold v(s1p)-v(s1n) v(s2p)-v(s2n)
reset
dc temp 27 125 7
wrdata model_gain_hot v(s1p)-v(s1n) v(s2p)-v(s2n)

alterparam vdif = 0
alterparam mag = 8
alterparam polarity = 1
reset
dc temp 27 -40 -6.7
wrdata model_trimmed_cold v(s1p)-v(s1n) v(s2p)-v(s2n)
reset
dc temp 27 125 7
wrdata model_trimmed_hot v(s1p)-v(s1n) v(s2p)-v(s2n)
echo "step = @STEP@"
.endc
.end

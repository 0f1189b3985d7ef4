boostif largest HBT collector-emitter voltage
.include cells/boostif_inpair.spice
.include cells/boostif_gain2.spice
.include cells/boostif_outbuf.spice
.include cells/boostif_dac.spice
.include cells/boostif_analog.spice
.include benches/testbed.sp

.param vcm=1.8 code=0 mag=0 sgn=0 vid=0 vac=0 ramp=0

* ramp = 1 brings vdd up first while the logic supply and every code input stay at 0 V
vdd vdd 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 1u {vdd})
vddd vddd 0 {vddd*(1-ramp)}
vsp sp 0 dc {vcm+vid/2} ac 0.5 sin({vcm+vid/2} {vac/2} 1e9)
vsn sn 0 dc {vcm-vid/2} ac -0.5 sin({vcm-vid/2} {-vac/2} 1e9)
xtb vdd vddd 0 sp sn outp outn boostif_testbed

.control
let worst = 0

* The thin-oxide tap switches see the stage-1 outputs and the bus on their sources and drains,
* and every tap lies between the two stage-1 outputs, so the largest gate voltage to any of
* those four nodes bounds every switch's oxide.
let oxide = 0

* at rest, trim off and at either full scale
foreach case 0 1 2
  if $case = 0
    alterparam mag=0
  else
    alterparam mag=31
  end
  if $case = 2
    alterparam sgn=1
  end
  reset
  op
  let vce = 0
  let vce = max(vce, vecmax(v(xtb.xdut.xbias.rep) - v(xtb.xdut.tailgate)))
  let vce = max(vce, vecmax(v(xtb.xdut.xinpair.ca) - v(xtb.xdut.xinpair.ea)))
  let vce = max(vce, vecmax(v(xtb.xdut.xinpair.cb) - v(xtb.xdut.xinpair.eb)))
  let vce = max(vce, vecmax(v(xtb.xdut.s2n) - v(xtb.xdut.xgain2.ea)))
  let vce = max(vce, vecmax(v(xtb.xdut.s2p) - v(xtb.xdut.xgain2.eb)))
  let vce = max(vce, vecmax(v(xtb.xdut.xoutbuf.ka) - v(xtb.xdut.xoutbuf.ea)))
  let vce = max(vce, vecmax(v(xtb.xdut.xoutbuf.kb) - v(xtb.xdut.xoutbuf.eb)))
  let worst = max(worst, vce)
  foreach node s1p s1n busp busn
    foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let oxide = max(oxide, vecmax(v(xtb.xdut.$node) - v(xtb.xdut.g$tap)))
      let oxide = max(oxide, vecmax(v(xtb.xdut.g$tap) - v(xtb.xdut.$node)))
    end
  end
  echo "rest, trim case $case: vce = $&vce, oxide so far = $&oxide"
end

* 0.3 V differential overload, both signs, trim at full scale
alterparam sgn=0
foreach vid 0.3 -0.3
  alterparam vid=$vid
  reset
  op
  let vce = 0
  let vce = max(vce, vecmax(v(xtb.xdut.xbias.rep) - v(xtb.xdut.tailgate)))
  let vce = max(vce, vecmax(v(xtb.xdut.xinpair.ca) - v(xtb.xdut.xinpair.ea)))
  let vce = max(vce, vecmax(v(xtb.xdut.xinpair.cb) - v(xtb.xdut.xinpair.eb)))
  let vce = max(vce, vecmax(v(xtb.xdut.s2n) - v(xtb.xdut.xgain2.ea)))
  let vce = max(vce, vecmax(v(xtb.xdut.s2p) - v(xtb.xdut.xgain2.eb)))
  let vce = max(vce, vecmax(v(xtb.xdut.xoutbuf.ka) - v(xtb.xdut.xoutbuf.ea)))
  let vce = max(vce, vecmax(v(xtb.xdut.xoutbuf.kb) - v(xtb.xdut.xoutbuf.eb)))
  let worst = max(worst, vce)
  foreach node s1p s1n busp busn
    foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let oxide = max(oxide, vecmax(v(xtb.xdut.$node) - v(xtb.xdut.g$tap)))
      let oxide = max(oxide, vecmax(v(xtb.xdut.g$tap) - v(xtb.xdut.$node)))
    end
  end
  echo "overload $vid V: vce = $&vce, oxide so far = $&oxide"
end

* 1 GHz swing sized for -10 dBm into 100 ohm
alterparam vid=0
alterparam mag=0
reset
ac lin 1 1e9 1e9
let g1g = abs(v(outp,outn)/v(xtb.inp,xtb.inn))
let drive = 0.1414 / g1g
alterparam vac=$&drive
reset
tran 5p 8n 0 10p
  let vce = 0
  let vce = max(vce, vecmax(v(xtb.xdut.xbias.rep) - v(xtb.xdut.tailgate)))
  let vce = max(vce, vecmax(v(xtb.xdut.xinpair.ca) - v(xtb.xdut.xinpair.ea)))
  let vce = max(vce, vecmax(v(xtb.xdut.xinpair.cb) - v(xtb.xdut.xinpair.eb)))
  let vce = max(vce, vecmax(v(xtb.xdut.s2n) - v(xtb.xdut.xgain2.ea)))
  let vce = max(vce, vecmax(v(xtb.xdut.s2p) - v(xtb.xdut.xgain2.eb)))
  let vce = max(vce, vecmax(v(xtb.xdut.xoutbuf.ka) - v(xtb.xdut.xoutbuf.ea)))
  let vce = max(vce, vecmax(v(xtb.xdut.xoutbuf.kb) - v(xtb.xdut.xoutbuf.eb)))
  let worst = max(worst, vce)
  foreach node s1p s1n busp busn
    foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let oxide = max(oxide, vecmax(v(xtb.xdut.$node) - v(xtb.xdut.g$tap)))
      let oxide = max(oxide, vecmax(v(xtb.xdut.g$tap) - v(xtb.xdut.$node)))
    end
  end
let vswing = vecmax(v(outp,outn))
echo "swing: out peak $&vswing V, vce = $&vce, oxide so far = $&oxide"

* supply ramp with the logic unpowered
alterparam vac=0
alterparam ramp=1
reset
tran 1n 3u
  let vce = 0
  let vce = max(vce, vecmax(v(xtb.xdut.xbias.rep) - v(xtb.xdut.tailgate)))
  let vce = max(vce, vecmax(v(xtb.xdut.xinpair.ca) - v(xtb.xdut.xinpair.ea)))
  let vce = max(vce, vecmax(v(xtb.xdut.xinpair.cb) - v(xtb.xdut.xinpair.eb)))
  let vce = max(vce, vecmax(v(xtb.xdut.s2n) - v(xtb.xdut.xgain2.ea)))
  let vce = max(vce, vecmax(v(xtb.xdut.s2p) - v(xtb.xdut.xgain2.eb)))
  let vce = max(vce, vecmax(v(xtb.xdut.xoutbuf.ka) - v(xtb.xdut.xoutbuf.ea)))
  let vce = max(vce, vecmax(v(xtb.xdut.xoutbuf.kb) - v(xtb.xdut.xoutbuf.eb)))
  let worst = max(worst, vce)
  foreach node s1p s1n busp busn
    foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let oxide = max(oxide, vecmax(v(xtb.xdut.$node) - v(xtb.xdut.g$tap)))
      let oxide = max(oxide, vecmax(v(xtb.xdut.g$tap) - v(xtb.xdut.$node)))
    end
  end
echo "vdd-first ramp: vce = $&vce, oxide so far = $&oxide"

let vce_max_v = worst
let switch_oxide_v = oxide
print vce_max_v switch_oxide_v
.endc
.end

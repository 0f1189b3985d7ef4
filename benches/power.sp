boostif supply power at rest in the state that draws the most
.include cells/boostif_inpair.spice
.include cells/boostif_gain2.spice
.include cells/boostif_outbuf.spice
.include cells/boostif_dac.spice
.include cells/boostif_analog.spice

.param vcm=1.8

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* reference current from vdd, so its power is counted at the supply voltage
iref vdd iref 100u

xdut vdd vddd 0 iref inp inn outp outn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ mag0 mag1 mag2 mag3 mag4 sign boostif_analog

* inputs at the common mode through the 100 ohm source
vsp sp 0 {vcm}
vsn sn 0 {vcm}
rsp sp inp 50
rsn sn inn 50

* 100 ohm differential load and pad capacitance
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f

* Window 0 holds trim 0 at gain code 0. The magnitude steps to full scale at 61 ns and is held
* 200 ns at code 0, because the common-mode loop settles from that step over about 150 ns and
* the power row is taken at rest. Windows 1 to 32 then walk gain codes 0 to 15 at sign 0, then
* again at sign 1, 40 ns each, every code input through 1 kohm.
vsel0 dsel0 0 pwl(0 {vddd} 260n {vddd} 261n 0 860n 0 861n {vddd} 900n {vddd} 901n 0)
vsel1 dsel1 0 pulse(0 {vddd} 260n 1n 1n 39n 640n)
vsel2 dsel2 0 pulse(0 {vddd} 300n 1n 1n 39n 640n)
vsel3 dsel3 0 pulse(0 {vddd} 340n 1n 1n 39n 640n)
vsel4 dsel4 0 pulse(0 {vddd} 380n 1n 1n 39n 640n)
vsel5 dsel5 0 pulse(0 {vddd} 420n 1n 1n 39n 640n)
vsel6 dsel6 0 pulse(0 {vddd} 460n 1n 1n 39n 640n)
vsel7 dsel7 0 pulse(0 {vddd} 500n 1n 1n 39n 640n)
vsel8 dsel8 0 pulse(0 {vddd} 540n 1n 1n 39n 640n)
vsel9 dsel9 0 pulse(0 {vddd} 580n 1n 1n 39n 640n)
vsel10 dsel10 0 pulse(0 {vddd} 620n 1n 1n 39n 640n)
vsel11 dsel11 0 pulse(0 {vddd} 660n 1n 1n 39n 640n)
vsel12 dsel12 0 pulse(0 {vddd} 700n 1n 1n 39n 640n)
vsel13 dsel13 0 pulse(0 {vddd} 740n 1n 1n 39n 640n)
vsel14 dsel14 0 pulse(0 {vddd} 780n 1n 1n 39n 640n)
vsel15 dsel15 0 pulse({vddd} 0 820n 1n 1n 39n 640n)
vmag0 dmag0 0 pwl(0 0 60n 0 61n {vddd})
vmag1 dmag1 0 pwl(0 0 60n 0 61n {vddd})
vmag2 dmag2 0 pwl(0 0 60n 0 61n {vddd})
vmag3 dmag3 0 pwl(0 0 60n 0 61n {vddd})
vmag4 dmag4 0 pwl(0 0 60n 0 61n {vddd})
vsign dsign 0 pwl(0 0 860n 0 861n {vddd})
rsel0 dsel0 sel0 1k
rsel1 dsel1 sel1 1k
rsel2 dsel2 sel2 1k
rsel3 dsel3 sel3 1k
rsel4 dsel4 sel4 1k
rsel5 dsel5 sel5 1k
rsel6 dsel6 sel6 1k
rsel7 dsel7 sel7 1k
rsel8 dsel8 sel8 1k
rsel9 dsel9 sel9 1k
rsel10 dsel10 sel10 1k
rsel11 dsel11 sel11 1k
rsel12 dsel12 sel12 1k
rsel13 dsel13 sel13 1k
rsel14 dsel14 sel14 1k
rsel15 dsel15 sel15 1k
rmag0 dmag0 mag0 1k
rmag1 dmag1 mag1 1k
rmag2 dmag2 mag2 1k
rmag3 dmag3 mag3 1k
rmag4 dmag4 mag4 1k
rsign dsign sign 1k

* start near the rest point; the self-heating HBTs can run away from an all-zero start
.nodeset v(xdut.tailgate)=0.9 v(xdut.xbias.rep)=1.74
.nodeset v(xdut.s1p)={(vdd+vcm)/2-0.225} v(xdut.s1n)={(vdd+vcm)/2-0.225}
.nodeset v(xdut.busp)={(vdd+vcm)/2-0.225} v(xdut.busn)={(vdd+vcm)/2-0.225}
.nodeset v(xdut.makeup)={vdd-0.55} v(xdut.xcmloop.error)={(vdd+vcm)/2-0.2}
.nodeset v(xdut.s2p)={vdd-0.45} v(xdut.s2n)={vdd-0.45} v(outp)={vdd-0.2} v(outn)={vdd-0.2}
.nodeset v(xdut.xoutbuf.ka)={vdd-0.78} v(xdut.xoutbuf.kb)={vdd-0.78}

.control
set numdgt=8
tran 0.2n 1500n

* average each window's second half
let draw = -(i(vdd) * v(vdd) + i(vddd) * v(vddd)) * 1e3
let worst = 0
let worst_window = -1
let window = 0
while window < 33
  let hold = 160
  if window = 0
    let hold = 0
  end
  let start = (40 + window * 40 + hold) * 1e-9
  let stop = (60 + window * 40 + hold) * 1e-9
  meas tran power avg draw from=$&start to=$&stop
  echo "window $&window: $&power mW"
  if window = 0
    let power_trim0_mw = power
  end
  if power > worst
    let worst = power
    let worst_window = window
  end
  let window = window + 1
end

* name the window that draws the most
let power_worst_mw = worst
let worst_gain_code = worst_window - 1 - 16 * floor((worst_window - 1) / 16)
let worst_sign = floor((worst_window - 1) / 16)
print power_worst_mw power_trim0_mw worst_gain_code worst_sign
.endc
.end

boostif AC against transient tones at gain code 0
.include cells/boostif_inpair.spice
.include cells/boostif_gain2.spice
.include cells/boostif_outbuf.spice
.include cells/boostif_dac.spice
.include cells/boostif_analog.spice
.include benches/testbed.sp

.param vcm=1.8 code=0 mag=0 sgn=0

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* Five tones of 0.1 mV a side, so that all five together keep the output pair under
* 0.01 dB of compression. The n side mirrors the p side about vcm.
vcm cm 0 {vcm}
vt100 sa cm dc 0 ac 0.5 sin(0 0.1m 100e6)
vt200 sb sa dc 0 sin(0 0.1m 200e6)
vt300 sc sb dc 0 sin(0 0.1m 300e6)
vt500 sd sc dc 0 sin(0 0.1m 500e6)
vt700 sp sd dc 0 sin(0 0.1m 700e6)
bsn sn 0 v = 2 * v(cm) - v(sp)
xtb vdd vddd 0 sp sn outp outn boostif_testbed

.control
* AC at the tone frequencies
ac lin 7 100e6 700e6
let gain = v(outp,outn) / v(xtb.inp,xtb.inn)
wrdata agreement_ac gain

* the tones together, 20 ns (two periods of 100 MHz) read after 100 ns of settling; a 10 ps
* step keeps the trapezoidal error at 700 MHz near 0.002 dB
tran 10p 120n 100n 10p
linearize outp outn xtb.inp xtb.inn
let vout = v(outp) - v(outn)
let vin = v(xtb.inp) - v(xtb.inn)
wrdata agreement_tran vin vout
.endc
.end

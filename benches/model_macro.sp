* boostif transistor macro at every code: DC, AC from 500 MHz, tones at code 0
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/boostif_inpair.spice
.include @ROOT@/cells/boostif_gain2.spice
.include @ROOT@/cells/boostif_outbuf.spice
.include @ROOT@/cells/boostif_dac.spice
.include @ROOT@/cells/boostif_analog.spice
.include @ROOT@/benches/testbed.sp

.param vcm=@VCM@ code=0 mag=0 sgn=0 vtone=0

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* the n side mirrors the p side about vcm, so one swept or driven source is purely differential
vcm cm 0 {vcm}
vsp sa cm dc 0 ac 0.5
vt20 sb sa dc 0 sin(0 {vtone} 20e6)
vt100 sc sb dc 0 sin(0 {vtone} 100e6)
vt300 sp sc dc 0 sin(0 {vtone} 300e6)
bsn sn 0 v = 2 * v(cm) - v(sp)
xtb vdd vddd 0 sp sn outp outn boostif_testbed

.control
* DC gain from a dc sweep, and AC only from 500 MHz, where it agrees with a transient
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  dc vsp -1m 1m 1m
  let vout = v(outp) - v(outn)
  let vin = v(xtb.inp) - v(xtb.inn)
  let dc$code = db((vout[2] - vout[0]) / (vin[2] - vin[0]))
  print dc$code
  ac dec 20 500e6 5e9
  let gain = db(v(outp,outn)/v(xtb.inp,xtb.inn))
  wrdata macro_codes_$code gain
end

* 20, 100 and 300 MHz tones of 0.5 mV a side at code 0, read after 100 ns of settling
alterparam code = 0
alterparam vtone = 0.5m
reset
tran 25p 150n 100n 50p
linearize outp outn xtb.inp xtb.inn
let vin = v(xtb.inp) - v(xtb.inn)
let vout = v(outp) - v(outn)
wrdata macro_tones vin vout
echo "step = @STEP@"
.endc
.end

boostif output 1 dB compression at 1 GHz
.include cells/boostif_inpair.spice
.include cells/boostif_gain2.spice
.include cells/boostif_outbuf.spice
.include cells/boostif_dac.spice
.include cells/boostif_analog.spice
.include benches/testbed.sp

.param vcm=1.8 code=0 mag=0 sgn=0 vac=0.002

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vsp sp 0 dc {vcm} sin({vcm} {vac/2} 1e9)
vsn sn 0 dc {vcm} sin({vcm} {-vac/2} 1e9)
xtb vdd vddd 0 sp sn outp outn boostif_testbed

.control
* stepped input amplitude; the last 4 ns (four periods) of each run are kept
* The three smallest steps set the small-signal gain, so they stay 20 dB under compression,
* which starts near 8 mV at 24 dB of gain. The steps above are about 1.5 dB apart.
let k = 0
foreach a 0.001 0.002 0.003 0.005 0.0065 0.008 0.0095 0.011 0.013 0.015 0.018 0.022 0.027 0.034
  alterparam vac=$a
  reset
  tran 5p 8n 0 10p
  linearize outp outn xtb.inp xtb.inn
  let vout = v(outp) - v(outn)
  let vinp = v(xtb.inp) - v(xtb.inn)
  wrdata p1db_step_$&k vout vinp
  let k = k + 1
end
echo "p1db steps = $&k"
.endc
.end

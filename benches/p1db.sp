boostif output 1 dB compression at 1 GHz
.include cells/boostif_inpair.spice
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
let amplitudes = ( 0.004 0.008 0.016 0.024 0.032 0.040 0.048 0.056 0.064 0.072 0.080 0.096 0.112 0.128 )
let n = length(amplitudes)
let k = 0
while k < n
  let a = amplitudes[k]
  alterparam vac=$&a
  reset
  tran 2p 8n 0 4p
  linearize v(outp,outn) v(xtb.inp,xtb.inn)
  let vout = v(outp,outn)
  let vinp = v(xtb.inp,xtb.inn)
  wrdata p1db_step_$&k vout vinp
  let k = k + 1
end
echo "p1db steps = $&n"
.endc
.end

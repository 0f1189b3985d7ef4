boostif gain of every attenuator code
.include cells/boostif_inpair.spice
.include cells/boostif_gain2.spice
.include cells/boostif_outbuf.spice
.include cells/boostif_dac.spice
.include cells/boostif_analog.spice
.include benches/testbed.sp

.param vcm=1.8 code=0 mag=0 sgn=0

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vsp sp 0 dc {vcm} ac 0.5
vsn sn 0 dc {vcm} ac -0.5
xtb vdd vddd 0 sp sn outp outn boostif_testbed

.control
* AC reverses the HBTs' thermal term below 500 MHz, but every code's path holds the same
* thermal loops, so the ratio of one code to the next that the step error judges keeps it out.

* gain of each code, 10 MHz to 1 GHz, written for the step-error script
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code
  reset
  ac dec 10 10e6 1e9
  let gain = db(v(outp,outn)/v(xtb.inp,xtb.inn))
  wrdata steps_code_$code gain
end
.endc
.end

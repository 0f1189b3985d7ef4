* boostif transistor macro as the ac and steps benches take it
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/boostif_inpair.spice
.include @ROOT@/cells/boostif_dac.spice
.include @ROOT@/cells/boostif_analog.spice
.include @ROOT@/benches/testbed.sp

.param vcm=@VCM@ code=0 mag=0 sgn=0

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vsp sp 0 dc {vcm} ac 0.5
vsn sn 0 dc {vcm} ac -0.5
xtb vdd vddd 0 sp sn outp outn boostif_testbed

.control
* response at code 0 from 1 kHz
ac dec 20 1e3 5e9
let gain = db(v(outp,outn)/v(xtb.inp,xtb.inn))
wrdata macro_response gain

* every code from 10 MHz to 1 GHz
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  ac dec 10 10e6 1e9
  let gain = db(v(outp,outn)/v(xtb.inp,xtb.inn))
  wrdata macro_steps_$code gain
end
echo "step = @STEP@"
.endc
.end

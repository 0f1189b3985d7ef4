* boostif model in the macro's testbed
.include @HEADER@
.include @ROOT@/model/boostif_model.spice
.include @TESTBED@

.param vcm=@VCM@ code=0 mag=0 sgn=0 vac=0 scale=@SCALE@

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vsp sp 0 dc {vcm} ac 0.5 sin({vcm} {vac*scale/2} 1e9)
vsn sn 0 dc {vcm} ac -0.5 sin({vcm} {-vac*scale/2} 1e9)
xtb vdd vddd 0 sp sn outp outn boostif_testbed

.control
pre_osdi @OSDI@

* DC and the macro's tone frequencies at code 0; the model's AC is its true response
foreach frequency 1e3 20e6 100e6 300e6
  ac lin 1 $frequency $frequency
  let gain = db(v(outp,outn)/v(xtb.inp,xtb.inn))
  wrdata model_low_$frequency gain
end

* every code at DC and from 500 MHz, as the macro is read
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  ac lin 1 1e3 1e3
  let gain = db(v(outp,outn)/v(xtb.inp,xtb.inn))
  wrdata model_dc_$code gain
  ac dec 20 500e6 5e9
  let gain = db(v(outp,outn)/v(xtb.inp,xtb.inn))
  wrdata model_codes_$code gain
end

* stepped 1 GHz tone at code 0, scaled to reach the output pair as in its block run
alterparam code = 0
foreach amplitude @TONES@
  alterparam vac = $amplitude
  reset
  tran 5p 8n 0 10p
  linearize outp outn xtb.inp xtb.inn
  let vdiff = v(outp) - v(outn)
  let vin = v(xtb.inp) - v(xtb.inn)
  wrdata model_tone_$amplitude vdiff vin
end
echo "step = @STEP@"
.endc
.end

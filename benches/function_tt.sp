boostif sixteen gain codes loaded through the logic at 100 MHz
.include cells/boostif_inpair.spice
.include cells/boostif_gain2.spice
.include cells/boostif_outbuf.spice
.include cells/boostif_dac.spice
.include cells/boostif_analog.spice
.include cells/boostif.spice

.param vcm=1.8 tone=4m

* logic models; the bridges follow the logic supply
.model boostif_adc adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p
.model boostif_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/boostif_ctrl.vvp"] delay=100p
.model boostif_dac dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref 100u

* 100 ohm differential source with a 100 MHz tone
vsp sp 0 dc {vcm} sin({vcm} {tone/2} 100e6)
vsn sn 0 dc {vcm} sin({vcm} {-tone/2} 100e6)
rsp sp inp 50
rsn sn inn 50

* 50 MHz clock with rising edges at 10 + 20 i ns, reset released at 50 ns
vclk clk 0 pulse(0 {vddd} 10n 100p 100p 9.9n 20n)
vrst rst_n 0 pwl(0 0 50n 0 50.1n {vddd})

* gain code k is loaded at 110 + 60 k ns; the bits count up as a binary counter
vg0 gain0 0 pulse(0 {vddd} 160n 100p 100p 59.9n 120n)
vg1 gain1 0 pulse(0 {vddd} 220n 100p 100p 119.9n 240n)
vg2 gain2 0 pulse(0 {vddd} 340n 100p 100p 239.9n 480n)
vg3 gain3 0 pulse(0 {vddd} 580n 100p 100p 479.9n 960n)
vload load_gain 0 pulse(0 {vddd} 102n 100p 100p 16n 60n)
vloadt load_trim 0 0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 0 0

xdut vdd vddd 0 iref inp inn outp outn clk rst_n load_gain load_trim
+ gain0 gain1 gain2 gain3 trim0 trim1 trim2 trim3 trim4 trim5 boostif

* 100 ohm differential load and pad capacitance
rl outp outn 100
clp outp 0 200f
cln outn 0 200f

.control
tran 100p 1.06u 0 200p

* output swing of each code over three periods, 15 ns after its load
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
meas tran input_pp pp vid from=125n to=155n
let worst = 0
let k = 0
while k < 16
  let t1 = 125n + 60n * k
  let t2 = t1 + 30n
  meas tran out_pp pp vod from=$&t1 to=$&t2
  let code_gain = 20 * log10(out_pp / input_pp)
  if k = 0
    let reference = code_gain
  end
  let error = abs(code_gain - (reference - k))
  echo "code $&k: gain $&code_gain dB, error $&error dB"
  let worst = max(worst, error)
  let k = k + 1
end
let code_error_db = worst
print code_error_db
.endc
.end

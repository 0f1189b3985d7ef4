boostif power-up, reset and gain code 0 through the logic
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

* Supplies ramp in 100 ns from a low-supply point whose operating point converges,
* because a ramp from zero stalls the kit's self-heating HBTs at -40 C. From 1.2 V the
* slow_cold point converged only by ngspice's transient fallback, and from 1.0 V it
* converges by gmin stepping at every corner. With the logic supply starting at 0.6 V no
* initial operating point converged, so it starts at two thirds.
vdd vdd 0 dc {vdd} pwl(0 1.0 100n {vdd})
vddd vddd 0 dc {vddd} pwl(0 {vddd*2/3} 100n {vddd})
iref vdd iref 100u

* 100 ohm differential source with a 100 MHz tone
vsp sp 0 dc {vcm} sin({vcm} {tone/2} 100e6)
vsn sn 0 dc {vcm} sin({vcm} {-tone/2} 100e6)
rsp sp inp 50
rsn sn inn 50

* 50 MHz clock; reset held until 150 ns; gain code 0 loaded at the edge at 200 ns
vclk clk 0 pulse(0 {vddd} 0 100p 100p 9.9n 20n)
vrst rst_n 0 pwl(0 0 150n 0 150.1n {vddd})
vload load_gain 0 pwl(0 0 190n 0 190.1n {vddd} 210n {vddd} 210.1n 0)
vg0 gain0 0 0
vg1 gain1 0 0
vg2 gain2 0 0
vg3 gain3 0 0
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
option method=gear
tran 100p 1u 0 200p

* gain of the tone over the last 100 ns
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
meas tran input_pp pp vid from=900n to=1u
meas tran output_pp pp vod from=900n to=1u
let gain_db = 20 * log10(output_pp / input_pp)
print gain_db

* last time the output common mode left a 1% band around its final value
let common = (v(outp) + v(outn)) / 2
meas tran final avg common from=900n to=1u
let excess = abs(common - final) - 0.01 * final
meas tran left when excess=0 cross=last
let settle_ns = max(0, (left - 100n) * 1e9)
print settle_ns
.endc
.end

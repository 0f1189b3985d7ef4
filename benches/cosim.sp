boostif logic through d_cosim into the behavioural model, self-checking
.include cells/boostif.spice
.include model/boostif_model.spice

* Model settings that the checks below expect. The input step, the offset and the trim step
* are kept small so that the output (8 mV step, 8.5 mV largest offset) stays far under the
* output pair's compression, and every attenuation is exactly its code in dB.
.param vcm=1.8 vin=0.5m
.param bench_vos=0.4m bench_lsb=0.05m bench_gain0=24
.csparam vin={vin}
.csparam bench_vos={bench_vos}
.csparam bench_lsb={bench_lsb}
.csparam bench_gain0={bench_gain0}

* Model in place of the transistor macro under the top cell's own bridges
.subckt boostif_analog vdd vddd vss iref inp inn outp outn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ mag0 mag1 mag2 mag3 mag4 sign
xmodel vdd vddd vss iref inp inn outp outn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ mag0 mag1 mag2 mag3 mag4 sign boostif_model
+ vos={bench_vos} trim_lsb={bench_lsb} gain0_db={bench_gain0}
+ att1_db=1 att2_db=2 att3_db=3 att4_db=4 att5_db=5 att6_db=6 att7_db=7 att8_db=8
+ att9_db=9 att10_db=10 att11_db=11 att12_db=12 att13_db=13 att14_db=14 att15_db=15
.ends boostif_analog

* logic models; the bridges follow the logic supply
.model boostif_adc adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p
.model boostif_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/boostif_ctrl.vvp"] delay=100p
.model boostif_dac dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref 100u

* 100 ohm differential source. Each 440 ns slot from 60 ns on holds the inputs equal for
* 140 ns, then steps the difference to +vin and to -vin for 140 ns each.
vsp sp 0 pwl(0 {vcm} 139.9n {vcm} 140n {vcm+vin/2} 279.9n {vcm+vin/2} 280n {vcm-vin/2}
+ 419.9n {vcm-vin/2} 420n {vcm} 440n {vcm}) r=0 td=60n
vsn sn 0 pwl(0 {vcm} 139.9n {vcm} 140n {vcm-vin/2} 279.9n {vcm-vin/2} 280n {vcm+vin/2}
+ 419.9n {vcm+vin/2} 420n {vcm} 440n {vcm}) r=0 td=60n
rsp sp inp 50
rsn sn inn 50

* 50 MHz clock with rising edges at 10 + 20 i ns
vclk clk 0 pulse(0 {vddd} 10n 100p 100p 9.9n 20n)

* Slot k starts at 60 + 440 k ns, and its loads are taken at the clock edge 10 ns before.
* The buses change 150 ns before that edge. While one register loads, the other bus holds
* a decoy (gain 5, trim 31), so that a register loading on the wrong strobe shows.
*   slot   gain bus  trim bus  load_gain  load_trim  rst_n       expected gain, trim
*   0      0         31        -          -          low to 40n  15, 0
*   1      5         37        -          yes        high        15, 37
*   2-17   0 to 15   31        yes        -          high        0 to 15, 37
*   18     10        26        yes        yes        high        10, 26
*   19     10        26        -          -          pulsed low  15, 0
*   20     0         37        yes        yes        high        0, 37
* Trim 37 is sign 1 with magnitude 5, trim 26 sign 0 with magnitude 26, and trim 31 sign 0
* with magnitude 31.
vrst rst_n 0 pwl(0 0 40n 0 40.1n {vddd} 8400n {vddd} 8400.1n 0 8420n 0 8420.1n {vddd})
vload load_gain 0 pwl(0 0 920n 0 920.1n {vddd} 940n {vddd} 940.1n 0
+ 1360n 0 1360.1n {vddd} 1380n {vddd} 1380.1n 0 1800n 0 1800.1n {vddd} 1820n {vddd} 1820.1n 0
+ 2240n 0 2240.1n {vddd} 2260n {vddd} 2260.1n 0 2680n 0 2680.1n {vddd} 2700n {vddd} 2700.1n 0
+ 3120n 0 3120.1n {vddd} 3140n {vddd} 3140.1n 0 3560n 0 3560.1n {vddd} 3580n {vddd} 3580.1n 0
+ 4000n 0 4000.1n {vddd} 4020n {vddd} 4020.1n 0 4440n 0 4440.1n {vddd} 4460n {vddd} 4460.1n 0
+ 4880n 0 4880.1n {vddd} 4900n {vddd} 4900.1n 0 5320n 0 5320.1n {vddd} 5340n {vddd} 5340.1n 0
+ 5760n 0 5760.1n {vddd} 5780n {vddd} 5780.1n 0 6200n 0 6200.1n {vddd} 6220n {vddd} 6220.1n 0
+ 6640n 0 6640.1n {vddd} 6660n {vddd} 6660.1n 0 7080n 0 7080.1n {vddd} 7100n {vddd} 7100.1n 0
+ 7520n 0 7520.1n {vddd} 7540n {vddd} 7540.1n 0 7960n 0 7960.1n {vddd} 7980n {vddd} 7980.1n 0
+ 8840n 0 8840.1n {vddd} 8860n {vddd} 8860.1n 0)
vloadt load_trim 0 pwl(0 0 480n 0 480.1n {vddd} 500n {vddd} 500.1n 0
+ 7960n 0 7960.1n {vddd} 7980n {vddd} 7980.1n 0 8840n 0 8840.1n {vddd} 8860n {vddd} 8860.1n 0)

* gain bus
vg0 gain0 0 pwl(0 0 340n 0 340.1n {vddd} 780n {vddd} 780.1n 0 1220n 0 1220.1n {vddd}
+ 1660n {vddd} 1660.1n 0 2100n 0 2100.1n {vddd} 2540n {vddd} 2540.1n 0 2980n 0 2980.1n {vddd}
+ 3420n {vddd} 3420.1n 0 3860n 0 3860.1n {vddd} 4300n {vddd} 4300.1n 0 4740n 0 4740.1n {vddd}
+ 5180n {vddd} 5180.1n 0 5620n 0 5620.1n {vddd} 6060n {vddd} 6060.1n 0 6500n 0 6500.1n {vddd}
+ 6940n {vddd} 6940.1n 0 7380n 0 7380.1n {vddd} 7820n {vddd} 7820.1n 0)
vg1 gain1 0 pwl(0 0 1660n 0 1660.1n {vddd} 2540n {vddd} 2540.1n 0 3420n 0 3420.1n {vddd}
+ 4300n {vddd} 4300.1n 0 5180n 0 5180.1n {vddd} 6060n {vddd} 6060.1n 0 6940n 0 6940.1n {vddd}
+ 8700n {vddd} 8700.1n 0)
vg2 gain2 0 pwl(0 0 340n 0 340.1n {vddd} 780n {vddd} 780.1n 0 2540n 0 2540.1n {vddd}
+ 4300n {vddd} 4300.1n 0 6060n 0 6060.1n {vddd} 7820n {vddd} 7820.1n 0)
vg3 gain3 0 pwl(0 0 4300n 0 4300.1n {vddd} 8700n {vddd} 8700.1n 0)

* trim bus
vt0 trim0 0 pwl(0 {vddd} 7820n {vddd} 7820.1n 0 8700n 0 8700.1n {vddd})
vt1 trim1 0 pwl(0 {vddd} 340n {vddd} 340.1n 0 780n 0 780.1n {vddd} 8700n {vddd} 8700.1n 0)
vt2 trim2 0 pwl(0 {vddd} 7820n {vddd} 7820.1n 0 8700n 0 8700.1n {vddd})
vt3 trim3 0 pwl(0 {vddd} 340n {vddd} 340.1n 0 780n 0 780.1n {vddd} 8700n {vddd} 8700.1n 0)
vt4 trim4 0 pwl(0 {vddd} 340n {vddd} 340.1n 0 780n 0 780.1n {vddd} 8700n {vddd} 8700.1n 0)
vt5 trim5 0 pwl(0 0 340n 0 340.1n {vddd} 780n {vddd} 780.1n 0 8700n 0 8700.1n {vddd})

xdut vdd vddd 0 iref inp inn outp outn clk rst_n load_gain load_trim
+ gain0 gain1 gain2 gain3 trim0 trim1 trim2 trim3 trim4 trim5 boostif

* 100 ohm differential load and pad capacitance
rl outp outn 100
clp outp 0 200f
cln outn 0 200f

.control
pre_osdi $ROOT/build/model/boostif.osdi

* Tighten the tolerances, because the offsets checked are microvolts on a common mode of volts
option reltol=1e-6 vntol=1e-9
save v(inp) v(inn) v(outp) v(outn)
tran 100p 9300n 0 500p

* Resample on a 100 ps grid, so that a window's mean is a plain average
linearize v(inp) v(inn) v(outp) v(outn)
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let grid = time[1] - time[0]

* expected state of each slot, from the table above
compose code values 15 15 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 10 15 0
compose sign values 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 1
compose magnitude values 0 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 26 0 5

* Gain within 0.05 dB, because a neighbouring code is 1 dB away. Output offset within 0.02 mV
* input-referred (two fifths of the trim step) plus 1 % of the expected offset.
let gain_tolerance = 0.05
let offset_tolerance = 0.02m
let failures = 0
let worst_gain = 0
let worst_offset = 0
let k = 0
while k < 21
  let start = 60n + 440n * k

  * average 40 ns of each level, 90 ns after its step or load
  let width = floor(40n / grid + 0.5)
  let i1 = floor((start + 90n) / grid + 0.5)
  let zero_out = mean(vod[i1,i1+width])
  let i1 = floor((start + 230n) / grid + 0.5)
  let plus_out = mean(vod[i1,i1+width])
  let plus_in = mean(vid[i1,i1+width])
  let i1 = floor((start + 370n) / grid + 0.5)
  let minus_out = mean(vod[i1,i1+width])
  let minus_in = mean(vid[i1,i1+width])

  * gain of the slot's code
  let expected_db = bench_gain0 - code[k]
  let gain_db = 20 * log10(abs((plus_out - minus_out) / (plus_in - minus_in)))
  let gain_error = abs(gain_db - expected_db)
  let worst_gain = max(worst_gain, gain_error)

  * output offset with inputs equal; sign 1 cancels a positive offset
  let input_offset = bench_vos - (2 * sign[k] - 1) * magnitude[k] * bench_lsb
  let linear = 10 ^ (expected_db / 20)
  let expected_out = linear * input_offset
  let offset_error = abs(zero_out - expected_out) / linear
  let allowed = offset_tolerance + 0.01 * abs(input_offset)
  let worst_offset = max(worst_offset, offset_error)

  let c = code[k]
  let s = sign[k]
  let m = magnitude[k]
  echo "slot $&k: code $&c, sign $&s, magnitude $&m: gain $&gain_db dB (expected $&expected_db), offset $&zero_out V (expected $&expected_out)"

  * compare so that a NaN fails too
  let gain_ok = gain_error <= gain_tolerance
  if gain_ok = 0
    echo "FAIL slot $&k: gain off by $&gain_error dB"
    let failures = failures + 1
  end
  let offset_ok = offset_error <= allowed
  if offset_ok = 0
    echo "FAIL slot $&k: output offset off by $&offset_error V input-referred"
    let failures = failures + 1
  end
  let k = k + 1
end

let worst_gain_error_db = worst_gain
let worst_offset_error_uv = worst_offset * 1e6
print worst_gain_error_db
print worst_offset_error_uv
print failures
.endc
.end

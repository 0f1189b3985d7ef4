boostif logic through d_cosim into the behavioural model, self-checking
.include cells/boostif.spice
.include model/boostif_model.spice

* Model settings that the checks below expect. The offset and the trim step are kept small so
* that the largest output offset (17 mV) stays far under the output's compression, and every
* attenuation is exactly its code in dB.
.param vcm=1.8 vin=1m
.param bench_vos=0.8m bench_lsb=0.1m bench_gain0=24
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

* 100 ohm differential source. Each 300 ns slot from 60 ns on holds the inputs equal for
* 100 ns, then steps the difference to +vin and to -vin for 100 ns each.
vsp sp 0 pwl(0 {vcm} 99.9n {vcm} 100n {vcm+vin/2} 199.9n {vcm+vin/2} 200n {vcm-vin/2}
+ 299.9n {vcm-vin/2} 300n {vcm}) r=0 td=60n
vsn sn 0 pwl(0 {vcm} 99.9n {vcm} 100n {vcm-vin/2} 199.9n {vcm-vin/2} 200n {vcm+vin/2}
+ 299.9n {vcm+vin/2} 300n {vcm}) r=0 td=60n
rsp sp inp 50
rsn sn inn 50

* 50 MHz clock with rising edges at 10 + 20 i ns
vclk clk 0 pulse(0 {vddd} 10n 100p 100p 9.9n 20n)

* Slot k starts at 60 + 300 k ns, and its loads are taken at the clock edge 10 ns before.
* The buses change 160 ns before that edge. While one register loads, the other bus holds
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
vrst rst_n 0 pwl(0 0 40n 0 40.1n {vddd} 5740n {vddd} 5740.1n 0 5760n 0 5760.1n {vddd})
vload load_gain 0 pwl(0 0
+ 640n 0 640.1n {vddd} 660n {vddd} 660.1n 0 940n 0 940.1n {vddd} 960n {vddd} 960.1n 0
+ 1240n 0 1240.1n {vddd} 1260n {vddd} 1260.1n 0 1540n 0 1540.1n {vddd} 1560n {vddd} 1560.1n 0
+ 1840n 0 1840.1n {vddd} 1860n {vddd} 1860.1n 0 2140n 0 2140.1n {vddd} 2160n {vddd} 2160.1n 0
+ 2440n 0 2440.1n {vddd} 2460n {vddd} 2460.1n 0 2740n 0 2740.1n {vddd} 2760n {vddd} 2760.1n 0
+ 3040n 0 3040.1n {vddd} 3060n {vddd} 3060.1n 0 3340n 0 3340.1n {vddd} 3360n {vddd} 3360.1n 0
+ 3640n 0 3640.1n {vddd} 3660n {vddd} 3660.1n 0 3940n 0 3940.1n {vddd} 3960n {vddd} 3960.1n 0
+ 4240n 0 4240.1n {vddd} 4260n {vddd} 4260.1n 0 4540n 0 4540.1n {vddd} 4560n {vddd} 4560.1n 0
+ 4840n 0 4840.1n {vddd} 4860n {vddd} 4860.1n 0 5140n 0 5140.1n {vddd} 5160n {vddd} 5160.1n 0
+ 5440n 0 5440.1n {vddd} 5460n {vddd} 5460.1n 0 6040n 0 6040.1n {vddd} 6060n {vddd} 6060.1n 0)
vloadt load_trim 0 pwl(0 0 340n 0 340.1n {vddd} 360n {vddd} 360.1n 0
+ 5440n 0 5440.1n {vddd} 5460n {vddd} 5460.1n 0 6040n 0 6040.1n {vddd} 6060n {vddd} 6060.1n 0)

* gain bus
vg0 gain0 0 pwl(0 0 200n 0 200.1n {vddd} 500n {vddd} 500.1n 0 800n 0 800.1n {vddd}
+ 1100n {vddd} 1100.1n 0 1400n 0 1400.1n {vddd} 1700n {vddd} 1700.1n 0 2000n 0 2000.1n {vddd}
+ 2300n {vddd} 2300.1n 0 2600n 0 2600.1n {vddd} 2900n {vddd} 2900.1n 0 3200n 0 3200.1n {vddd}
+ 3500n {vddd} 3500.1n 0 3800n 0 3800.1n {vddd} 4100n {vddd} 4100.1n 0 4400n 0 4400.1n {vddd}
+ 4700n {vddd} 4700.1n 0 5000n 0 5000.1n {vddd} 5300n {vddd} 5300.1n 0)
vg1 gain1 0 pwl(0 0 1100n 0 1100.1n {vddd} 1700n {vddd} 1700.1n 0 2300n 0 2300.1n {vddd}
+ 2900n {vddd} 2900.1n 0 3500n 0 3500.1n {vddd} 4100n {vddd} 4100.1n 0 4700n 0 4700.1n {vddd}
+ 5900n {vddd} 5900.1n 0)
vg2 gain2 0 pwl(0 0 200n 0 200.1n {vddd} 500n {vddd} 500.1n 0 1700n 0 1700.1n {vddd}
+ 2900n {vddd} 2900.1n 0 4100n 0 4100.1n {vddd} 5300n {vddd} 5300.1n 0)
vg3 gain3 0 pwl(0 0 2900n 0 2900.1n {vddd} 5900n {vddd} 5900.1n 0)

* trim bus
vt0 trim0 0 pwl(0 {vddd} 5300n {vddd} 5300.1n 0 5900n 0 5900.1n {vddd})
vt1 trim1 0 pwl(0 {vddd} 200n {vddd} 200.1n 0 500n 0 500.1n {vddd} 5900n {vddd} 5900.1n 0)
vt2 trim2 0 pwl(0 {vddd} 5300n {vddd} 5300.1n 0 5900n 0 5900.1n {vddd})
vt3 trim3 0 pwl(0 {vddd} 200n {vddd} 200.1n 0 500n 0 500.1n {vddd} 5900n {vddd} 5900.1n 0)
vt4 trim4 0 pwl(0 {vddd} 200n {vddd} 200.1n 0 500n 0 500.1n {vddd} 5900n {vddd} 5900.1n 0)
vt5 trim5 0 pwl(0 0 200n 0 200.1n {vddd} 500n {vddd} 500.1n 0 5900n 0 5900.1n {vddd})

xdut vdd vddd 0 iref inp inn outp outn clk rst_n load_gain load_trim
+ gain0 gain1 gain2 gain3 trim0 trim1 trim2 trim3 trim4 trim5 boostif

* 100 ohm differential load and pad capacitance
rl outp outn 100
clp outp 0 200f
cln outn 0 200f

.control
pre_osdi $ROOT/build/model/boostif.osdi
option reltol=1e-6 vntol=1e-9
save v(inp) v(inn) v(outp) v(outn)
tran 100p 6360n 0 500p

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
* input-referred (a fifth of the trim step) plus 1 % of the expected offset.
let gain_tolerance = 0.05
let offset_tolerance = 0.02m
let failures = 0
let worst_gain = 0
let worst_offset = 0
let k = 0
while k < 21
  let start = 60n + 300n * k

  * average 40 ns of each level, ending 10 ns before its next step or load
  let width = floor(40n / grid + 0.5)
  let i1 = floor((start + 50n) / grid + 0.5)
  let zero_out = mean(vod[i1,i1+width])
  let i1 = floor((start + 150n) / grid + 0.5)
  let plus_out = mean(vod[i1,i1+width])
  let plus_in = mean(vid[i1,i1+width])
  let i1 = floor((start + 240n) / grid + 0.5)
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

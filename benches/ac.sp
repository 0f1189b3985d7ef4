boostif response at gain code 0 from DC, transient tones and AC
.include cells/boostif_inpair.spice
.include cells/boostif_gain2.spice
.include cells/boostif_outbuf.spice
.include cells/boostif_dac.spice
.include cells/boostif_analog.spice
.include benches/testbed.sp

.param vcm=1.8 code=0 mag=0 sgn=0

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* The n side mirrors the p side about vcm, so one swept or driven source sets a purely
* differential input. Tones of 0.5 mV a side keep the output pair 0.01 dB out of compression.
vcm cm 0 {vcm}
vsp sa cm dc 0 ac 0.5 sin(0 0.5m 100e6)
vt20 sb sa dc 0 sin(0 0.5m 20e6)
vt300 sp sb dc 0 sin(0 0.5m 300e6)
bsn sn 0 v = 2 * v(cm) - v(sp)
xtb vdd vddd 0 sp sn outp outn boostif_testbed

.control
* ngspice's AC analysis reverses the electrothermal loop of the self-heating npn13G2, so every
* gain below 500 MHz comes from a dc sweep or a transient, and AC is read only from 500 MHz up,
* where it agrees with a transient within 0.05 dB.

* DC gain, the slope through zero of a dc sweep of the differential input
dc vsp -1m 1m 1m
let vout = v(outp) - v(outn)
let vin = v(xtb.inp) - v(xtb.inn)
let gain_dc_db = db((vout[2] - vout[0]) / (vin[2] - vin[0]))
print gain_dc_db
set dc_db = "$&gain_dc_db"

* 20, 100 and 300 MHz tones together, read over one 50 ns window after 100 ns of settling,
* which is seven time constants of the thermal droop
tran 25p 150n 100n 50p
linearize outp outn xtb.inp xtb.inn
let last = length(time) - 2
let t = time[0, last]
let vout = v(outp)[0, last] - v(outn)[0, last]
let vin = v(xtb.inp)[0, last] - v(xtb.inn)[0, last]
let arg = 2 * pi * 20e6 * t
let gain_tran_20m_db = db(sqrt(mean(vout * cos(arg)) ^ 2 + mean(vout * sin(arg)) ^ 2) / sqrt(mean(vin * cos(arg)) ^ 2 + mean(vin * sin(arg)) ^ 2))
let arg = 2 * pi * 100e6 * t
let gain_tran_100m_db = db(sqrt(mean(vout * cos(arg)) ^ 2 + mean(vout * sin(arg)) ^ 2) / sqrt(mean(vin * cos(arg)) ^ 2 + mean(vin * sin(arg)) ^ 2))
let arg = 2 * pi * 300e6 * t
let gain_tran_300m_db = db(sqrt(mean(vout * cos(arg)) ^ 2 + mean(vout * sin(arg)) ^ 2) / sqrt(mean(vin * cos(arg)) ^ 2 + mean(vin * sin(arg)) ^ 2))
print gain_tran_20m_db gain_tran_100m_db gain_tran_300m_db
set tran_20m_db = "$&gain_tran_20m_db"
set tran_100m_db = "$&gain_tran_100m_db"
set tran_300m_db = "$&gain_tran_300m_db"

* AC from 500 MHz
ac dec 40 500e6 5e9
let gain = db(v(outp,outn)/v(xtb.inp,xtb.inn))
wrdata ac_gain gain
meas ac gain_500m_db find gain at=500e6
meas ac gain_1g5_db find gain at=1.5e9
meas ac ac_top max gain from=500e6 to=1e9
meas ac ac_bottom min gain from=500e6 to=1e9
meas ac ac_peak max gain

* least gain from DC to 100 MHz
let low_least = $dc_db
if $tran_20m_db < low_least
  let low_least = $tran_20m_db
end
if $tran_100m_db < low_least
  let low_least = $tran_100m_db
end
let gain_least_db = low_least
print gain_least_db

* flatness from DC to 1 GHz, and the droop from DC to 100 MHz
let top = ac_top
let bottom = ac_bottom
foreach point $dc_db $tran_20m_db $tran_100m_db $tran_300m_db
  if $point > top
    let top = $point
  end
  if $point < bottom
    let bottom = $point
  end
end
let flatness_db = top - bottom
let droop_db = $dc_db - $tran_100m_db
print flatness_db droop_db

* band edge 3 dB under the largest gain of the whole response, DC included
let peak_db = top
if ac_peak > peak_db
  let peak_db = ac_peak
end
let floor3 = peak_db - 3
meas ac bw_hz when gain=floor3 fall=last
let bw3_ghz = bw_hz / 1e9
let peaking_db = peak_db - $dc_db
print peak_db bw3_ghz peaking_db
.endc
.end

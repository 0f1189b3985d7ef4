boostif small-signal response at gain code 0
.include cells/boostif_inpair.spice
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
* start at 1 kHz so that the gain under the self-heating shelf is seen
ac dec 20 1e3 5e9
let gain = db(v(outp,outn)/v(xtb.inp,xtb.inn))
wrdata ac_gain gain

* least gain up to 100 MHz, and the gains at the usual reference points
meas ac gain_least_db min gain from=1e3 to=100e6
meas ac gain_10m_db find gain at=10e6
meas ac gain_100m_db find gain at=100e6
meas ac gain_1g5_db find gain at=1.5e9

* flatness from 1 kHz to 1 GHz
meas ac flat_top max gain from=1e3 to=1e9
meas ac flat_bottom min gain from=1e3 to=1e9
let flatness_db = flat_top - flat_bottom
print flatness_db

* band edge 3 dB under the largest gain of the response
meas ac peak_db max gain
let floor3 = peak_db - 3
meas ac bw_hz when gain=floor3 fall=last
let bw3_ghz = bw_hz / 1e9
let peaking_db = peak_db - gain_100m_db
print bw3_ghz peaking_db
.endc
.end

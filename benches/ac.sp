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
ac dec 40 1e6 5e9
let gain = db(v(outp,outn)/v(xtb.inp,xtb.inn))

* gains at the reference, mid-band and band edge
meas ac gain_db find gain at=10e6
meas ac gain_100m_db find gain at=100e6
meas ac gain_1g5_db find gain at=1.5e9
meas ac peak_db max gain
let shelf_db = gain_100m_db - gain_db
print shelf_db

* -3 dB point against the 10 MHz gain
let floor3 = gain_db - 3
meas ac bw_hz when gain=floor3 fall=last
let bw_ghz = bw_hz / 1e9
let peaking_db = peak_db - gain_100m_db
print bw_ghz peaking_db
.endc
.end

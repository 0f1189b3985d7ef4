boostif_atten attenuation of one tap
.include cells/boostif_atten.spice

* Inputs at the stage-1 output common mode for vcm 1.8 V, tap 5 on at the rail's level
.param level={(vdd + 1.8) / 2 - 0.225}
vinp inp 0 dc {level} ac 0.5
vinn inn 0 dc {level} ac -0.5
von on 0 {level - 1.0}
voff off 0 {vdd}
vsupply vdd 0 {vdd}

xdut vdd 0 inp inn busp busn off off off off off on off off off off off off off off off off boostif_atten

* Load the bus like the gain pair's bases
cbasep busp 0 15f
cbasen busn 0 15f

.control
ac dec 10 1e6 3e9
let tap = db(v(busp, busn) / v(inp, inn))
meas ac tap5_db find tap at=100e6
meas ac tap5_1g_db find tap at=1e9
let attenuation_db = -tap5_db
let droop_1g_db = tap5_db - tap5_1g_db
print attenuation_db droop_1g_db
.endc
.end

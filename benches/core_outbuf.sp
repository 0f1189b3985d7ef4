boostif output pair core DC gain
.include cells/boostif_outbuf_core.spice

.param itail=3.825m

vdd vdd 0 {vdd}

* bases at the gain pair's output level, 0.45 V under vdd, driven differentially
vcm cm 0 {vdd - 0.45}
vin inp cm dc 0
bin inn 0 v = 2 * v(cm) - v(inp)

* three tail units a side
ita ea 0 {itail}
itb eb 0 {itail}

xdut vdd outp outn inp inn ka kb ea eb 0 boostif_outbuf_core

.control
* DC gain from the slope of a dc sweep; AC reverses the self-heating loop below a few hundred MHz
dc vin -1m 1m 1m
let vout = v(outp) - v(outn)
let vdiff = v(inp) - v(inn)
let gain_dc_db = db((vout[2] - vout[0]) / (vdiff[2] - vdiff[0]))
let out_cm_v = (v(outp)[1] + v(outn)[1]) / 2
let vce_v = v(ka)[1] - v(ea)[1]
print gain_dc_db out_cm_v vce_v
.endc
.end

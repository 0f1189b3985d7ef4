boostif gain pair core DC gain
.include cells/boostif_gain2_core.spice

.param vcm2=1.925 itail=2.55m

vdd vdd 0 {vdd}

* bases at the stage-1 output level, driven differentially
vcm cm 0 {vcm2}
vin inp cm dc 0
bin inn 0 v = 2 * v(cm) - v(inp)

* two tail units a side
ita ea 0 {itail}
itb eb 0 {itail}

xdut vdd outp outn inp inn ea eb 0 boostif_gain2_core

.control
* DC gain from the slope of a dc sweep; AC reverses the self-heating loop below a few hundred MHz
dc vin -1m 1m 1m
let vout = v(outp) - v(outn)
let vdiff = v(inp) - v(inn)
let gain_dc_db = db((vout[2] - vout[0]) / (vdiff[2] - vdiff[0]))
let out_cm_v = (v(outp)[1] + v(outn)[1]) / 2
print gain_dc_db out_cm_v
.endc
.end

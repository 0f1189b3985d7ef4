boostif input-referred noise at gain code 0
.include cells/boostif_inpair.spice
.include cells/boostif_gain2.spice
.include cells/boostif_outbuf.spice
.include cells/boostif_dac.spice
.include cells/boostif_analog.spice
.include benches/testbed.sp

.param vcm=1.8 code=0 mag=0 sgn=0

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vcm cm 0 {vcm}
* the differential input equals vsp alone, so noise referred to vsp is the differential input noise
vsp sp cm dc 0 ac 1
vsn sn cm dc 0
xtb vdd vddd 0 sp sn outp outn boostif_testbed

.control
* .noise uses the AC matrix, whose electrothermal term has the wrong sign; at 100 MHz the
* AC gain is 0.11 to 0.13 dB under the transient one, so the figure reads up to 1.5 % high.

* ngspice measures no noise analysis, so take the single point at 100 MHz
noise v(outp,outn) vsp lin 1 100e6 100e6
setplot noise1
let vn_nv_rthz = inoise_spectrum * 1e9
print vn_nv_rthz
.endc
.end

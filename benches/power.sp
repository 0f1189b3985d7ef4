boostif supply power at rest
.include cells/boostif_inpair.spice
.include cells/boostif_dac.spice
.include cells/boostif_analog.spice
.include benches/testbed.sp

.param vcm=1.8 code=0 mag=0 sgn=0

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vsp sp 0 {vcm}
vsn sn 0 {vcm}
xtb vdd vddd 0 sp sn outp outn boostif_testbed

* settle from the operating point, then average the supply currents
.tran 0.1n 300n
.meas tran ivdd avg i(vdd) from=200n to=300n
.meas tran ivddd avg i(vddd) from=200n to=300n
.meas tran power_mw param='-(ivdd*vdd + ivddd*vddd)*1e3'
.meas tran supply_ma param='-ivdd*1e3'
.end

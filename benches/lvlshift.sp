boostif level shifter bench

.include cells/boostif_lvlshift.spice

.param vdd=2.5 vddd=1.2

* supplies
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vvss vss 0 0

* 50 MHz input with 100 ps edges
vin in 0 pulse(0 {vddd} 2n 100p 100p 9.9n 20n)

* shifter loaded by one tap switch gate
xshift in out outb vdd vddd vss boostif_lvlshift
xswitch vdd outb vdd vdd sg13_hv_pmos w=15u l=0.45u

* second shifter powered up with vddd held at 0 V
vvddramp vddramp 0 pwl(0 0 1u {vdd})
vvdddoff vdddoff 0 0
xnodd vss nodd_out nodd_outb vddramp vdddoff vss boostif_lvlshift
xnoddswitch vddramp nodd_outb vddramp vddramp sg13_hv_pmos w=15u l=0.45u

.tran 50p 1.2u

* delays of the third input period
.meas tran out_rise trig v(in) val={vddd/2} rise=3 targ v(out) val={vdd/2} rise=3
.meas tran out_fall trig v(in) val={vddd/2} fall=3 targ v(out) val={vdd/2} fall=3
.meas tran outb_fall trig v(in) val={vddd/2} rise=3 targ v(outb) val={vdd/2} fall=3
.meas tran outb_rise trig v(in) val={vddd/2} fall=3 targ v(outb) val={vdd/2} rise=3
.meas tran delay_ns param='max(max(out_rise, out_fall), max(outb_rise, outb_fall))*1e9'

* settled levels at the end of each half period
.meas tran out_low find v(out) at=61.9n
.meas tran outb_high find v(outb) at=61.9n
.meas tran out_high find v(out) at=51.9n
.meas tran outb_low find v(outb) at=51.9n
.meas tran low_v param='max(abs(out_low), abs(outb_low))'
.meas tran high_v param='min(out_high, outb_high)'

* settled levels after the supply ramp
.meas tran nodd_out_v find v(nodd_out) at=1.19u
.meas tran nodd_outb_v find v(nodd_outb) at=1.19u

.end

* boostif offset operating point
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/boostif_inpair.spice
.include @ROOT@/cells/boostif_gain2.spice
.include @ROOT@/cells/boostif_outbuf.spice
.include @ROOT@/cells/boostif_dac.spice
.include @ROOT@/cells/boostif_analog.spice
@NODESET@

* supplies and reference current into the pin. The analog supply moves with temperature by
* v(vddslope) V/K, so that one temperature point (or a sweep from 27 C) reaches a crossing of the box; a
* supply sweep nested in a temperature sweep fell back to gmin stepping at every reset.
vvddslope vddslope 0 @VDDSLOPE@
bvdd vdd 0 v = {vdd} + v(vddslope) * (temper - 27)
vvddd vddd 0 {vddd}
iref vdd iref 100u

xdut vdd vddd 0 iref inp inn outp outn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ mag0 mag1 mag2 mag3 mag4 sign boostif_analog

* 100 ohm differential source at the common mode set by vcmset, its difference taken from node
* null; the common mode follows vdd by v(cmslope) V/V on the way to a crossing
vcmset cmset 0 @VCM@
vcmslope cmslope 0 @CMSLOPE@
bcm cm 0 v = v(cmset) + v(cmslope) * (v(vdd) - {vdd})
ep sp cm null 0 0.5
en cm sn null 0 0.5
@SOURCE@
rsn sn inn 50

* The servo drives the input until the output difference is nulled, and is off (0) when the
* output offset is read. Every run starts from the nodesets above (the last solution, or a few
* voltages near the rest point), because from zero Newton can settle on a second null with the
* input pair saturated.
eservo null 0 outn outp @SERVO@

* 100 ohm differential load and pad capacitance
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f

* level-shifter inputs through 1 kohm, sel15 active low
vsel0 dsel0 0 @SEL0@
vsel1 dsel1 0 @SEL1@
vsel2 dsel2 0 @SEL2@
vsel3 dsel3 0 @SEL3@
vsel4 dsel4 0 @SEL4@
vsel5 dsel5 0 @SEL5@
vsel6 dsel6 0 @SEL6@
vsel7 dsel7 0 @SEL7@
vsel8 dsel8 0 @SEL8@
vsel9 dsel9 0 @SEL9@
vsel10 dsel10 0 @SEL10@
vsel11 dsel11 0 @SEL11@
vsel12 dsel12 0 @SEL12@
vsel13 dsel13 0 @SEL13@
vsel14 dsel14 0 @SEL14@
vsel15 dsel15 0 @SEL15@
vmag0 dmag0 0 @MAG0@
vmag1 dmag1 0 @MAG1@
vmag2 dmag2 0 @MAG2@
vmag3 dmag3 0 @MAG3@
vmag4 dmag4 0 @MAG4@
vsign dsign 0 @SIGN@
rsel0 dsel0 sel0 1k
rsel1 dsel1 sel1 1k
rsel2 dsel2 sel2 1k
rsel3 dsel3 sel3 1k
rsel4 dsel4 sel4 1k
rsel5 dsel5 sel5 1k
rsel6 dsel6 sel6 1k
rsel7 dsel7 sel7 1k
rsel8 dsel8 sel8 1k
rsel9 dsel9 sel9 1k
rsel10 dsel10 sel10 1k
rsel11 dsel11 sel11 1k
rsel12 dsel12 sel12 1k
rsel13 dsel13 sel13 1k
rsel14 dsel14 sel14 1k
rsel15 dsel15 sel15 1k
rmag0 dmag0 mag0 1k
rmag1 dmag1 mag1 1k
rmag2 dmag2 mag2 1k
rmag3 dmag3 mag3 1k
rmag4 dmag4 mag4 1k
rsign dsign sign 1k

.control
set numdgt=10
* Turn off the transient fallback, which hides a failed operating point and can run for minutes
optran 1 1 1 0 1u 0
@ANALYSIS@

@READ@
print vin vout vin_first vdd_last vcm_last
@PRINTS@
@SAVE@
echo "step = @STEP@"
.endc
.end

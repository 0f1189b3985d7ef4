* boostif_atten, extracted by Magic
.subckt boostif_atten vdd vss inp inn busp busn g0 g1
X0 inp tapp1 vss rsil l=5u w=2u
X1 busp g0 inp vdd sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.45u
X2 busn g0 inn vdd sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.45u
X3 inn tapn1 vss rsil l=5u w=2u
X4 busp g1 tapp1 vdd sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.45u
X5 busn g1 tapn1 vdd sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.45u
.ends

* roles case: attenuator with a switch model missing
.subckt boostif_atten vdd vss inp inn busp busn g0 g1
xseriesp1 inp tapp1 vss rsil w=2u l=5u b=0
xseriesn1 inn tapn1 vss rsil w=2u l=5u b=0
xswitchp0 busp g0 inp vdd sg13_hv_pmos w=16u l=0.45u ng=4
xswitchn0 busn g0 inn vdd sg13_hv_pmos w=16u l=0.45u ng=4
xswitchp1 busp g1 tapp1 vdd w=16u l=0.45u ng=4
xswitchn1 busn g1 tapn1 vdd sg13_hv_pmos w=16u l=0.45u ng=4
.ends boostif_atten

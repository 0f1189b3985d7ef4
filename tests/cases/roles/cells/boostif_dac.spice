* roles case: offset DAC
.subckt boostif_dac vdd vss tailgate outp outn sign signb mag0 mag1
xunits d0 d1 d2 d3 d4 tailgate vss boostif_dac_units
xc0 c0 cgate d0 vss sg13_hv_nmos w=2u l=0.5u
xc1 c1 cgate d1 vss sg13_hv_nmos w=4u l=0.5u
xc2 c2 cgate d2 vss sg13_hv_nmos w=8u l=0.5u
xc3 c3 cgate d3 vss sg13_hv_nmos w=16u l=0.5u
xc4 c4 cgate d4 vss sg13_hv_nmos w=32u l=0.5u
xsw0 sum mag0 c0 vss sg13_hv_nmos w=2u l=0.45u
xsw1 sum mag1 c1 vss sg13_hv_nmos w=2u l=0.45u
xsp outp sign sum vss sg13_hv_nmos w=20u l=0.45u
xsn outn signb sum vss sg13_hv_nmos w=20u l=0.45u
xcdiode cgate cgate vss vss sg13_hv_nmos w=2u l=0.5u
.ends boostif_dac

* boostif_dac_units, extracted by Magic
.subckt boostif_dac_units d0 d1 tailgate vss
X0 d1 tailgate vss vss sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1.5u
X1 d0 tailgate vss vss sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1.5u
X2 vss vss vss vss sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1.5u
.ends

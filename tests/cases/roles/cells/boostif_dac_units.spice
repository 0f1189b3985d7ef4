* roles case: DAC units
.subckt boostif_dac_units d0 d1 tailgate vss
xu1 d0 tailgate vss vss sg13_hv_nmos w=10u l=1.5u
xu2 d1 tailgate vss vss sg13_hv_nmos w=10u l=1.5u
xdum1 vss vss vss vss sg13_hv_nmos w=10u l=1.5u
.ends boostif_dac_units

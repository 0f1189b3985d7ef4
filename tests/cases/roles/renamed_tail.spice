* roles case: tap drive with its tail renamed
.subckt boostif_tapdrive vdd vss tailgate d0 g0
xsource rail tailgate vss vss sg13_hv_nmos w=2u l=1u
xpoff0 g0 d0 vdd vdd sg13_hv_pmos w=2u l=0.45u
xnon0 g0 d0 rail vss sg13_hv_nmos w=2u l=0.45u
.ends boostif_tapdrive

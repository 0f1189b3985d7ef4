* roles case: common-mode loop with one lv tail
.subckt boostif_cmloop vdd vss tailgate error sense ref
xmtail ota tailgate vss vss sg13_hv_nmos w=10u l=1u
xmref mirror ref ota vss sg13_hv_nmos w=10u l=2u
xmsense error sense ota vss sg13_hv_nmos w=10u l=2u
xmsteera steera tailgate vss vss sg13_hv_nmos w=10u l=1u
xmsteerb steerb tailgate vss vss sg13_lv_nmos w=10u l=1u
.ends boostif_cmloop

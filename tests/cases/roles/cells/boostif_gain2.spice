* roles case: second stage
.subckt boostif_gain2 vss ea eb tailgate
xmta1 ea tailgate vss vss sg13_hv_nmos w=10u l=1u
xmtb1 eb tailgate vss vss sg13_hv_nmos w=10u l=1u
.ends boostif_gain2

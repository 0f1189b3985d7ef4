* roles case: output buffer
.subckt boostif_outbuf vss ea eb tailgate
XMTA1 ea tailgate vss vss SG13_HV_NMOS w=10u l=1u
* comment between a line and its continuation
xmtb1 eb tailgate
+ vss vss sg13_hv_nmos
+ w=10u l=1u
.ends boostif_outbuf

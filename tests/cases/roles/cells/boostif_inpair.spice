* roles case: input pair
.subckt boostif_inpair vdd vss ca cb tailgate
xmka ca makeup vdd vdd sg13_lv_pmos w=10u l=0.3u   ; make-up, no role
xqa ca ba ea vss npn13G2 Nx=1
xqb cb bb eb vss npn13G2 Nx=1
xmta1 ea tailgate vss vss sg13_hv_nmos w=10u l=1u
xmtb1 eb tailgate vss vss
+ sg13_hv_nmos w=10u l=1u
.ends boostif_inpair

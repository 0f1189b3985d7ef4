* boostif_inpair_core, extracted by Magic
.subckt boostif_inpair_core ca cb ba bb ea eb vss
X0 ea eb vss rppd l=0.5u w=10u b=0
X1 ca ba ea vss npn13g2 nx=1
X2 cb bb eb vss npn13g2 nx=1
.ends

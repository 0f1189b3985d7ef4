* boostif input pair core
.subckt boostif_inpair_core ca cb ba bb ea eb vss
* ABBA row; side a is driven by inp
xq1 ca ba ea vss npn13G2 Nx=1          ; one unit at I_u, separate instance for its own area draw
xq2 cb bb eb vss npn13G2 Nx=1          ; one unit at I_u
xq3 cb bb eb vss npn13G2 Nx=1          ; one unit at I_u
xq4 ca ba ea vss npn13G2 Nx=1          ; one unit at I_u

* split degeneration, two halves interleaved with the row
xre1 ea eb vss rppd w=5u l=0.5u        ; 40 ohm half, wide for a low head resistance
xre2 ea eb vss rppd w=5u l=0.5u        ; 40 ohm half, 20 ohm in all gives I Re of about 26 mV
.ends boostif_inpair_core

* boostif level shifter, 1.2 V to 2.5 V

.subckt boostif_lvlshift in out outb vdd vddd vss

* input inverter
* drives the 15 um gate of xnb in well under a nanosecond
xinvn inb in vss vss sg13_lv_nmos w=1u l=0.13u
* twice the nMOS width to balance the weaker hole mobility
xinvp inb in vddd vddd sg13_lv_pmos w=2u l=0.13u

* cross-coupled pMOS loads
* short and narrow so that the input nMOS wins the fight; the tap drive or a DAC switch gate is their only load
xpa outb out vdd vdd sg13_hv_pmos w=1u l=0.45u
xpb out outb vdd vdd sg13_hv_pmos w=1u l=0.45u

* input nMOS
* 15 times the W/L of a load pMOS, because at ss, -40 C and vddd = 1.08 V the gate has only about 0.24 V of overdrive
xna outb in vss vss sg13_hv_nmos w=15u l=0.45u ng=4
xnb out inb vss vss sg13_hv_nmos w=15u l=0.45u ng=4

* weak pull-down on out
* A load pMOS overpowers it about 20 times at every corner, so without vddd it cannot set the
* latch, which then holds no defined state. It draws a few microamperes while out is high.
xkeep out vdd vss vss sg13_hv_nmos w=0.3u l=10u

.ends boostif_lvlshift

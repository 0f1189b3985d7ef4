Design notes
============

Each note records a design failure met while building boostif, its cause and its fix.
Figures come from plain ngspice runs of the benches at the corner named, on the schematic.

Peak-fT density does not fit the power limit
--------------------------------------------

The first characterisation of one npn13G2 unit (Nx = 1, Vce = 1 V, fT from
|h21| at 40 GHz) put the peak at about 2.6 mA a unit at every corner, not near
1 mA as planned. The macro holds 15 units (four in each of the first two pairs,
six in the output pair, one replica), so biasing at the peak would draw about
39 mA, twice what 50 mW allows. The unit current I_u is therefore set to
1.275 mA (IREF times 25.5), on the low side of the peak. The fraction of peak fT
there is 0.92 at tt and about 0.90 at fast_hot, the worst corner, because the
kit's fT curve is steepest there. The density row (at least 0.9) is met with
little margin, and power at tt is 49.1 mW with the trim at code 0.

Replica feed loses current at slow_cold
---------------------------------------

The replica leg stacks Vbe and the tail-reference Vgs under the pMOS that feeds
it, which leaves that pMOS only 0.33 V at 2.25 V and -40 C. With a 260 um
device the replica current fell 5 % below its tt value. Doubling the width
(1020 um, 0.5 um long) and halving the mirror's reference branch (50 uA) left a
4 % drop, which is the channel-length modulation of the pMOS pair at unequal
drain voltages. The drop is kept: it costs about 0.35 dB of gain at slow_cold
and raises the density fraction there.

Gain at slow_cold below 18 dB
-----------------------------

With 27 ohm of degeneration in the gain pair and 8 ohm in the output pair the
10 MHz gain at slow_cold was 17.5 dB. The kit's self-heating makes every stage's
gain below about 30 MHz lower than its mid-band gain (the 10 MHz gain is about
1.4 dB under the 100 MHz gain at every corner), the opposite sign to the plan's
estimate, so the 10 MHz row is the hard one and the bandwidth row gains margin.
The gain pair's degeneration was cut to 17 ohm and the output pair's to 4 ohm,
which gives 19.3 dB at slow_cold with 2.0 GHz of bandwidth.

Peaking capacitor far too small
-------------------------------

The first gain-pair peaking MIM was 150 fF across 17 ohm, which puts its zero
near 60 GHz, where it does nothing. Because the degeneration is only tens of
ohms, a zero near 1 to 3 GHz needs picofarads: the gain pair and the output pair
now carry 9.6 pF (80 um square) each.

Function transients too slow for CI
-----------------------------------

The sixteen-code transient through the logic ran for 18 minutes with a 50 ps
step limit. The logic co-simulation itself takes seconds; the cost is the
transistor macro at every step. A 200 ps limit (50 points a period of the
100 MHz tone) and 60 ns a code bring it to about 4 minutes. The slow run ended
without figures, so the two step limits were not compared.

Operating points fail at fast_hot
---------------------------------

With reltol set to 1e-4 for every bench, the operating points of the steps bench
at fast_hot fell through gmin and source stepping to ngspice's transient
fallback, which then stopped on a time step too small at the bias replica's
self-heating HBT. With the kit's default tolerances and a few nodesets near the rest
point (tail gate line, replica, stage outputs; in the testbed) every bench's
operating point converged at all three corners in the CI run. reltol 1e-4 is
now set nowhere.

Trim servo does not converge at 125 C
-------------------------------------

The trim bench nulls the output with an ideal servo on the input. With a servo
gain of 1000 the 125 C drift point at tt (seed 3) did not converge even from the
servo-off solution, and 25 of the 90 trim runs of the first full sign-off run
failed at a header's first operating point, which started from zero. A servo
gain of 30 converges and leaves an error of offset / (1 + 30 G), under 0.4 % of
the reading; a header's first run now starts from the last solution of any
header. The trim bench takes about 50 s a sample at tt and slow_cold and 140 to
190 s at fast_hot, where most operating points still need gmin stepping.

Power-up operating point at slow_cold
-------------------------------------

The function bench started its supply ramp from 0.9 V (vddd 0.3 V). At
slow_cold that operating point converged only through ngspice's transient
fallback. Starting from 1.2 V (vddd 0.6 V) converges by gmin stepping.

Gain pair saturates under input overload
----------------------------------------

Under the 0.3 V differential input overload both gain-pair tails flow through
one 208 ohm load, which pulls that collector 1.2 V down at fast_hot and
saturates the device (Vce 0.22 V). Its emitter then drags the off device's
emitter down, and the off device reaches 1.505 V, 5 mV above the limit. Not
fixed in this release; a clamp that limits the gain pair's differential swing
or a lower load drop with the gain made up elsewhere is the next step.

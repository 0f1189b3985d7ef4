Design notes
============

Each note records a design failure met while building boostif, its cause and its fix.
Figures come from runs of the benches at the corner named. The first release's notes are on the
schematic; later notes say where a run had the drawn core extracted or ran on the model.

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

Stage-1 rsil loads cost the band at 125 C
-----------------------------------------

The first stage-1 common-mode loop used 490 ohm rsil loads and hv pMOS make-up
sources sized for 2.4 mA at 0.3 V (1000 um, 0.82 pF a side). The ac bench gave
1.22 GHz at tt and 0.97 GHz at the hot crossing, because the higher stage-1 load,
the make-up drain capacitance and the bus pole all sat below 2 GHz, and rsil's
temperature slope widened the make-up range. The loads are now 380 ohm rppd,
sized at rppd bcs and -40 C for 0.33 mA of make-up current, the make-up sources
are thin-oxide pMOS in an n-well at vdd (160 um, about 0.12 pF) whose gates the
loop cannot pull more than about 0.7 V under vdd, and the gain pair's peaking
zero moved down to about 0.6 GHz.

Plain diode clamps do not clamp when cold
-----------------------------------------

Diode-connected pMOS clamps across the stage outputs only conducted at about
0.7 V differential at -40 C, far above the 0.3 to 0.4 V wanted. The clamps are
now lv pMOS pass devices biased from a replica. A narrow replica device cut the
gain by 5.5 dB because the clamps then conducted at rest, so the replica is one
finger of the clamp device.

Gain pair over 1.5 V during the supply ramp
-------------------------------------------

In the vdd-first ramp of the headroom bench the gain pair reached 1.54 V and
1.58 V at slow_cold, and 1.60 V with hbt bcs and the passives at wcs at the
cold crossing. Until the loop's compensation capacitor has charged, the make-up
sources are off and D1 is the whole pair current in R1 (about 1.05 V). The
4 pF compensation is now split between vdd and vss and the error amplifier's
tail is doubled to 40 uA, so its output follows the reference during the ramp
(1.41 V and 1.46 V in the reruns).

Function bench found no operating point at vddd 0.6 V
-----------------------------------------------------

With the common-mode loop in place the function bench's first operating point
at half the logic supply did not converge. The logic supply ramp now starts at
two thirds of its value.

Power over 50 mW with the trim at full scale
--------------------------------------------

Measured in its worst state (trim at magnitude 31, gain code 0, which draws
0.27 mW more than code 15) the release-1 macro drew 51.62 mW. The replica leg of
the bias now runs at a quarter of I_u on a quarter of a tail-reference unit
(2.4 mW), because the tail-to-reference finger ratio sets every tail current
and the replica's Vbe only sets the reference's drain voltage. The DAC full
scale is cut to about 0.64 mA, about ±24 mV input-referred (0.55 mW).

Output pair self-heating shelf
------------------------------

The output pair caused about 1.2 dB of the rise of the gain from DC to
100 MHz. Each unit's power rose with its own current, so below the thermal
corner the hot side gained Vbe. 150 ohm rsil collector resistors, bypassed by
6 pF above about 180 MHz, make each unit's power stationary against its own
current and drop its Vce to about 0.66 V. The rise left is the input and gain
pairs' (about 1 dB).

Operating point at fast_hot after the merge
-------------------------------------------

With the quarter-size replica and the output pair's collector nodes, the ac
bench found no operating point at fast_hot from the testbed's nodesets
("temperature limiting function received NaN", then failed source stepping).
Nodesets on the make-up gate line and the collector nodes, and the tail gate
line at 0.9 V, fix it.

Trim bench: readings away from 27 C
-----------------------------------

Operating points at 125 C found directly needed gmin stepping, and a supply
sweep nested inside a temperature sweep fell back to gmin stepping at every
reset (20 s a reading). The trim bench now reads away from 27 C with one DC
temperature sweep from a converged 27 C point, with vdd and the input common
mode following the temperature to reach a crossing (2.3 s a reading).

Layout: base never connected, pSD spacing, grid and dummy devices
-----------------------------------------------------------------

In the first drawing of the input pair core the base Via1 sat outside the
Metal2 it should land on (DRC M2.c1), so LVS found every base open. The HBT
pSD rings at a 7.0 um pitch were 0.30 um apart (pSD.b asks for 0.31 um), so the
pitch is 6.7 um and they merge. Centred via cuts fell off the 5 nm grid and are
snapped. Zero-biased dummy npn13G2 devices at the row ends made each trim
operating point 2.5 times slower, so the end dummies are the kit's cell without
its emitter window, which is no device.

Trim tracking with a PTAT DAC part
----------------------------------

Held at the crossings of the box, the trimmed offset reached 2.07 mV (tt,
30 samples) and grew with the trim magnitude. The DAC current moved about
18 %/V with the supply (half from its units' drain voltage, because the on
sign switch follows vdd, half from I_u) and about -100 ppm/K, where the
correction needs about +600 ppm/K, because the correction referred to the input
holds the degeneration, which does not follow V_int. Cascoded units with a
Widlar PTAT part of about 0.4 of the DAC reference brought tt and the crossings
to 0.92 mV but gave 1.97 mV at slow_cold, because the PTAT current follows the
rppd corner (±10 %). That attempt was reverted.

Output compression at the hot crossing
--------------------------------------

With 150 ohm collector resistors in the output pair, ``make box`` gave an
output 1 dB compression of -10.24 dBm at tt, 2.25 V, 125 C and vcm 1.9 V, under
the -10 dBm limit. The output pair's Vce there was 0.33 V, because Vce3 is
Vbe + D2 - D3 and the collector resistors add to D3 while Vbe is least when hot.
At 120 ohm the same case gives -8.23 dBm and 22.5 dB of gain (ac and p1db
benches at that crossing, schematic), for 0.27 dB more flatness at tt. The case
is now an own row, p1db_cross_hot.

Trim tracking: degeneration and DAC units
-----------------------------------------

A second attempt took the non-tracking term out at its root. With 10 ohm of
input-pair degeneration (20 ohm before) the spread of the DAC current that the
correction needs over tt, slow_cold, fast_hot and the crossings shrinks from
about ±2.7 % to ±1.6 %. The DAC units are now 10 um by 1.5 um, one tail finger
wide, because the old narrower units drifted about -200 ppm/K against the tail
fingers, and every bit is cascoded so that the units' drains no longer follow
vdd through the sign switch. A 30-sample schematic run gave 1.19 mV at the
crossings (from 2.07 mV) and 1.11 mV at slow_cold, and the release-2 CI run with
the core extracted gave 0.67 mV and 0.94 mV. A third attempt pulled the unit
gates down with vdd against the tail line's supply slope (about 7 %/V) and gave
1.04 mV at the crossings in the schematic run, but its 50 kohm gate node settled
in about 200 ns, longer than the power bench's 40 ns windows, and read
51.26 mW. It was reverted. Emitter injection of the DAC current (which
cancels the degeneration term exactly) needs about 1.9 mA for the same full
scale, which the power limit does not allow.

Layout fault patch out of date
------------------------------

The first release-2 CI run ended in SIGNOFF FAIL because the planted layout
fault no longer applied: its patch changed the degeneration width from 5 um,
and the drawn core had moved to 10 um. The patch now slips 10 um to 1 um.

Function bench starting point
-----------------------------

signoff noted that an operating point of the function bench converged only through ngspice's
transient fallback, which can leave a node floating. It was the slow_cold start of the supply
ramp at 1.2 V, where gmin and source stepping both failed. Starting the ramp at 1.0 V converges
by dynamic gmin stepping at the three corners and at the six points of the box, with the same
gain and start-up figures (signoff sim runs of the function bench, core extracted), so the ramp
now starts there.

p1db bench read compression high
--------------------------------

The p1db bench stepped its input from 4 mV and took the small-signal gain as the mean of its
first three steps. At 24 dB of gain the third step (16 mV) was already about 2 dB compressed,
so the reference gain was low and op1db read about 1.7 dB high (-6.76 dBm at tt against
-8.08 dBm for the output pair block alone, found by the model bench's fit). The sweep now
starts at 1 mV and steps about 1.5 dB apart from 5 mV, which gives -8.47 dBm at tt and
-9.20 dBm at slow_cold (signoff sim runs of the p1db bench with the core extracted).

Stage-1 model missed the band edge
----------------------------------

The model's first input-pair response had one pole. It missed the transistor response by
0.8 dB near the band edge and put the model's band 0.22 GHz high, because the ladder load adds a
zero near 2.4 GHz. Stage 1 now has a zero and two poles, and each stage's thermal shelf is
fitted first below 300 MHz. The bandwidth error is now under 0.01 GHz at every corner (model
bench runs, core extracted on the transistor side).

Sharpened tanh had no cubic term
--------------------------------

The model's first output pair was a tanh sharpened by a knee exponent. It matched the
compression point, but its third-order products rose 4.2 dB per dB, and the IIP3 record failed
its slope check (make iip3, on the model). It was replaced by a degenerated tanh, y = tanh((1 + deg3) x - deg3 y), solved
by eight Newton steps inside the model. Solving it on an internal node had stopped the
operating point from converging.

Cosim windows ran into the next load
------------------------------------

In the first cut of the cosim bench the last measuring window of each slot ran past the next
load edge, so gains came out 0.08 to 8 dB wrong. Windows now end 10 ns before the next step or
load, and the slots are 440 ns so that every window starts 90 ns after a step, well past the
model's 15 MHz thermal shelf. The first step and offsets (1 mV, 0.8 mV) also reached the
model's output compression, so they were halved.

Trim servo away from 27 C started from nothing
----------------------------------------------

The production procedure's first run of a simulated part at slow_cold started its servo run
from an empty nodeset file, because only 27 C solutions were kept. The shared operating-point
code now keeps each header's latest solution and chains the servo run from its own first run.
The benches always start at the 27 C search header and were not affected. The simulated part
is the schematic macro.

An offset source changed the trim bench's figures
-------------------------------------------------

A 0 V offset source left in every trim deck moved the tt figures at the level of numerical
noise (5.478e-08 became 5.474e-08 mV, trim bench at tt without mismatch, core extracted). The source is now written only when an offset is given,
so the benches' decks are unchanged.

Collector resistors on the input and gain pairs
-----------------------------------------------

80 ohm collector resistors between the stage-1 loads and the core cut the input pair's share of
the thermal shelf from 0.93 to 0.57 dB, and tt flatness from 1.75 to 1.23 dB. The same on the
gain pair brought tt flatness to 0.84 dB. Both lower the pair's Vce, and at 2.25 V and 125 C the
gain pair went into quasi-saturation (1.36 GHz at the typical hot crossing, 1.40 GHz with a
6 pF bypass). Neither is kept. Figures are from signoff sim runs of the ac bench with the core
extracted, recorded in signoff/pending.

A wider tap-0 switch broke the step error
-----------------------------------------

A 32 um tap-0 switch (16 um on every other tap) raised the band to 1.55 GHz at the slow process
on the hot crossing and to 2.0 GHz at slow_cold, but the step from code 0 to code 1 then
departed from 1 dB by 0.75 dB at 1 GHz, because code 0's bus pole no longer matched the other
codes'. A 20 um tap-0 switch still departed by 0.31 dB at slow_cold, over the 0.25 dB limit.
Figures are from signoff sim runs of the ac and steps benches with the core extracted. Widening every switch to 24 um lowered the band instead, because the off switches'
capacitance on the bus grows faster than the on switch's conductance. The 16 um switches stay.

Output pair compressed at the slow process on the hot crossing
--------------------------------------------------------------

With the p1db sweep from 1 mV, the slow_cold process and passives at 2.25 V, 125 C and
vcm 1.9 V compressed at -10.68 dBm, and hbt bcs with the passives at wcs at the same point at
-10.17 dBm. The output pair's 120 ohm collector resistors left it about 0.45 V of Vce there.
With 100 ohm the two cases compress at -8.29 and -7.90 dBm, and vce_max is unchanged at every
corner and crossing (1.494 V at slow_cold, in the supply ramp). The price is about 0.17 dB of
gain under the thermal shelf and 0.18 dB of flatness at tt. Figures are from signoff sim runs
of the p1db, headroom and ac benches with the core extracted.

The band was missed on the true response
----------------------------------------

ngspice's AC analysis reverses the npn13G2 electrothermal loop, so the release-3 band was judged
on a response whose gain below the thermal corner had the wrong sign. Measured with a dc sweep
for the DC gain, transient tones below 500 MHz and AC above, the gain at code 0 fell about
1.5 dB from DC to 30 to 100 MHz (2.4 dB at 2.75 V, -40 C, vcm 1.7 V; 0.5 dB at 2.25 V, 125 C,
vcm 1.9 V), and the band 3 dB under the DC gain ended at 1.418, 1.309 and 1.463 GHz at tt,
slow_cold and fast_hot (vcm 1.7 V). The cause is each device's loop, dP/dIc = Vce - Ic R, which
is positive wherever Vce exceeds Ic R, so the gain below the corner is higher. The input pair
carried the largest share (0.81 dB at tt, from a diagnosis run with its self-heating off).
The cure below cuts the loop where headroom allows and lifts the top of the band against the
rest; the figures in the notes that follow are from signoff sim runs with the core extracted,
of the ac bench (dc sweep, 20, 100 and 300 MHz tones, AC from 500 MHz) or, where named, of a
design deck with the same dc sweep and AC from 500 MHz only (DC against AC).

Collector resistors starved the input pair at the hot crossing
--------------------------------------------------------------

150 ohm rppd collector resistors between the stage-1 loads and the core, with the make-up
sources moved to the device end so that the resistors carry only the load current, cut the
droop (DC gain less AC at 500 MHz) from 1.17 to 0.52 dB at tt and from 1.81 to 1.04 dB at the
cold crossing (design deck, DC against AC). They still dropped 0.16 V at 2.25 V, 125 C,
vcm 1.9 V, where the load current is about 1.07 mA, leaving the input pair 0.60 V of Vce
against the 0.7 V that quasi-saturation asks. Under the 0.3 V overload at the cold crossing the
on side then carried the whole 5.1 mA through its resistor and saturated, and the base current
through the 50 ohm source pulled both emitters down, so the off device reached 1.66 V (headroom
bench, per-device diagnosis copy). The resistors are now rhigh, whose -0.23 %/K makes them
largest at -40 C, where the loop is largest, and smallest at 125 C, where Vce is least: 28 um
by 0.96 um, about 52 ohm at 27 C, 62 ohm at -40 C and 41 ohm at 125 C. The hot crossing keeps
0.72 V of Vce (operating point) and the overload 1.459 V at the cold crossing (headroom bench).
At 20 um wide they cut the DC gain by 0.33 dB at tt, 0.46 dB at slow_cold and 0.51 dB at the
cold crossing against a near-zero resistor (design deck).

Twice the stage-1 loads cost the band
-------------------------------------

Doubling the stage-1 rppd loads (760 ohm) to halve the current in the collector resistors put
the stage-1 pole lower (band 3 dB under the largest gain 1.461 GHz at tt against 1.601 GHz), and
at 2.25 V, 125 C the make-up sources ran out of range, so the common-mode loop held D1 at
0.458 V instead of 0.406 V (design deck and operating points). Not kept.

rhigh collector resistors in the output pair broke fast_hot
-----------------------------------------------------------

The output pair's 100 ohm rsil collector resistors are smallest at -40 C (0.79 of their value),
where the output pair carried 0.66 dB of the droop at the cold crossing, and largest at 125 C.
rhigh (120 ohm at 27 C) reversed that, but rhigh at bcs and 125 C is about 78 ohm, and the droop
at fast_hot rose to 1.59 dB with the band at 1.449 GHz (design deck). They are now 121 ohm rppd,
which hardly moves with temperature: the output pair's Vce is 0.79 V at slow_cold and 0.58 V at
the hot crossing, and p1db at the hot crossing is -8.19 dBm at tt (p1db bench).

Clamps on the input pair's collectors cost the band
---------------------------------------------------

To bring the overload back under 1.47 V, lv pMOS diodes from each side's load to the other
side's collector kept the on device out of saturation (1.478 V), and pMOS clamps on the
collectors gated by the stage-1 clamp line held the off collector (1.497 V), but each cost
0.06 to 0.22 dB at 1.5 GHz through its capacitance on the stage-1 outputs (design deck). Neither
is kept. The stage-1 clamp level is lowered instead (2.25 kohm of the common-mode loop's divider
above the reference instead of 4 kohm, the divider's total unchanged), and the resistors are
28 um wide rather than 20 um; the overload reads 1.459 V at the cold crossing (headroom bench).

Gain-pair peaking raised the overload level in the box
------------------------------------------------------

With the droop cut, the band was still 3.0 dB short at 1.5 GHz at 2.25 V, 125 C, vcm 1.7 V
(1.494 GHz, ac bench). Taking more of the gain pair's degeneration under its peaking capacitor
(3.3 ohm fixed on each side and 51 ohm across the middle with 3.46 pF, against 6.7 and 29 ohm
with 9.6 pF) brought it to 1.605 GHz (ac bench), but under the 0.3 V overload the gain pair's
off device reached 1.517 V with hbt wcs and the passives at bcs at the cold crossing (make box),
against 1.478 V in release 3, because the off emitter sits one tail current times the whole
degeneration under the on one. A lower gain-pair clamp (33 kohm, 0.33 V under vdd) moved that
by only 12 mV and lost 0.57 dB of compression there (-10.63 dBm); more output-pair degeneration
under its capacitor (5 ohm) lifted the band less (1.574 GHz) for the same DC gain.

The peaking now comes from a branch across the input pair's 10 ohm degeneration (3.3 ohm and
9.6 pF, so that above about 1.2 GHz the degeneration falls to 2.5 ohm), which leaves every DC
level as it was, with the gain pair at 3.3 ohm fixed on each side and 38 ohm bypassed by
4.54 pF (44.6 ohm in all against 42.4 ohm in release 3). The overload in that box case reads
1.490 V (make box), and the design keeps about 0.9 dB more gain
than the gain-pair-only version.

The bus is sized and the ladder lowered to 430 ohm
--------------------------------------------------

The kit's hv pMOS PCell for a 16 um, 0.4 um, 8-finger switch is 7.78 by 3.24 um (drawn with the
kit's KLayout PCell). Sixteen of them at about 3.74 um pitch along each bus line make 60 um, and
the run on to the gain pair about 50 um more: 110 um of Metal2 at 0.169 fF/um (the kit's
OpenROAD RC fit) gives 19 fF a line, against the 15 fF estimate. With it, the band at 2.25 V,
125 C and vcm 1.7 V was under 5 % over 1.5 GHz with the 500 ohm ladder (1.553 GHz with the
gain-pair peaking above, design deck) and with 450 ohm (1.557 GHz with the input-pair peaking
branch, design deck), so the ladder is now 430 ohm differential (series arms 23.4 ohm, shunt
arms 3.53 kohm): 1.576 GHz there (design deck), for about 0.2 dB of stage-1 gain against 450 ohm.
A two-level tree was not tried: it needs group selects from the logic, and with 16 um switches
a hand estimate of its Elmore delay (about 12 fF a drain: 650 ohm into 65 fF, then 450 ohm into
90 fF, against 650 ohm into 225 fF) is within 4 % of the single bus, so it was left for the
drawn ladder. The step error stays under 0.05 dB at every corner (steps bench).

The power bench read a settling window
--------------------------------------

The power bench stepped the trim to full scale at 61 ns and averaged its first full-scale window
19 to 39 ns later, while the common-mode loop still settled from the step (the draw was
50.6 mW in the first 10 ns and 49.21 mW 180 ns after). With the eighth-I_u replica below it read
49.72 mW, where the windows after it read 49.15 to 49.35 mW. The first full-scale window now starts 180 ns after the step; the bench
reads 49.22 mW at tt. The replica leg now runs at an eighth of I_u (4 of a tail unit's 32
fingers, a quarter of IREF in the reference branch), which saves 0.445 mW at trim 0 (46.97 mW
against 47.41 mW).

Flatness target missed after the attempts above
-----------------------------------------------

The flatness target (largest minus least gain from DC to 1 GHz at most 0.5 dB) is missed at
every corner: 1.07, 0.90 and 1.46 dB at tt, slow_cold and fast_hot at vcm 1.7 V (0.90, 0.74 and
1.13 dB at 1.9 V), 1.55 dB at the cold crossing and 0.89 dB at the hot one (ac bench). The DC to
100 MHz droop is 1.07, 0.90, 1.18, 1.55 and 0.39 dB there, against about 1.5, 1.5, 1.5, 2.4 and
0.5 dB before. Attempts: the 150 ohm rppd input-pair collector resistors (DC gain less AC at
500 MHz 0.52 dB at tt against 1.17 dB, design deck, but 0.60 V of Vce at the hot crossing and
1.66 V under the overload), the same with the stage-1
loads doubled (band and make-up range lost), rhigh output-pair collector resistors (fast_hot
droop 1.59 dB). What is left is the loop of every pair where its Vce is high: it moves with Vbe,
so it is largest at -40 C, and every resistor that would null it at -40 C takes more Vce than the
hot crossing has. Cutting the rest needs a cure that does not cost DC headroom, such as a
low-frequency feedforward from the bus into the gain pair's loads that tracks the droop over the
box, with its own power (about 0.3 mW left under 49.5 mW).

Model figures passed through ngspice variables lost digits
----------------------------------------------------------

The one-device deck first carried its DC and transient figures from one plot to the next through
ngspice string variables, which keep six digits, and the DC slope read 5.08 or 4.69 from run to
run. Each figure is now measured and printed inside the plot that holds its vectors. The ac bench
carries only finished gains in dB between plots, where six digits are ample.

Block DC gains measured alone read high
---------------------------------------

The model's first DC fit took each block's DC gain from the block on its own, and the product
was 0.2 dB high (26.29 dB on the model against 26.09 dB on the transistors at tt, model bench).
Each stage loads its driver, so the DC gains are now taken with the blocks in place in the chain,
which gives 26.12 dB.

A model that sensed its own pins stalled the cosimulation
---------------------------------------------------------

Supply and common-mode terms that read V(vdd) and the input common mode inside the model
stalled the logic cosimulation's transient at about 640 ns, while the same deck with the reads
held at zero ran in 3 s. The cause was not found. The model takes the operating supply and
input common mode as the instance parameters vdd_op and vcm_op, and the cosimulation runs in 8 s.

One band scale for every stage missed the hot crossing
------------------------------------------------------

The first temperature terms scaled every pole and zero of the model by one factor. At the hot
crossing this left 0.45 dB of error at 300 MHz and 1.0 dB worst over the band (model bench at the
crossings). A factor for each stage brings the cold crossing to 0.22 dB worst and 300 MHz at the
hot crossing to 0.42 dB, but the hot crossing's worst error over every code rose to 1.09 dB at
code 15 near 2 GHz, because the model has one bus pole for every code while the deepest tap rolls
off 0.7 dB more than tap 0 there. The per-stage factors are kept, and doc/model.rst tells you to
load the crossing's fitted parameters for the band or the compression there.

Small droops fitted with a loose pole
-------------------------------------

A block droop of 0.02 dB was first fitted as 0.036 dB with its pole at 217 MHz, because the pole
search stopped on the edge of a coarse grid. The pole range is now searched whole at the fine
droop step, and a droop under 0.1 dB whose pole lies on the edge of the grid is kept.

Trim readings from the drift sweep's end needed gmin stepping
-------------------------------------------------------------

The trim bench's first way to add the held code at vcm 1.7 and 1.9 V started each corner reading
from the end of the drift sweep. Each 125 C point then needed gmin stepping (7 to 11 s), and a
fast_hot sample took 63 s against 24 s. Merging the readings into one ngspice run still needed
gmin stepping at slow_cold, because each analysis started from the typical solution. The bench
now solves the corner's process and supply at 27 C once and starts every sweep there, which
gives 21 to 28 s a sample (trim bench, two samples a corner).

Side a's bridge loaded its collectors
-------------------------------------

The mirrored input-pair core joins side a's two units over side b on Metal4. A 2.8 um bridge gave
side a 4.27 fF of collector capacitance to ground against 2.43 fF on side b. A full-length Metal4
lane for each side balanced the ground capacitance, but raised the collector-to-collector
coupling to 6.5 fF and cost about 9 MHz of band (ac bench, release-3 AC reading). The bridge is
now 1.4 um wide and carries one unit's current, which leaves side a about 1.0 fF more collector
and 1.3 fF more base capacitance than side b.

The common-mode loop bench lost its operating point in the box
----------------------------------------------------------------

With hbt bcs and the passives at wcs at the cold crossing, the common-mode loop bench found no
operating point on the release-4 cells (gmin and source stepping failed, make box). Its starting
values named the stage-1 outputs but not the collectors behind the new collector resistors, the
make-up gates or the error amplifier. With those added it converges there with 65.5 degrees of
margin, and its tt figures are unchanged (cmloop bench).

The model's droop fit failed on a flat output pair
--------------------------------------------------

The first CI run on the release-4 cells stopped the model bench at fast_hot: the output pair's
tones sat +0.016, +0.016 and -0.009 dB from its DC gain once its band shape was divided out, and
the one-pole droop search ran to its grid's edge (0.79 dB through 3.04 GHz), which the fit
refuses. Tones that stay within 0.05 dB of DC, the bar at which AC and transients are taken to
agree, now count as no droop when the search ends on the edge, and a larger departure there
still fails. The model bench then gives 0.0069 dB of gain error at fast_hot (model bench,
fast_hot). The same run found both circuit fault patches no longer applying to the release-4
gain pair and ladder; they were rewritten as the same decade slips on the new sizes, and each
still fails its row at tt (bandwidth 1.110 GHz, step error 0.718 dB).

Via arrays and spacing in the drawn gain pair core
--------------------------------------------------

The first DRC of boostif_gain2_core failed V2.a and V2.b where a via array drawn over a track
overlapped another Via2 array already placed there, and M2.b where the collector straps sat
0.20 um from the load pads. Only one via array is now drawn for each metal overlap, and the load
row was moved up 0.2 um. The kit also forbids Via4 within 0.81 um of a MIM, so the peaking
capacitor's bottom plate is reached through a Metal5 tab whose Via4 sits 1.0 um away, and its top
plate through TopMetal1 tabs onto Metal5 islands. A resistor head has a single 0.3 um row of
contacts, too few cuts for the emitter lead's budget, so Metal1 pads reach outward from each head
to take more Via1 rows.

The output pair core lost band to its bypass capacitors
-------------------------------------------------------

The 9.6 pF peaking MIM of boostif_outbuf_core, drawn as one 80 by 80 um plate, failed MIM.g
(at most 5625 um2 a MIM), so it is drawn and netlisted as two 80 by 40 um halves. The first cut
then lost 66 MHz of band at tt against the schematic core (1.798 against 1.864 GHz, ac bench,
extracted) and 0.18 dB at 1.5 GHz. Each collector-resistor bypass MIM had its Metal5 bottom
plate on the collector (52 fF to vss), and side a's Metal4 plate crossed side b's track (13 fF
between the collectors), so the collectors split their signal current between the bypass and
that capacitance. With the top plates on the collectors the bottom-plate capacitance sits on the
25 ohm outputs, and with side a's riser moved beyond side b's track the collectors carry 25 fF to
vss and 9.5 fF between them (band 1.814 GHz). A 0.35 um gap left one collector's Metal4 island
open after the mirror, which failed LVS and left the core bench without an operating point at
slow_cold. The joining box now overlaps the riser.

The tap bus floated through the supply ramp
-------------------------------------------

With thin-oxide tap switches driven from a rail hung under the stage-1 common mode, the headroom
bench's supply ramp at slow_cold reached 1.83 V of Vce. The rail's drop needs the tail bias, so
until the bias was up every switch stayed off, and the gain pair's base current pulled the
floating bus down. Two drives without a bias-free path were tried (2 pF rail capacitor with a
100 kohm drop at 10 uA gave 1.504 V in the ramp at the slow, hot point; 0.5 pF with 50 kohm at
20 uA gave 1.832 V at slow_cold). A 50 kohm resistor from the rail to vss now holds the rail at
half the sensed level before the bias is up, and the ramp at slow_cold gives 1.433 V (headroom
bench, schematic ladder).

Tap-to-bus coupling in the drawn ladder
---------------------------------------

The first drawing of boostif_atten gave 0.214 dB of step error at the slow, hot, low-supply
point (code 15 at 1 GHz, steps bench, extracted). Metal2 stacked over the switches' source and
drain columns put 6.3 fF from every tap onto its bus line, which couples the off taps into the
bus in the way the tied n-well would. The drains now leave on Metal1 towards the bus and the
sources rise to Metal2 only over the top 1.5 um of the fingers, which leaves 1.9 fF, and the
step error there is 0.042 dB. The serpentine shunts also failed EXTB.b, Via3 cuts sat past the
bus end and LU.a failed on the switch columns. One EXTBlock now covers each serpentine, Via3 is
drawn only inside the bus, and well ties sit between the switch columns.

Resistor bodies slowed every transient after the ladder was drawn
------------------------------------------------------------------

With boostif_atten extracted, the ac bench at tt took 403 s against about 60 s with its
schematic, and the power and headroom transients 11 to 15 minutes. Magic leaves the body of every
poly resistor as a net of its own, with capacitance to its neighbours and to vss, and signoff
ties each such net to ground through 1e15 ohm. The drawn ladder has 182 of them (150 serpentine
segments, 30 series arms, the termination), and the cold operating points needed gmin stepping.
A 1e12 ohm shunt on every node (ngspice option rshunt in the configuration's spice options) brings
the ac bench back to 70 s and gives the same figures to four digits (least gain 23.7008 dB and
band 2.2934 GHz against 23.7008 dB and 2.2935 GHz, a copy of the tt run at vcm 1.7 V). Dropping the
floating bodies instead also ran in 61 s but would have left under half of Magic's capacitance
on the ladder. Note that the kit's rsil and rppd models already carry their bodies' capacitance
to the substrate, so the extraction counts that part twice, which errs towards less band.

The trimmed offset over a population is carried by the gain pair
----------------------------------------------------------------

The review's 300 samples at slow_cold put one sample over the 1.5 mV limit. A diagnosis with
mismatch in one device group at a time (benches/offset_diagnosis.py, doc/offset_carriers.rst)
shows that the gain pair's HBT area mismatch carries about 90 % of the part that the correction
does not follow: its input-referred offset moves 1.27 to 1.30 times from tt to slow_cold, while
the DAC correction moves 1.08 times, which leaves 0.33 to 0.37 mV rms there. The input pair
itself tracks within 0.04 mV. Three cures were tried in scratch copies. Make-up sources at
L = 0.6 um cut their own share from 0.045 to 0.036 mV rms at slow_cold and cost 20 MHz of band at
the slow, hot, low-supply point. Stage-1 loads of about 600 ohm left the gain pair's untracked part
at 0.321 mV and cost 76 MHz there. Four gain-pair units a side at half the unit current cut it to
0.08 to 0.10 mV, because less high injection leaves less of the device slope that moves with
process and temperature, but they put the pair under 0.9 of peak fT at fast_hot, and four units a
side at the full unit current would cost about 12.75 mW against 0.2 mW of power left. No cure
was adopted, and the targets stand in signoff/pending. make population then ran 300 samples a
corner on the release-5 design with its own seed: 1.328 mV worst at slow_cold, 9 samples over
1.0 mV and 10 drifting more than 5 uV/C (up to 8.08), and 0.850 mV worst at fast_hot, the same
spread as the review's draw on release 4.

CI grew past its 30 minutes with the signal path drawn
-------------------------------------------------------

The first release-5 CI run took 2742 s on 8 cores, against 797 s for release 4 and the 30 minutes
that CI aims at. It passed, but every run of the macro had become slower with the ladder
extracted: 128 finger-split thin-oxide pMOS, 1960 capacitors and 182 floating resistor bodies.
An operating point of the trim bench took 9.0 s against 4.7 s with the ladder's schematic
(6.5 s with the extracted ladder but without its capacitors, the same offset to ten digits), and
the trim bench's 90 samples took 59 % of the simulation time. ngspice's KLU solver gained 8 % on
an operating point and lost 6 % on the ac bench, so it was not kept. The trim bench now runs its
operating points on a copy of the netlist without capacitor cards (the same figures to six digits
at tt, seeds 1 and 2). The second release-5 CI run, with that copy, took 2432 s. With the
solver changes of the next note, and with the unit tests' four trims and the five drawn-cell
sign-offs run at once, CI took 2200 s for commit 4cd90a8, and 2561 s for commit 0e39213 with
the same figures, so two runs of the same work differ by about 15 %. A ladder drawn with fewer, longer
shunt segments and fewer switch fingers is not yet made; ci_time in signoff/pending keeps the
miss.

The trim bench's temperature sweeps fell into gmin stepping
-----------------------------------------------------------

The trim bench reached every reading away from 27 C by a temperature sweep from the 27 C
solution in steps of 7 K, because a hot operating point solved directly had needed gmin stepping.
Profiled with ngspice's rusage on slow_cold sample 6 (release-5 design, 21 December 2026), the run
that holds the code at -40 and 125 C and at each common mode took 99 s and 2331 Newton iterations
for about 54 points, 43 a point, and 95 % of it was the models' load time. The cause is the
direction: a sweep down from 27 C falls into dynamic gmin stepping at some of its points (about 50
iterations a point), while -40 C solved directly from the 27 C nodesets takes 18 iterations; up to
125 C it is the other way round, gmin stepping directly (about 500 iterations) and about 8 a point
by a sweep, which converges in steps of 25 or even 49 K. The sweeps also lag: a sweep ends up to
0.1 uV away from the direct solution, inside the simulator's 1 uV node tolerance. The fix reads
cold points directly and hot points by a sweep in steps of at most 25 K, with the 7 K sweep as a
fallback; the same run now takes 30 s.

What was left of a sample's time was mostly gmin stepping wherever the trim or gain code changed
from the code of the nodesets (about 500 iterations, 5 to 25 s, four to six times a sample), and
about 3 s of netlist expansion for each of its ten ngspice runs. Two causes were found on the same
samples. The nodesets hold the level shifters, tap gates and DAC switches in the old code's state,
so gain code 15 from code 0's nodesets needed gmin stepping (566 iterations for codes 0 and 15 at
-40 C) and without those nodes took 138; a run that keeps its code is faster with them (11
iterations against 55), so only runs that change the code leave them out. And a search step of
eight or more trim codes is too far for Newton: magnitude 8 from the solution at 16 needed gmin
stepping (508 iterations), and from node voltages interpolated between the solutions at 0 and 16
it took 93, to the same reading within 3 nV. A new trim code now starts from such an interpolation
when solutions lie on both sides. Against the CI run before these changes, the gmin steppings of
slow_cold samples 1 to 4 fell from 6, 6, 7 and 6 to 3, 3, 9 and 3, and of tt samples 1 to 4 from
7, 4, 5 and 4 to 2, 2, 4 and 2, with the same codes and every input-referred figure within 1 uV.
Sample 3 at slow_cold is worse: each of its points at -40 C solved directly falls into gmin
stepping, where its sweeps down had not. What remains in most samples is the first reading from
the rest point, the search's first step and the move from typical to the corner's process.

Output pair compressed at the fast process when cold
----------------------------------------------------

The fast process and passives (ff, bcs) at -40 C, which no locked corner pairs, compressed at
-10.60 dBm at 2.25 V and vcm 1.9 V and at -9.92 dBm at 2.75 V and vcm 1.7 V. The output pair's
split tails carried a fixed current, and its swing at compression is that current times a
back-termination in parallel with half the load. One rsil back-termination reads 32.9 ohm there
against 48.0 ohm at tt, so each side saw about 19.9 ohm instead of 24.5 ohm. The 0.7 dB
between the supplies is the tails' own output conductance: with the emitters 0.46 V higher at
2.75 V, each tail carried 1.387 mA against 1.287 mA.

Four changes were tried first at 2.25 V and vcm 1.9 V, each on the schematic core (-10.53 dBm
there). A 50.0 ohm back-termination in place of 48.0 ohm gave -10.32 dBm. 60 ohm collector
resistors, for 0.19 V more Vce, gave -10.54 dBm, and 12 pF bypass MIMs -10.52 dBm. Four units a
side on the same six tails gave -10.62 dBm. Only the current and the load moved the figure, so
the pair is limited by its tail current and not by its Vce or its own slope. A fourth unit a
side at the unit current would cost 6.4 mW, against 0.72 mW of power left.

Each tail's source now runs through a 48 ohm rsil, a copy of a back-termination, and the tails
are 600 um wide so that they carry the same current at tt (the power bench reads 49.283 mW
there, as before). Where the rsil falls, the source drop falls and the tail current rises. Against the
tail-reference unit, one tail with 1.0 V on its drain carries 10 % more at ff with bcs passives
at -40 C, 11 % more at ss with bcs passives at -40 C, the same at slow_cold, and 8 to 9 % less
with wcs passives at 125 C. The output now compresses at -9.58 and -9.62 dBm at 2.25 V (vcm 1.9
and 1.7 V), at -9.33 dBm at 2.5 V and at -9.10 dBm at 2.75 V. At the locked corners it
compresses at -8.47 (tt), -8.93 (slow_cold) and -8.18 dBm (fast_hot), at -8.32 dBm at the hot
crossing (-8.16 dBm before) and at -8.17 dBm with the slow process at 2.25 V, 125 C and vcm
1.9 V. The output pair's fT is 0.95 to 0.97 of its peak at the three corners. The least gain moved
by at most 0.13 dB (hot crossing), the band by at most 26 MHz and vce_max by at most 24 mV
(hot crossing, lower). Figures are from signoff sim runs of the p1db, power, ac, headroom and
density benches with every drawn cell extracted.

The model's droop fit read a band residue as a droop
----------------------------------------------------

The first CI run with the output pair's new tails stopped the model bench at fast_hot. The
output pair now has almost no droop there, and its tones sat +0.013, +0.004 and -0.053 dB from
its DC gain once its band shape was divided out. The fall at 300 MHz alone was just over the
0.05 dB bar, so the search fitted it with a 12 dB droop through 2.6 GHz, ran to the edge of its
grid and failed. No tone sees a shelf whose pole lies above every tone, and the band shape that
the tones are divided by carries its own fit's misfit (0.013 dB for this output pair). A fit
whose pole lies above the highest tone now counts as one on the edge, and the no-droop bar is
0.05 dB plus the shape's misfit. A 0.3 dB fall at the top tone still fails, with or without a
misfit (unit tests).

hv pMOS tap switches missed the band at the slow process when hot
-----------------------------------------------------------------

The requirement asks for sg13_hv tap switches, which the thin-oxide switches are not. Five
attempts were made in a scratch tree with signoff sim, outside CI, each judged by the ac bench at the slow process and passives at
2.25 V, 125 C and vcm 1.7 V, where the thin-oxide switches give 2.093 GHz. The switch_oxide
rows hold every tap switch's gate within 1.65 V of its source or drain, overload included, so
the switches' gates hang about 1.45 V under the stage-1 common mode.

The release-4 switch (16 um, L 0.4 um, n-well at vdd) gave 0.995 GHz, and 1.290 GHz with its
gates at vss, outside those rows. These runs and the next two groups used the thin-oxide
drawing's extraction with the switch models swapped, and a behavioural source set the rail in
them, so they are diagnosis runs. Wider switches (24 and 32 um), or an input-pair peaking capacitor
1.9 to 3.5 times larger, gave 1.34 to 1.43 GHz with the gates at vss. Tying every switch's well to the
ladder's common mode gave 1.21 to 1.30 GHz at the 1.45 V rail, because the off switches' drain
junctions at zero bias add more bus capacitance than the back bias costs in drive.

Switching each well took the back bias away where it matters. Each 32 um switch sat in its own
n-well, which a small pMOS tied to its tap while it was selected and another, driven by the
level shifter, returned to vdd while it was not. The rail's start resistor then left the
switches off through the vdd-first ramp, and the gain pair reached 1.66 V of Vce at slow_cold;
a start path that the bias opens restored 1.406 V. Drawn (DRC clean, LVS matched) and
extracted, with the input pair's peaking branch at 14.4 pF and 1.65 ohm, it gave 1.442 GHz,
and 1.449 to 1.498 GHz at four more points at 125 C and vcm 1.7 V. With 22.5 pF and 0.83 ohm it
gave 1.474 GHz, and the typical and fast processes held at 125 C (1.52 to 1.57 GHz). The
flatness at this point grew from 0.45 to 1.36 dB, and at typical process, 2.25 V and 125 C from
0.44 to 1.39 dB, because the slower bus takes the top of the band down when hot. With the old drawing's
wiring the same circuit had given 1.576 GHz; the new drawing's bus carried 94 fF of wiring a
line.

None of these was kept. The thin-oxide switches stay, listed in signoff/pending as a departure
from the specification with these figures, and make roles prints them as a listed miss.


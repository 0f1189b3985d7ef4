Supply, temperature and common-mode box
=======================================

The macro must work for any supply from 2.25 to 2.75 V, any temperature from -40 to 125 C
and any input common mode from 1.7 to 1.9 V, in any combination. The locked corners pair low
supply with cold and high supply with hot, so they never reach the two crossings where the
input pair is squeezed hardest: 2.75 V, -40 C with the input at 1.7 V (most Vce) and 2.25 V,
125 C with the input at 1.9 V (least Vce).

The stage-1 common-mode loop keeps the input pair centred over the whole box. It holds the
stage-1 load drop at

    D1 = 0.225 V + (vdd - vcm) / 2

so that the supply and common-mode spread is split between the input pair and the gain pair.
The loads are rppd resistors from vdd with thin-oxide pMOS make-up sources beside them, and
the gain pair's loads and degeneration are rppd as well, so its drop and its gain hardly move
with temperature. Clamps at the outputs of both stages bound the swing under a 0.3 V input
overload.

The crossings at the typical corner are own rows of the sign-off configuration. `make box`
runs the shortest bench of each block at both crossings, at tt and with the process and the
passives crossed against each other, which no locked corner does.

Running it
----------

Run ``make box``, or ``python3 benches/box.py`` from the project's root. It writes a scratch
copy of the configuration to ``build/box/boostif.toml`` with the crossed corners added, runs
``signoff sim`` on it once for each case, and prints the figures as it goes. Each case leaves
its run folder and log under ``build/box/``, and ``build/box/results.rst`` tabulates every case
on record. ``-j`` sets the cores of each run (2 by default), and ``--corner`` and ``--crossing``
pick cases. Its last run, the three corners at once with three cores each, took about 20 minutes
on 8 cores. It is not part of CI.

======================  =======  ========  ==============
corner                  process  hbt       res and cap
======================  =======  ========  ==============
tt                      tt       typical   typical
hbt_wcs_passives_bcs    ss       wcs       bcs
hbt_bcs_passives_wcs    ff       bcs       wcs
======================  =======  ========  ==============

Each corner runs at the cold crossing (2.75 V, -40 C, vcm 1.7 V) and at the hot crossing
(2.25 V, 125 C, vcm 1.9 V). The benches are density (bias), cmloop (stage-1 loop), ac (pairs),
steps (ladder), p1db (output pair), headroom (every HBT, with the DAC at full scale) and
function (power-up through the logic and level shifters). The DAC's own bench, the trim
search, needs mismatch samples and is left out.

Results
-------

The figures below are from the release-5 design with the output pair's tails running through
rsil copies of its back-terminations (thin-oxide tap switches driven from the tap drive's rail,
and every drawn cell extracted: the input pair core, the DAC units, the ladder, the gain pair
core and the output pair core), from runs of ``python3 benches/box.py -j 3 --corner CORNER``
for each corner at once, on 21 December 2026, on the circuits of commit d33b768. The cold
crossing was run a second time with ``--crossing cold``, because the logic's simulation had not
been built for the first run's function bench. The ac figures come from the true response: the
DC gain from a dc sweep, 20 and 100 MHz from a transient, AC only from 500 MHz. The limits are
the specification's, and the switch's gate oxide is held to the kit's 1.65 V.

==========================  =======  =======  =========  =========  =========  =========
figure                      tt       tt       hbt wcs,   hbt wcs,   hbt bcs,   hbt bcs,
                                              pass. bcs  pass. bcs  pass. wcs  pass. wcs
                            cold     hot      cold       hot        cold       hot
==========================  =======  =======  =========  =========  =========  =========
density.ft_fraction         0.936    0.946    0.939      0.953      0.932      0.937
cmloop.d1_error_mv          11.9     8.4      -14.1      -15.5      38.9       33.3
cmloop.phase_margin_deg     66.8     78.8     67.7       80.4       65.9       77.2
ac.gain_least_db            23.20    22.92    17.98      18.61      28.36      26.90
ac.bw3_ghz                  3.010    2.470    2.654      2.174      3.079      2.494
ac.flatness_db              1.50     0.44     1.65       0.81       2.00       1.11
steps.step_error_db         0.040    0.029    0.036      0.036      0.052      0.039
p1db.op1db_dbm              -8.72    -8.32    -9.20      -8.62      -8.54      -8.29
headroom.vce_max_v          1.460    1.192    1.473      1.205      1.488      1.225
headroom.switch_oxide_v     1.502    1.396    1.472      1.373      1.528      1.417
function.gain_db            23.12    22.83    17.97      18.56      28.05      26.65
function.settle_ns          0        0        0          0          0          0
==========================  =======  =======  =========  =========  =========  =========

Both crossings hold at the typical corner, where they are own rows of the sign-off
configuration, and the band and the compression hold in every case. One limit is still missed,
with hbt wcs and the passives at bcs at the cold crossing: the least gain is 17.98 dB (19.62 dB
at DC, the rest is the droop). It is listed in signoff/pending with its analysis and attempts.
There each output pair unit carries 1.49 mA (1.31 mA at tt, density bench), because the rsil
source resistors of its tails are at their lowest and the supply is high, so the compression
comes at -9.20 dBm. The largest Vce
of the box is 1.488 V (hbt bcs with the passives at wcs, cold), over the 1.47 V design target
and under the 1.5 V limit.

The run before the output pair's tails had their source resistors (release 5, commit 323e01a)
read, in the same order: least gain 23.08, 23.05, 17.74, 18.50, 28.41 and 27.32 dB; band 2.984,
2.470, 2.595, 2.163, 3.078 and 2.485 GHz; p1db -9.10, -8.16, -10.14, -8.80, -8.37 and -7.61 dBm;
vce_max 1.460, 1.216, 1.487, 1.182, 1.488 and 1.255 V.

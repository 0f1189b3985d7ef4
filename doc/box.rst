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
pick cases. The whole box took about 47 minutes on two cores in its last run. It is not part of CI.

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

The figures below are from the release-5 design (thin-oxide tap switches driven from the tap
drive's rail, and every drawn cell extracted: the input pair core, the DAC units, the ladder,
the gain pair core and the output pair core), from one run of ``python3 benches/box.py -j 2`` on
21 December 2026 on the circuits of commit 323e01a, beside the population run. The ac figures
come from the true response: the DC gain from a dc sweep, 20 and 100 MHz from a transient, AC
only from 500 MHz. The limits are the specification's, and the switch's gate oxide is held to
the kit's 1.65 V.

==========================  =======  =======  =========  =========  =========  =========
figure                      tt       tt       hbt wcs,   hbt wcs,   hbt bcs,   hbt bcs,
                                              pass. bcs  pass. bcs  pass. wcs  pass. wcs
                            cold     hot      cold       hot        cold       hot
==========================  =======  =======  =========  =========  =========  =========
density.ft_fraction         0.936    0.946    0.939      0.953      0.932      0.937
cmloop.d1_error_mv          11.9     8.4      -14.1      -15.5      38.9       33.3
cmloop.phase_margin_deg     66.4     78.7     67.4       80.3       65.5       77.0
ac.gain_least_db            23.08    23.05    17.74      18.50      28.41      27.32
ac.bw3_ghz                  2.984    2.470    2.595      2.163      3.078      2.485
ac.flatness_db              1.57     0.43     1.78       0.84       2.00       1.10
steps.step_error_db         0.040    0.029    0.036      0.036      0.052      0.039
p1db.op1db_dbm              -9.10    -8.16    -10.14     -8.80      -8.37      -7.61
headroom.vce_max_v          1.460    1.216    1.487      1.182      1.488      1.255
headroom.switch_oxide_v     1.502    1.396    1.472      1.373      1.528      1.415
function.gain_db            23.01    22.96    17.72      18.46      28.12      26.80
function.settle_ns          0        0        0          0          0          0
==========================  =======  =======  =========  =========  =========  =========

Both crossings hold at the typical corner, where they are own rows of the sign-off
configuration. The band now holds in every case: with hbt wcs and the passives at bcs the hot
crossing reaches 2.163 GHz (1.437 GHz in release 4), because the thin-oxide switches keep their
drive there. Two limits are still missed with hbt wcs and the passives at bcs at the cold
crossing: the least gain is 17.74 dB (19.51 dB at DC, the rest is the droop; 17.59 dB in
release 4) and compression comes at -10.14 dBm (-10.03 dBm in release 4). Both are listed in
signoff/pending with their analysis and attempts. The largest Vce of the box is 1.488 V (hbt bcs
with the passives at wcs, cold), over the 1.47 V design target and under the 1.5 V limit.

The release-4 run of the same script read, in the same order: least gain 23.05, 22.85, 17.59,
18.02, 28.46 and 27.29 dB; band 2.172, 1.750, 1.703, 1.437, 2.543 and 1.960 GHz; p1db -9.10,
-8.12, -10.03, -8.79, -8.27 and -7.66 dBm; vce_max 1.459, 1.214, 1.490, 1.181, 1.485 and
1.252 V.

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
pick cases. The whole box takes about 40 minutes on three cores when every operating point
converges. It is not part of CI.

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

The figures below are from the release-3 design (100 ohm output-pair collector resistors, the
p1db sweep from 1 mV) with the core extracted, from one run of ``python3 benches/box.py -j 3``
on 20 December 2026. The limits are the specification's. Rows and corners that miss are listed
in signoff/pending.

==========================  =======  =======  =========  =========  =========  =========
figure                      tt       tt       hbt wcs,   hbt wcs,   hbt bcs,   hbt bcs,
                            cold     hot      pass. bcs  pass. bcs  pass. wcs  pass. wcs
                                              cold       hot        cold       hot
==========================  =======  =======  =========  =========  =========  =========
density.ft_fraction         0.933    0.946    0.937      0.952      0.929      0.937
cmloop.d1_error_mv          7.8      6.9      -17.5      -16.8      34.1       31.4
cmloop.phase_margin_deg     68.5     80.8     69.2       82.3       67.9       79.2
ac.gain_least_db            21.74    23.36    16.27      18.21      27.21      28.23
ac.bw3_ghz                  1.984    1.543    1.964      1.4993     1.977      1.551
ac.flatness_db              2.99     0.92     2.51       1.15       3.51       0.83
steps.step_error_db         0.036    0.009    0.022      0.023      0.049      0.028
p1db.op1db_dbm              -9.17    -8.20    -10.14     -8.81      -8.44      -7.90
headroom.vce_max_v          1.435    1.228    1.478      1.176      1.491      1.284
function.gain_db            23.94    23.75    18.50      18.93      29.11      27.19
function.settle_ns          0        0        0          0          0          0
==========================  =======  =======  =========  =========  =========  =========

Both crossings hold at the typical corner, where they are own rows of the sign-off
configuration. The release-2 run of the same script, with 120 ohm collector resistors and the
p1db sweep from 4 mV, read -7.33, -7.73, -10.43, -9.72, -5.71 and -5.70 dBm in the same order;
that sweep read compression about 1.7 dB high at 24 dB of gain.

Failures
--------

Gain and compression with hbt wcs and the passives at bcs. Every load is at its low end and
re at its high end, so at the cold crossing the least gain is 16.3 dB and the output
compresses at -10.1 dBm. At the hot crossing the band ends 0.7 MHz under 1.5 GHz. The gain
pair's loads and degeneration are both rppd, but its degeneration (42 ohm) is comparable with
its own 2/gm, so its gain is only partly a resistor ratio, and the ladder, the output
back-termination and the collector resistors are rsil. The first release measured 12.9 dB in
the same pairing at 2.25 V, -40 C. With the self-heating of every HBT switched off (a
diagnosis run, schematic) the cold case has 18.68 dB, flat from 1 kHz to 100 MHz, so the
thermal shelf takes 2.3 dB of it. The attempts on these cases are listed with their figures in
signoff/pending and in the design notes.

The stage-1 drop misses its rule by up to 34 mV with hbt bcs and the passives at wcs, because
the loop's 0.225 V term is a current from the tail gate line in an rppd divider and moves with
the sheet resistance. The input pair keeps its headroom there (1.491 V at the cold crossing).

An earlier run of this script, on the design before the output pair's collector resistors
went from 150 to 120 ohm and before the input pair's degeneration went to 10 ohm, found the
output pair near saturation at 2.25 V and 125 C: -10.24 dBm at tt, and with hbt bcs and the
passives at wcs a density fraction of 0.62 and 16.5 dB. Both are met now, and the tt case is
an own row (p1db_cross_hot). That run also found no operating point at ss, hbt wcs, 2.75 V,
-40 C in one version of the common-mode loop; the nodesets of the present testbed converge
there.

Outside the box cases, runs of the ac and p1db benches with the slow_cold process and passives
at the hot crossing (2.25 V, 125 C, vcm 1.9 V) give a band of 1.33 GHz with 22.5 dB of gain. It
is listed as well. With 120 ohm collector resistors the output compressed there at -10.68 dBm,
because the output pair's Vce fell to about 0.45 V; with 100 ohm it compresses at -8.29 dBm.

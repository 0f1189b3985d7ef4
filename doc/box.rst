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
pick cases. The whole box took about 14 minutes on three cores in its last run. It is not part of CI.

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

The figures below are from the release-4 design (input-pair collector resistors fed by the
make-up sources, the peaking branch across the input pair's degeneration, 121 ohm rppd
output-pair collector resistors, the 430 ohm ladder and the bus wire sized from the switch
pitch) with the core extracted, from one run of ``python3 benches/box.py -j 3`` on
20 December 2026, with the release-3 drawing of the input pair core, because the core's
release-4 mends (current densities, mirrored tracks) were not yet merged; that run was not
repeated. The ac figures come from the true response: the DC gain from a dc sweep,
20 and 100 MHz from a transient, AC only from 500 MHz. The limits are the specification's.

==========================  =======  =======  =========  =========  =========  =========
figure                      tt       tt       hbt wcs,   hbt wcs,   hbt bcs,   hbt bcs,
                            cold     hot      pass. bcs  pass. bcs  pass. wcs  pass. wcs
                                              cold       hot        cold       hot
==========================  =======  =======  =========  =========  =========  =========
density.ft_fraction         0.934    0.945    0.937      0.951      0.931      0.936
cmloop.d1_error_mv          11.9     8.3      -14.1      -15.7      38.8       33.2
cmloop.phase_margin_deg     66.5     78.4     67.4       80.0       65.5       76.9
ac.gain_least_db            23.05    22.85    17.59      18.02      28.46      27.29
ac.bw3_ghz                  2.172    1.750    1.703      1.437      2.543      1.960
ac.flatness_db              1.55     0.89     1.86       1.80       1.55       0.51
steps.step_error_db         0.027    0.015    0.041      0.043      0.042      0.015
p1db.op1db_dbm              -9.10    -8.12    -10.03     -8.79      -8.27      -7.66
headroom.vce_max_v          1.459    1.214    1.490      1.181      1.485      1.252
function.gain_db            22.96    22.75    17.56      17.98      28.16      26.78
function.settle_ns          0        0        0          0          0          0
==========================  =======  =======  =========  =========  =========  =========

Both crossings hold at the typical corner, where they are own rows of the sign-off
configuration. With hbt wcs and the passives at bcs the least gain is 17.59 dB at the cold
crossing (under 18 dB; 19.33 dB at DC, the rest is the droop), the band at the hot crossing
1.437 GHz (under 1.5 GHz) and compression at the cold crossing -10.03 dBm (under -10 dBm).
With hbt bcs and the passives at wcs the common-mode loop bench first found no operating point
at the cold crossing (gmin and source stepping failed), because its starting point had no
values for the make-up gates, the error amplifier and the collectors behind the new input-pair
collector resistors. With those starting values it converges there with 65.5 degrees of margin
and a stage-1 drop 38.8 mV above its rule (``signoff sim build/box/boostif.toml cmloop --corner
hbt_bcs_passives_wcs --at vdd=2.75 --at temp=-40 --at vcm=1.7``, 20 December 2026); the other
figures of the table are from the box run and were not rerun.

The release-3 run of the same script (AC response, 100 ohm output-pair collector resistors,
the p1db sweep from 1 mV) read, in the same order: least gain 21.74, 23.36, 16.27, 18.21, 27.21
and 28.23 dB; band 1.984, 1.543, 1.964, 1.4993, 1.977 and 1.551 GHz; flatness 2.99, 0.92, 2.51,
1.15, 3.51 and 0.83 dB; p1db -9.17, -8.20, -10.14, -8.81, -8.44 and -7.90 dBm; vce_max 1.435,
1.228, 1.478, 1.176, 1.491 and 1.284 V. Its gain and band figures came from the AC analysis,
which reverses the electrothermal loop, so they are not comparable below 500 MHz.

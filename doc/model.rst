boostif behavioural model
=========================

model/boostif.va is a continuous-time Verilog-A model of boostif_analog for OpenVAF. Its
subcircuit boostif_model in model/boostif_model.spice has exactly the ports of boostif_analog,
in the same order, so you can put it wherever the transistor macro sits. The control inputs take
logic levels of 0 V or vddd, sensed around vddd / 2, and sel15 is active low as on the macro.

Use
---

Build the model with ``make model`` (it writes build/model/boostif.osdi), then load it in your
deck before the netlist is parsed and include the subcircuit::

    .include model/boostif_model.spice
    xdut vdd vddd vss iref inp inn outp outn sel0 ... sel15 mag0 ... mag4 sign boostif_model
    .control
    pre_osdi build/model/boostif.osdi
    ...

Every model parameter is a subcircuit parameter. The defaults are the fit at tt with the drawn
core extracted, written by model/defaults.py (``make model-defaults``). To use the fit of another
corner, pass the values of that corner's parameter file (model.params in the model bench's run
folder) on the instance line.

Signal path
-----------

The model follows the macro stage by stage. Each pole or zero is an internal node with a unit
conductance and a ``ddt`` term, so the model needs neither Laplace operators nor any
discrete-time function.

================== ============================================================================
stage              transfer
================== ============================================================================
offset and trim    v0 = v(inp, inn) + vos (1 + vos_tc dT) - s m trim_lsb (1 + trim_tc dT), with
                   dT the temperature above 27 C, m the magnitude and s = +1 for sign = 1, -1
                   for sign = 0
input pair         g1 (1 + s/z1) / ((1 + s/p1)(1 + s/p1b)), into the ladder at code 0
thermal shelf      (1 + s R / w) / (1 + s / w), R = 10^(thermal_db / 20), w = 2 pi thermal_hz
tap and bus        10^(-att / 20) / (1 + s / pbus)
gain pair          g2 (1 + s/z2) / ((1 + s/pz2)(1 + s/p2))
output pair drive  (1 + s/z3) / ((1 + s/pz3)(1 + s/p3))
output pair        side currents i3 (1 -+ y), y = tanh((1 + deg3) x - deg3 y)
output             50 ohm (rout) back-terminations to vdd, cout to vss on each output
================== ============================================================================

The gain pair and output pair gains come from gain0_db, the DC differential gain at code 0
into 100 ohms: the output pair takes gain0_db - g1_db - g2_db. The output pair's drive x is
scaled so that its small-signal gain is that share into rout in parallel with 50 ohms. Its
current is limited to the tail current 2 i3, and deg3 (its degeneration over the device slope)
sets how sharp the knee is. The implicit tanh is solved by eight Newton steps inside the model,
which converge for deg3 up to 10.

A code selects att1_db to att15_db by its one-hot tap. With no tap or more than one tap on, the
model takes att15_db, the least gain, as the macro does when the level shifters have no logic
supply. The output common mode is vdd - rout i3. The supply draws idd and the reference pin is
0.9 V behind 1 kohm; neither is fitted.

Fit
---

The model bench (benches/model.py, ``signoff sim signoff/boostif.toml model --corner tt``)
fits every parameter at the corner it runs at, from three block simulations through the
corner's header and netlist:

* The input pair with its common-mode loop, bias and offset DAC, driven from 100 ohms
  differential and loaded by the ladder at code 0, whose bus is loaded by the gain pair. This
  gives the input pair and bus responses, and from three DC temperature sweeps (27 C to -40 C
  and to 125 C) the offset, the trim step at magnitude 8 and their temperature slopes.
* The ladder driven behind a copy of the input pair's load, the gain pair and the output pair
  into the bench load. This gives the gain pair and output pair responses, and the loss of every
  code at 1 MHz.
* The output pair alone, driven behind a copy of the gain pair's load at its rest level, into the
  bench load. This gives i3 (half its supply current), rout (its output resistance across the
  load at 1 MHz), and its output 1 dB compression at 1 GHz (stepped tones, the p1db bench's
  method), from which deg3 is fitted.

Each complex response is fitted by Levenberg-Marquardt on the complex logarithm of model over
data, from 1 kHz to 5 GHz. The thermal shelf of each stage is found first below 300 MHz and the
three shelves are then merged into one pole-zero pair. The DC gains are the responses at 1 kHz.
Without mismatch the offset is under 1 uV and gives no slope of its own, so vos_tc takes the
trim step's slope.

The bench then simulates the model and the transistor macro in the macro's own testbed
(benches/testbed.sp, the ac bench's source, load and gain definition) and prints:

================================ ==================================================================
figure                           meaning
================================ ==================================================================
gain_error_db                    magnitude of model minus transistors on the least gain at code 0
                                 from 1 kHz to 100 MHz, the gain_max row's figure (row model_gain)
bw3_error_ghz                    model minus transistors on the band 3 dB under the largest gain
step_error_difference_db         largest difference of one code step, codes 1 to 15, 10 MHz to
                                 1 GHz (the steps bench's sweep on both sides)
p1db_error_db                    model minus the output pair block on output 1 dB compression at
                                 1 GHz, the model's tones scaled to reach its output pair as in
                                 the block run
================================ ==================================================================

The compression is compared with the output pair block and not with the macro, because the
macro's stepped transient takes about 2.5 minutes a corner. A corner takes 62 to 85 s on one
core.

Results
-------

The runs below are ``signoff sim signoff/boostif.toml model --corner CORNER`` on
20 December 2026 (tt through ``make model-defaults``), with the drawn core extracted and the
other blocks as schematics, at input common mode 1.8 V, on the design with 100 ohm output-pair
collector resistors.

============================================ ========= ========= =========
figure                                       tt        slow_cold fast_hot
============================================ ========= ========= =========
least gain, transistors (dB)                 23.213    20.743    24.395
least gain, model (dB)                       23.211    20.741    24.393
gain_error_db                                0.0021    0.0018    0.0020
bandwidth, transistors (GHz)                 1.778     1.618     1.864
bw3_error_ghz                                0.002     0.008     -0.009
step_error_difference_db                     0.038     0.041     0.029
output pair block compression (dBm)          -8.07     -8.66     -7.74
p1db_error_db                                0.044     0.078     0.178
thermal shelf rise (dB)                      1.39      1.41      1.19
trim step at 27 C (mV)                       0.805     0.923     0.680
trim step slope (ppm/K)                      1449      1244      1770
deg3                                         1.89      2.71      1.18
============================================ ========= ========= =========

The thermal shelf's pole comes out at 15.2 MHz at every corner, not near the 33 MHz first
estimated. The tt run is the one that wrote the model's defaults (``make model-defaults``).
The model's attenuations are flat in frequency, so the step difference is largest at code 1 and
1 GHz, where the first tap's step on transistors moves by a few hundredths of a dB.

Records
-------

These run on the model outside CI. With no PARAMS they use the tt defaults; ``PARAMS=path``
takes a parameter file written by the model bench.

``make iip3`` (model/records.py iip3) drives two tones at 995 and 1005 MHz at every code and
reads the fundamental and the third-order products at 985 and 1015 MHz over a 200 ns window
after 20 ns. The tone power is the differential amplitude at the pins of each tone into
100 ohms. The IIP3 is taken from the lowest of four tone levels 2 dB apart, and the run fails
if the products do not rise 3 +- 0.2 dB per dB. Run on 20 December 2026 with the tt defaults
of the design with 100 ohm output-pair collector resistors (about 2 minutes):

===== ============== ============== ============ ==========
code  tone (dBm)     gain (dB)      IIP3 (dBm)   spread (dB)
===== ============== ============== ============ ==========
0     -53.03         24.55          -21.17       0.13
1     -52.03         23.54          -20.16       0.13
5     -48.03         19.52          -16.14       0.13
10    -43.03         14.51          -11.13       0.13
15    -38.03         9.51           -6.13        0.13
===== ============== ============== ============ ==========

The products rise 3.03 dB per dB at every code, and the IIP3 rises by the attenuation of each
code because the model compresses only in its output pair. The spread is the range of the four
readings' intercepts.

``make model-codes`` (model/records.py codes) sweeps the gain of every code from 1 kHz to
5 GHz. Run on 20 December 2026 with the tt defaults, every code has the same band (1.781 GHz)
and a least gain from 23.21 dB at code 0 to 8.17 dB at code 15. The transistor ladder's deeper
taps are slower than its first, which the model does not follow.

An earlier output pair curve, a tanh sharpened by a knee exponent, matched the compression
but had no cubic term: its third-order products rose 4.2 dB per dB and the IIP3 record failed
its slope check. The degenerated tanh replaced it.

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

Every model parameter is a subcircuit parameter. The defaults are the fit at tt (2.5 V, 27 C,
input common mode 1.8 V) with the drawn core extracted, written by model/defaults.py
(``make model-defaults``). They carry terms in temperature, supply and input common mode. The model
takes the temperature from the simulator, so you can sweep it and the model follows the
transistors. Give the supply and the input common mode that the model runs at as vdd_op and
vcm_op on the instance line (for example ``vdd_op=2.75 vcm_op=1.7``); 0, the default, takes
the fitted 2.5 V and 1.8 V. See "Crossings of the box" below for how well this holds. To use the fit of another process corner, pass the values of
that corner's parameter file (model.params in the model bench's run folder) on the instance
line.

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
self-heating droop (1 + s / (D w)) / (1 + s / w), D = 10^(droop_db / 20), w = 2 pi droop_hz
tap and bus        10^(-att / 20) / (1 + s / pbus)
gain pair          g2 (1 + s/z2) / ((1 + s/pz2)(1 + s/p2))
output pair drive  (1 + s/z3) / ((1 + s/pz3)(1 + s/p3))
output pair        side currents i3 (1 -+ y), y = tanh((1 + deg3) x - deg3 y)
output             50 ohm (rout) back-terminations to vdd, cout to vss on each output
================== ============================================================================

The gain pair and output pair gains come from gain0_db, the DC differential gain at code 0
into 100 ohms: the output pair takes gain0_db - g1_db - g2_db. The droop holds the DC gain
droop_db above the plateau that the response reaches above droop_hz, as the HBTs' self-heating
does on transistors. A negative droop_db is a rise. The output pair's drive x is
scaled so that its small-signal gain is that share into rout in parallel with 50 ohms. Its
current is limited to the tail current 2 i3, and deg3 (its degeneration over the device slope)
sets how sharp the knee is. The implicit tanh is solved by eight Newton steps inside the model,
which converge for deg3 up to 10.

The fit holds at tnom, vdd_nom and vcm_nom. Away from them the model moves gain0_db and
droop_db by their terms in dB (per kelvin, per square kelvin, per volt of vdd_op, per volt of
vcm_op), i3 and the band corners by their relative terms (one factor for the poles and zeros of
each stage), and the droop pole so that the droop's zero stays where it was fitted. The
supply and common-mode deviations are held within 0.5 V and 0.3 V. The model does not sense its
own supply and input pins for these terms, because a version that did stalled the logic
cosimulation's transient at the first input step (about 640 ns), while the same model with the
deviations held at zero ran it in 3 s.

============== ============================================================================
term           applies to
============== ============================================================================
gain_tc1, _tc2 gain0_db, dB per K and per K squared above tnom
gain_vdd       gain0_db, dB per V of vdd_op above vdd_nom
gain_vcm       gain0_db, dB per V of vcm_op above vcm_nom
droop_*        droop_db, the same four terms
i3_tc1, _tc2   i3 as exp(tc1 dT + tc2 dT^2 + i3_vdd dV)
pole1_*        z1, p1 and p1b as exp(tc1 dT + tc2 dT^2 + vdd dV + vcm dVcm)
poleb_*        pbus, the same way
pole2_*        z2, pz2 and p2, the same way
pole3_*        z3, pz3 and p3, the same way
============== ============================================================================

A code selects att1_db to att15_db by its one-hot tap. With no tap or more than one tap on, the
model takes att15_db, the least gain, as the macro does when the level shifters have no logic
supply. The output common mode is vdd - rout i3. The supply draws idd and the reference pin is
0.9 V behind 1 kohm; neither is fitted.

Fit
---

ngspice's AC analysis reverses the npn13G2's electrothermal loop, so the fit takes every gain
below the thermal corner from dc sweeps and transients, and uses AC only for the band above it
(the document "Electrothermal response" shows the trap and the frequency from which AC agrees
with transients).
The model bench (benches/model.py, ``signoff sim signoff/boostif.toml model --corner tt``) fits
every parameter at the corner it runs at, from four block simulations through the corner's
header and netlist:

* The input pair with its common-mode loop, bias and offset DAC, driven from 100 ohms
  differential and loaded by the ladder at code 0, whose bus is loaded by the gain pair. A dc
  sweep of the differential input gives the DC gains of the input pair, the ladder and the gain
  pair. One transient with tones of 0.5 mV a side at 20, 100 and 300 MHz, read after 100 ns of
  settling, gives the same stages' gains in the thermal region. AC gives their band shapes, and
  three DC temperature sweeps (27 C to -40 C and to 125 C) the offset, the trim step at
  magnitude 8 and their temperature slopes.
* The ladder driven behind a copy of the input pair's load, the gain pair and the output pair
  into the bench load. The same dc sweep, tones and AC give the output pair's DC gain, tones and
  band, and the gain pair's band. This also gives the loss of every code at 1 MHz (the ladder
  holds no HBT, so its AC is right).
* The output pair alone, driven behind a copy of the gain pair's load at its rest level, into the
  bench load. This gives i3 (half its supply current), rout (its output resistance across the
  load at 1 MHz), and its output 1 dB compression at 1 GHz (stepped tones, the p1db bench's
  method), from which deg3 is fitted.
* The chain of all three pairs (input pair, loop and DAC, ladder at code 0, gain pair, output
  pair into the bench load) at the fitted condition and at steps inside the box: -40, 27 and
  125 C where they differ from the corner's temperature, the supply 0.25 V up and down where that
  stays within 2.25 to 2.75 V, and the input common mode 0.1 V up and down. Each step runs a dc
  sweep, AC from 200 MHz to 3.2 GHz and an operating point.

Each AC response is fitted by Levenberg-Marquardt on the complex logarithm of model over data,
from 1 kHz to 5 GHz, with a shelf as its first zero and pole that soaks up the reversed thermal
term, and that shelf is then dropped: the band shape is the fit's other zeros and poles, 1 at
DC. The droop of each pair is then fitted with its sign to the pair's DC gain and its three tone
gains divided by its band shape, as one pole (a grid over -12 to +12 dB and 0.1 MHz to 3 GHz,
refined three times). The droops of the three pairs are merged into one pole-zero pair. The
DC gains g1_db, g2_db and gain0_db are those of the chain at the fitted condition, where every
stage is loaded by the next as in the macro.

The terms are least-squares slopes of the chain's figures against the steps: the DC gain in dB
for gain_*, the DC gain over the 200 MHz AC gain of the three pairs (AC is right there) for
droop_*, the log of the output pair's supply current for i3_*, and for each stage's pole*_* the log of
the factor on that stage's fitted corners that best moves its AC from 200 MHz to 3.2 GHz as the
step moved it. The output pair's corners lie at 10 to 14 GHz and its AC barely moves below
3.2 GHz, so at tt and slow_cold no factor fits it and pole3_* stay 0. A square term in temperature is fitted only when three temperatures were run.
Without mismatch the offset is under 1 uV and gives no slope of its own, so vos_tc takes the
trim step's slope.

The bench then simulates the model and the transistor macro in the macro's own testbed
(benches/testbed.sp, the ac bench's source, load and gain definition). On the transistors every
code gets a dc sweep of the differential input and AC from 500 MHz to 5 GHz, and code 0 one
transient with the three tones. The model, which has no self-heating of its own, is read by AC at
the same points (1 kHz for DC). The bench prints:

================================ ==================================================================
figure                           meaning
================================ ==================================================================
gain_error_db                    magnitude of model minus transistors on the least gain at code 0
                                 from DC to 100 MHz (DC, 20 MHz and 100 MHz), the gain_max row's
                                 figure (row model_gain)
dc_gain_error_db                 model minus transistors on the DC gain at code 0
worst_error_db                   largest magnitude of model minus transistors over every code at
                                 DC and from 500 MHz to 2 GHz, and over the tones at code 0
bw3_error_ghz                    model minus transistors on the band 3 dB under the largest gain
                                 of the whole response, DC included
step_error_difference_db         largest difference of one code step, codes 1 to 15, at DC and
                                 from 500 MHz to 1 GHz
p1db_error_db                    model minus the output pair block on output 1 dB compression at
                                 1 GHz, the model's tones scaled to reach its output pair as in
                                 the block run
================================ ==================================================================

The compression is compared with the output pair block and not with the macro, because the
macro's stepped transient takes about 2.5 minutes a corner. With ``BOOSTIF_MODEL_SHIPPED=1`` in
the environment the bench fits nothing and compares the shipped subcircuit as it is (the output
pair block still runs, for p1db_error_db).

Results
-------

The runs below are the model bench of the release-4 CI sign-off run (``signoff run
signoff/boostif.toml`` from ``make test`` in a clean clone, 20 December 2026), with the drawn core
extracted and the other blocks as schematics, at input common mode 1.8 V. The tt fit is the one
that ``make model-defaults`` wrote into the model's defaults on the same cells.

============================================ ========= ========= =========
figure                                       tt        slow_cold fast_hot
============================================ ========= ========= =========
DC gain, transistors (dB)                    24.577    21.952    25.663
DC gain, model (dB)                          24.603    21.967    25.702
dc_gain_error_db                             0.026     0.015     0.039
least gain DC to 100 MHz, transistors (dB)   23.589    21.130    24.585
least gain DC to 100 MHz, model (dB)         23.597    21.155    24.592
gain_error_db                                0.0077    0.0254    0.0069
droop DC to 100 MHz, transistors (dB)        0.988     0.822     1.078
droop DC to 100 MHz, model (dB)              1.006     0.812     1.110
worst_error_db                               0.281     0.287     0.250
bandwidth, transistors (GHz)                 1.996     1.926     1.886
bw3_error_ghz                                -0.025    0.001     -0.059
step_error_difference_db                     0.042     0.045     0.035
p1db_error_db                                0.085     -0.029    0.180
droop of the chain (dB), fitted              1.039     0.849     1.132
droop pole (MHz), fitted                     13.08     12.31     12.54
trim step at 27 C (mV)                       0.838     0.966     0.708
============================================ ========= ========= =========

The worst error lies at code 15 near 1 to 1.3 GHz at every corner, where the transistor ladder's
deepest taps are slower than its first and the model's band is the same at every code. The
input pair carries the largest droop (0.32 to 0.67 dB), the gain pair 0.28 to 0.46 dB and the
output pair 0.15 to 0.25 dB, each with its pole between 10.7 and 18.4 MHz. At fast_hot the
output pair's tones stay within 0.02 dB of its DC gain, which the fit takes as no droop. The
bandwidth here is at vcm 1.8 V, and the macro's ac bench gives the sign-off figures at 1.7 and
1.9 V.

Crossings of the box
--------------------

``make model-crossings`` runs the bench with ``BOOSTIF_MODEL_SHIPPED=1`` at both crossings of
the box, so the shipped tt defaults are compared as they are, moved only by their terms (with
vdd_op and vcm_op set to the crossing), against the transistors at the crossing. The two
commands of the target were run on 20 December 2026 on the release-4 design (about 2.5 minutes
each), on the defaults that ``make model-defaults`` wrote that day:

============================================ ====================== ======================
figure                                       cold: 2.75 V, -40 C,   hot: 2.25 V, 125 C,
                                             vcm 1.7 V              vcm 1.9 V
============================================ ====================== ======================
DC gain, transistors and model (dB)          24.598 and 24.717      23.237 and 23.420
dc_gain_error_db                             0.118                  0.182
20 MHz, transistors and model (dB)           23.509 and 23.615      22.971 and 23.150
100 MHz, transistors and model (dB)          23.046 and 23.162      22.851 and 23.024
gain_error_db (least gain DC to 100 MHz)     0.116                  0.173
droop DC to 100 MHz, transistors and model   1.552 and 1.555 dB     0.386 and 0.396 dB
300 MHz, transistors and model (dB)          23.117 and 23.264      22.829 and 23.050
worst_error_db                               0.389                  0.779
bandwidth, transistors and model (GHz)       2.171 and 2.088        1.751 and 1.805
p1db_error_db                                0.752                  -0.491
============================================ ====================== ======================

The shipped model keeps the transistors' gain within 0.19 dB from DC to 100 MHz at both
crossings, and its droop within 0.01 dB. The band is not held as well. At both crossings the
worst error lies at code 15 (0.39 dB cold near 1.6 GHz, 0.78 dB hot near 2 GHz), because the
transistor ladder's deepest tap rolls off faster than tap 0, which one bus pole for every code
does not follow. The compression does not track either (deg3 and rout have no terms), so a deck
that needs the band or the compression at a crossing should pass that crossing's fitted
parameter file on the instance line.

On the release-3 design the same target read 0.133 and 0.262 dB of DC gain error and 0.221 and
1.086 dB worst.

An earlier version moved every band corner by one factor. With the same fit otherwise it read a
worst error of 0.307 dB at the cold crossing and 1.015 dB at the hot one, 0.45 dB high at 300
MHz there, and a band 0.061 GHz low at the cold crossing. A factor for each stage took the cold
crossing to 0.221 dB and 0.038 GHz and the 300 MHz error at the hot crossing to 0.42 dB, but its
code-15 error near 2 GHz grew from 1.015 to 1.086 dB.

Records
-------

These run on the model outside CI. With no PARAMS they use the tt defaults; ``PARAMS=path``
takes a parameter file written by the model bench.

``make iip3`` (model/records.py iip3) drives two tones at 995 and 1005 MHz at every code and
reads the fundamental and the third-order products at 985 and 1015 MHz over a 200 ns window
after 20 ns. The tone power is the differential amplitude at the pins of each tone into
100 ohms. The IIP3 is taken from the lowest of four tone levels 2 dB apart, and the run fails
if the products do not rise 3 +- 0.2 dB per dB. Run on 20 December 2026 with the present tt
defaults (``make iip3``, release-4 design):

===== ============== ============== ============ ==========
code  tone (dBm)     gain (dB)      IIP3 (dBm)   spread (dB)
===== ============== ============== ============ ==========
0     -53.03         23.68          -20.19       0.10
1     -52.03         22.66          -19.18       0.10
5     -48.03         18.60          -15.11       0.10
10    -43.03         13.53          -10.05       0.10
15    -38.03         8.46           -4.97        0.10
===== ============== ============== ============ ==========

The gain here is at 1 GHz, above the droop, so it is about 0.9 dB under the DC gain.
The products rise 3.03 dB per dB at every code, and the IIP3 rises by the attenuation of each
code because the model compresses only in its output pair. The spread is the range of the four
readings' intercepts.

``make model-codes`` (model/records.py codes) sweeps the gain of every code from 1 kHz to
5 GHz on the model, whose AC is its true response because it has no self-heating of its own.
Run on 20 December 2026 with the present tt defaults of the release-4 design (under 1 s), every
code has the same band (1.972 GHz, 3 dB under its largest gain, which is its DC gain), a DC gain
from 24.60 dB at code 0 to 9.38 dB at code 15, and a least gain up to 100 MHz 1.00 dB under it
(23.60 dB at code 0). The transistor ladder's
deeper taps are slower than its first, which the model does not follow.

An earlier output pair curve, a tanh sharpened by a knee exponent, matched the compression
but had no cubic term: its third-order products rose 4.2 dB per dB and the IIP3 record failed
its slope check. The degenerated tanh replaced it.

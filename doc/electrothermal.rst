Electrothermal response
=======================

Every HBT in boostif is the kit's npn13G2 with its self-heating on. A device's power moves with
its own signal current, its temperature follows below the thermal corner, and the shift of its
Vbe acts back on the signal. Where the collector-emitter voltage exceeds the drop across the
incremental resistance in the collector and emitter paths, this loop is positive, so the gain at
DC is higher than the gain above the thermal corner. ngspice's AC analysis builds the same loop
with the opposite sign. Every AC gain of boostif below a few hundred MHz is therefore wrong, and
so is every figure that rests on the same small-signal matrix (.noise, the common-mode loop's AC
margin).

The benches therefore take every gain below the agreement frequency (below) from a dc sweep or a
transient, and read AC only from there up.

One device
----------

``make selfheat`` (benches/selfheat.py with the deck benches/selfheat_device.sp) runs one
npn13G2 with Nx = 1 at 2.04 mA, 20 ohm emitter degeneration, a 300 ohm load to 2.5 V and the
kit's typical models at 27 C. It finds the base voltage for 2.04 mA from a dc sweep in 0.1 mV
steps and takes the DC slope there. The transient gains are 1 mV sines read by a least-squares
fit over the last 2 us (1 MHz) or 20 ns (300 MHz). The two diagnosis rows switch the device's
self-heating off with selft = 0, once at the same base voltage and once at the same current.
They are diagnosis runs only, because self-heating is never switched off in a product netlist or
a sign-off bench.

Run on 20 December 2026 (``make selfheat``, under 2 s):

============================================== ======= ======= ========== ======= ======== ==========
case                                           Vb (V)  Ic (mA) DC slope   1 MHz   AC 1 MHz AC 300 MHz
                                                                          tran                and tran
============================================== ======= ======= ========== ======= ======== ==========
self-heating on                                0.94985 2.040   5.079      5.079   3.780    4.333 and 4.335
diagnosis, selft = 0, same base voltage        0.94985 1.589   4.145      4.145   4.145    4.145 and 4.145
diagnosis, selft = 0, same current             0.98138 2.040   4.430      4.430   4.430    4.430 and 4.430
============================================== ======= ======= ========== ======= ======== ==========

With self-heating on, AC reads 2.57 dB under the DC slope and the 1 MHz transient, which agree
with each other. At 300 MHz, above the thermal corner, AC and the transient agree within
0.005 dB. With self-heating off, DC, AC and transients agree at both bias points. The DC slope
here is the local slope at exactly 2.04 mA. Secants of the same sweep through the bias point
read 5.043 over +-1 mV and 5.077 over +-5 mV, so a DC figure of one device is good to about 1 %,
and the 5.035 in the table of the section "Electrothermal response and bandwidth (release 4)"
of boostif architecture lies within that spread.

Agreement frequency of the macro
--------------------------------

``make agreement`` (benches/agreement.py with the deck benches/agreement.sp) runs the macro in
its testbed at code 0 with five tones of 0.1 mV a side together (100, 200, 300, 500 and
700 MHz). Each tone's gain is read by a least-squares fit over the 20 ns after 100 ns of
settling, with a 10 ps time step, and compared with AC at the same frequency. The agreement
frequency is the lowest tone from which every higher tone agrees within 0.05 dB. The run goes
through ``signoff sim`` with a scratch copy of the configuration that adds the bench, so the
drawn core is extracted as in sign-off.

Run on 20 December 2026 on the release-4 cells (``python3 benches/agreement.py -j 3``, input
common mode 1.7 V, 82 s for the three corners). Each entry is AC minus the transient in dB, with
the transient gain in parentheses:

========== ================= ================= ================= ================= ================= ==========
corner     100 MHz           200 MHz           300 MHz           500 MHz           700 MHz           agrees from
========== ================= ================= ================= ================= ================= ==========
tt         -0.124 (23.641)   -0.070 (23.633)   -0.045 (23.670)   -0.024 (23.792)   -0.016 (23.860)   300 MHz
slow_cold  -0.130 (21.205)   -0.069 (21.245)   -0.043 (21.340)   -0.022 (21.549)   -0.015 (21.628)   300 MHz
fast_hot   -0.113 (24.619)   -0.064 (24.581)   -0.043 (24.566)   -0.024 (24.561)   -0.016 (24.527)   300 MHz
========== ================= ================= ================= ================= ================= ==========

AC stays under the transient at every tone, and the difference falls about as the square of the
frequency, as the tail of a single thermal pole does. From 500 MHz, where the ac bench and the
model bench start to read AC, the difference is at most 0.024 dB at every corner. On the
release-3 cells the same run gave at most 0.020 dB there.

Common-mode loop
----------------

The cmloop bench reads the stage-1 common-mode loop's phase margin by AC with the loop broken at
the make-up gates. Its unity-gain frequency (about 5 MHz) lies inside the thermal region, so the
input pair's reversed thermal term is in that figure. ``make cmloop-step`` (benches/cmloop_step.py
with the deck benches/cmloop_step.sp) closes the loop as in the macro and steps it twice at tt:
the input common mode by 10 mV, and then a 5 uA current into each stage-1 output. The stage-1
output common mode is read against its settled level. The ratio of the second extreme to the
first (of the other sign) gives the damping of a two-pole loop, and from it a phase margin.
This is an estimate, because the loop and the thermal term add poles that a two-pole loop does
not have.

Run on 20 December 2026 on the release-4 cells (``make cmloop-step``, tt, input common mode
1.7 V):

========================== ============= ============ ============= ============== ==============
step                       second over   2 % settling damping       margin from    margin by AC
                           first extreme                            the step       (cmloop bench)
========================== ============= ============ ============= ============== ==============
input common mode, 10 mV   0.39 %        76 ns        0.87          72.5 deg       69.9 deg
stage-1 output, 5 uA       0.47 %        73 ns        0.86          72.3 deg       69.9 deg
========================== ============= ============ ============= ============== ==============

Both steps ring once, at about 100 ns, by under 0.5 % of the first extreme, and read a margin
within 3 degrees of the AC figure, on the safe side. The reversed thermal term does not move the
loop's margin by more than the two-pole estimate can resolve, so the AC figure of the cmloop
bench stands. On the release-3 cells the same run gave 73.3 and 73.2 degrees against 71.7 by AC.

Noise
-----

The noise bench's .noise at 100 MHz is built on the same small-signal matrix as AC, so it
carries the reversed thermal term. At 100 MHz the AC gain at code 0 is 0.11 to 0.13 dB under the
transient gain (table above), so noise that enters behind the input pair is referred to the
input through a gain that is up to 0.13 dB low, which reads the density at most about 1.5 %
high. The noise of the input pair itself passes through the same reversed gain as the signal
and is referred back without that error.

boostif datasheet
=================

boostif is a DC-coupled differential IF variable-gain amplifier for IHP SG13G2, delivered as a
hard macro. You place it between the Gilbert-cell mixer and the ADC of a 60 GHz FMCW radar
receiver. It gives at least 18 dB of gain with at least 1.5 GHz of bandwidth, 0 to 15 dB of
attenuation in 1 dB steps, and a 6-bit offset trim that your production test sets once, so
that the input-referred offset at maximum gain stays under 1.5 mV over supply and temperature.

Every npn13G2 differential pair runs at a fixed fraction of the kit's own peak-fT current
density. A replica HBT, fed from the 100 uA reference current, sets the gate line of every tail,
so the density holds at every corner without trimming. The output pair's tails each run through
an rsil copy of a back-termination, so its current rises where the rsil falls and falls where
it rises: 1.31 mA a unit at tt, 1.49 mA with the passives at bcs at 2.75 V and -40 C, and
1.17 mA with the passives at wcs at 2.25 V and 125 C (density bench in the CI run and in
``make box``, every drawn cell extracted). Its swing at compression then follows less of the
rsil's spread.

Block diagram
-------------

::

               rppd split-tail                  16 taps, thin-oxide pMOS mux
    inp ──┬──► input pair ──► rppd loads ──► L-ladder ──► gain pair ──► output pair ──► outp
    inn ──┘   (2 units a side,  + make-up,   (1 dB a section, (2 units a   (3 units a side,  outn
          │    drawn core)      clamp)        Z0 430 ohm)     side, MIM     50 ohm back-
          │                      ▲   ▲                        peaking)      terminations)
          └── vcm sense ──► common-mode loop  │ current into one load
    iref ──► bias (replica HBT) ──► offset DAC (6-bit sign-magnitude, 31 cascoded units, drawn)
               │ tail gate line of every pair
    clk, rst_n, load_gain, load_trim, gain[3:0], trim[5:0] ──► boostif_ctrl (vddd) ──► 22 level shifters (vdd)

The input pair drives a 15-section rsil ladder. One thin-oxide pMOS switch a side connects the
selected tap to the bus of the gain pair. Its gate is driven between vdd and a rail hung 1.05
to 1.3 V under the stage-1 common mode, so the switch keeps its drive at the hot, low-supply end of
the box and its gate oxide stays inside the kit's 1.65 V rating, and the output pair drives the pads through 50 ohm
back-terminations. A common-mode loop holds the input pair's load drop at
0.225 V + (vdd - vcm) / 2, so that the spread of supply and input common mode is shared between
the input pair and the gain pair. Collector resistors between the input pair and its loads,
fed at their device end by the make-up sources, shrink the HBTs' self-heating droop without
taking DC headroom. The offset DAC injects its current into one of the input
pair's loads, ahead of the attenuator, so one trim code serves every gain code at the input.

Ports
-----

=============  =========  =============================  ==================================================
port           direction  level                          description
=============  =========  =============================  ==================================================
vdd            supply     2.5 V (2.25 to 2.75 V)         analog supply
vddd           supply     1.2 V (1.08 to 1.32 V)         logic supply
vss            ground     0 V                            ground and substrate
inp, inn       input      common mode 1.7 to 1.9 V       from the mixer, 100 ohm differential source
outp, outn     output     common mode about vdd - 0.2 V  50 ohm back-terminated, into 100 ohm differential
iref           input      pin near 1.05 V                100 uA reference current into the pin
clk            input      vddd CMOS                      register clock, up to 100 MHz
rst_n          input      vddd CMOS                      asynchronous reset, active low
load_gain      input      vddd CMOS                      loads gain[3:0] at the rising clk edge while high
load_trim      input      vddd CMOS                      loads trim[5:0] at the rising clk edge while high
gain[3:0]      input      vddd CMOS                      attenuation in dB below maximum gain
trim[5:0]      input      vddd CMOS                      trim[5] is the sign, trim[4:0] the magnitude
=============  =========  =============================  ==================================================

Control interface
-----------------

boostif_ctrl holds two registers. Both are set by rst_n and written at the rising edge of
clk while their load input is high. The gain register drives a 4-to-16 decoder, whose one-hot
output selects one tap pair. The trim register drives the DAC's sign and magnitude switches
directly.

=========  ==========  ========  ========================================================
register   width       reset     meaning
=========  ==========  ========  ========================================================
gain       4 bits      15        attenuation in dB; 0 is the maximum gain, 15 the least
trim       6 bits      0         bit 5 is the sign (1 cancels a positive input offset),
                                 bits 4 to 0 the magnitude in DAC units
=========  ==========  ========  ========================================================

A gain write leaves the trim alone, and a trim write leaves the gain alone. Both can be
written at the same edge. Reset sets gain code 15, so the macro wakes at its least gain, and
clears the trim, so your controller must reload the stored trim code after every reset.

The logic is constrained for a 100 MHz clock with its inputs launched by registers on the same
clock. Every input, rst_n included, must be stable from 4 ns after a rising edge of clk until
the next rising edge, and may change at the edge itself (a hold of 0 ns). The routed logic meets
these constraints at the slow corner (1.08 V, 125 C) and at the fast corner (1.32 V, -40 C)
with a 5 % derate on every cell and wire; see the electrical characteristics for its slack.

The level shifters hold no defined state without vddd. While vdd is up and vddd is not,
several taps can be on at once, and after a loss of vddd the last gain and trim codes stay
applied. Bring vddd up and reset the logic before the output is used. Once vddd is up and the
logic drives its reset levels, every shifter follows it and the macro sits at gain code 15 and
trim 0.

Operating conditions
--------------------

The macro is specified over the whole box below, in any combination. Signed-off runs cover
three corners, the two crossings of the box that the corners do not pair, and two points that
pair the slow and fast processes with the other end of the temperature range.

=====================  ===========================================================
condition              range
=====================  ===========================================================
analog supply vdd      2.25 to 2.75 V
logic supply vddd      1.08 to 1.32 V
temperature            -40 to 125 C
input common mode      1.7 to 1.9 V
source                 100 ohm differential
load                   100 ohm differential plus 200 fF a side
reference current      100 uA into iref
vdd ramp               from 0 V in 1 us or longer, also when vdd returns after a loss
=====================  ===========================================================

A faster vdd ramp takes the input pair's Vce over 1.5 V, because the tails' gate line charges
from the replica leg more slowly than the collectors rise with vdd.

==========  =======  =====  ======  =======================  ===========
corner      process  vdd    temp    HBT, resistors, MIM      vddd
==========  =======  =====  ======  =======================  ===========
tt          tt       2.5 V  27 C    typical                  1.2 V
slow_cold   ss       2.25   -40 C   worst case               1.08 V
fast_hot    ff       2.75   125 C   best case                1.32 V
cold cross  tt       2.75   -40 C   typical, vcm 1.7 V       1.2 V
hot cross   tt       2.25   125 C   typical, vcm 1.9 V       1.2 V
slow, hot   ss       2.25   125 C   worst case, vcm 1.7 V    1.08 V
fast, cold  ff       2.25   -40 C   best case                1.08 V
==========  =======  =====  ======  =======================  ===========

Electrical characteristics
--------------------------

Every figure below is from the release-5 CI sign-off run of commit fe1c1f8 (``signoff run signoff/boostif.toml``
from ``make test`` in a clean clone, 21 December 2026) unless its source says otherwise. Those
runs simulate the transistor macro with the five drawn cells extracted (capacitance only, with
the drawn leads' resistance estimated at their ports) and the bias, the common-mode loop, the
tap drive, the tails, the clamps and the level shifters as schematics. Min and max
are taken over the three corners at input common modes 1.7 and 1.9 V and, where the source says
so, over the two crossings and 30 mismatch samples at every corner. Typical is tt at
vcm 1.7 V, or the median of the 30 samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 8 16

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - source
   * - gain at code 0 (least from DC to 100 MHz)
     - into 100 ohm differential
     - 21.15
     - 23.72
     - 24.74
     - dB
     - corners, crossings (23.20, 22.92)
   * - gain at code 0, DC
     - dc sweep of the differential input
     - 21.87
     - 24.80
     - 25.94
     - dB
     - corners (ac bench)
   * - gain droop, DC to 100 MHz
     - self-heating, code 0
     - 0.44
     - 1.09
     - 1.50
     - dB
     - corners, crossings (ac bench)
   * - -3 dB bandwidth at code 0
     - below the response's largest gain, the DC gain
     - 2.470
     - 2.666
     - 3.010
     - GHz
     - corners, crossings; 2.093 at the slow, hot point
   * - attenuation range, code 15 against code 0
     - DC
     -
     - 15.14
     -
     - dB
     - ac bench over every code, tt
   * - step error, codes 1 to 15
     - 10 MHz to 1 GHz
     -
     - 0.043
     - 0.057
     - dB
     - corners; 0.045 at the slow, hot point
   * - input offset, untrimmed
     - code 0
     -
     - 4.5
     - 14.2
     - mV
     - corners, 30 samples
   * - input offset, trimmed
     - code found at tt, 2.5 V, 27 C, held at vcm 1.7 to 1.9 V
     -
     - 0.27
     - 0.82
     - mV
     - corners, crossings (0.82), 30 samples
   * - trimmed offset drift
     - 27 C to -40 C and to 125 C
     -
     - 1.4
     - 5.14
     - uV/C
     - corners, 30 samples; over the 5 uV/C stretch row in one slow_cold sample
   * - output offset, trimmed
     - any of codes 0 to 15
     -
     - 12.2
     - 47.5
     - mV
     - corners, 30 samples
   * - trim step, input-referred
     - one magnitude unit, 27 C
     - 0.71
     - 0.84
     - 0.97
     - mV
     - model bench fit at each corner, core extracted (doc/model.rst)
   * - output 1 dB compression
     - 1 GHz, code 0, into 100 ohm
     - -9.62
     - -8.47
     - -8.18
     - dBm
     - corners, hot crossing (-8.32), fast, cold point (-9.62)
   * - input IIP3, two tones at 995 and 1005 MHz
     - code 0
     -
     - -20.2
     -
     - dBm
     - model record (``make iip3``), tt
   * - input noise density
     - 100 MHz, code 0, source noise excluded
     -
     - 2.14
     - 2.20
     - nV/rtHz
     - corners, from .noise (reads up to 1.5 % high, see doc/electrothermal.rst)
   * - power
     - trim at full scale, code 0, at rest
     -
     - 49.28
     -
     - mW
     - tt
   * - largest HBT collector-emitter voltage
     - rest, -10 dBm swing, 0.3 V overload, vdd ramp from 0 V in 1 us with vddd at 0 V
     -
     - 1.318
     - 1.460
     - V
     - corners, crossings
   * - tap switch gate to source or drain
     - rest, -10 dBm swing, 0.3 V overload, vdd ramp from 0 V in 1 us with vddd at 0 V
     -
     - 1.479
     - 1.552
     - V
     - corners, crossings, slow, hot point; the kit rates 1.65 V
   * - fT at the operating density against peak fT
     - every pair
     - 0.913
     - 0.925
     - 0.938
     -
     - corners
   * - common-mode loop phase margin
     - loop broken at the make-up gates
     - 66.8
     - 70.2
     - 78.8
     - deg
     - corners, crossings; 72.5 deg from a closed-loop step at tt (``make cmloop-step``)
   * - start-up
     - end of a 100 ns ramp of vdd from 1.0 V (vddd with it) to a settled output common mode
     -
     - 0
     - 2.7
     - ns
     - corners
   * - gain through the logic after power-up
     - 100 MHz, code 0 loaded after reset
     - 21.19
     - 23.60
     - 24.58
     - dB
     - corners, transistor macro with the logic in d_cosim
   * - register clock
     - setup slack 3.395 ns at the slow corner, hold slack 0.197 ns at the fast corner
     -
     -
     - 100
     - MHz
     - routed logic, OpenSTA with 5 % derate
   * - model minus transistors, least gain at code 0
     - model fitted from the block benches
     -
     - 0.011
     - 0.035
     - dB
     - corners (model bench in this run)
   * - model minus transistors, DC gain
     - model fitted from the block benches
     -
     - 0.028
     - 0.042
     - dB
     - corners (model bench in this run)

The flatness of the gain at code 0 from DC to 1 GHz is 1.09 dB at tt, 1.17 dB at slow_cold,
1.22 dB at fast_hot (vcm 1.7 V), 1.50 dB at the cold crossing and 0.44 dB at the hot crossing (ac
bench in the same run). It misses its design target of 0.5 dB, mostly through the self-heating
droop from DC to about 100 MHz. A signal that steps or that holds a DC level therefore sees up
to 1.50 dB more gain than a tone above 100 MHz, which settles with a time constant of about
13 ns. At slow_cold the top of the band also rises up to 0.57 dB over the DC gain (vcm 1.9 V).

The gain-code table and the curves below are from the release-5 design on the circuits of commit
d33b768 (``make plots``, 21 December 2026, every drawn cell extracted).

Gain codes
----------

The table gives the gain of each code at tt with vcm 1.8 V, from one run of the ac bench over
every code (``signoff sim signoff/boostif.toml ac --corner tt --at code=0,...,15 --at vcm=1.8``
in ``make plots``, 21 December 2026, circuits of commit d33b768, every drawn cell extracted). The DC gain comes
from a dc sweep and the 20 and 100 MHz gains from a transient, because ngspice's AC analysis
reverses the HBTs' self-heating below a few hundred MHz. The 1.5 GHz gain and the band come from
AC, which agrees with a transient within 0.025 dB from 500 MHz. The gain falls from DC to about
100 MHz by the self-heating droop and then rises by the peaking to about 1.1 GHz.

=====  ==============  ==============  ===============  ===============  ===========
code   DC (dB)         20 MHz (dB)     100 MHz (dB)     1.5 GHz (dB)     bw3 (GHz)
=====  ==============  ==============  ===============  ===============  ===========
0      24.69           24.00           23.68            24.24            2.734
1      23.69           22.99           22.68            23.32            2.775
2      22.68           21.99           21.68            22.37            2.801
3      21.68           20.98           20.67            21.41            2.815
4      20.67           19.97           19.66            20.44            2.819
5      19.66           18.96           18.65            19.46            2.817
6      18.65           17.95           17.64            18.46            2.805
7      17.64           16.94           16.64            17.46            2.791
8      16.63           15.93           15.62            16.46            2.776
9      15.62           14.92           14.62            15.45            2.760
10     14.61           13.91           13.60            14.43            2.744
11     13.60           12.90           12.59            13.42            2.730
12     12.59           11.89           11.58            12.40            2.716
13     11.58           10.88           10.57            11.39            2.706
14     10.56           9.86            9.55             10.38            2.699
15     9.55            8.84            8.54             9.37             2.699
=====  ==============  ==============  ===============  ===============  ===========

.. image:: gain_codes_tt.png

.. image:: step_error_tt.png

The left plot is the quantity that the step error row judges. The right one shows that each
section of the 430 ohm ladder attenuates about 1.01 dB below 100 MHz, so code 15 lies about
0.17 dB under its nominal 15 dB there (0.14 dB from the DC gains in the table), and that towards
1 GHz every code attenuates up to about 0.12 dB less than its nominal, the deeper taps a little
less than the shallow ones; each step stays within 0.05 dB of 1 dB.

.. image:: compression_tt.png

All three plots are made by ``make plots`` from runs at tt with every drawn cell extracted
(the ac bench over every code, and ``signoff sim signoff/boostif.toml steps p1db --corner tt``).

Offset trim
-----------

Each part is trimmed once in production, at gain code 0, and you store its code in your chip's
non-volatile memory. The procedure is a binary search on the output DC:

1. Short the inputs through the source, so that both see 50 ohm to the same common mode
   (1.8 V), and load gain code 0.
2. Read the differential output DC at sign 0, magnitude 0. A positive reading gives sign 1.
3. Set the magnitude bits from the MSB (16) down. Keep each bit while the output keeps the sign
   of the first reading.
4. Compare the final magnitude with the next one up and keep the one whose output is nearer
   zero. The difference between the two readings is the measured step.
5. Load the code again and read the output once more. The reading must match the search's own
   reading of that code within the reading noise, or else your tester's readings do not follow
   the code (for example, they are taken before load_trim acts) and the part fails.
6. Write the code.

The residual must be at most half the measured step plus the reading noise. If the output at
magnitude 31 still has the sign of the first reading, the part is accepted when that output is
within half of the step from 30 to 31, and is beyond full scale otherwise. Every reading must lie
within +-1 V, so readings in millivolts where volts are expected stop the procedure.

One DAC unit moves the input by about 0.8 mV at tt (0.68 mV at fast_hot, 0.92 mV at slow_cold),
so full scale is about +-25 mV at the input, and the search leaves at most half a unit at 27 C.
The code then holds over supply, temperature and common mode, as the trimmed offset rows show.

The project's own procedure is ``python3 -m trim``. Give it your tester's readings as a text
file of lines ``sign magnitude volts``, one for each code measured (the search asks for at most
eight codes, and a code it asks for that is not in the file stops it), or let it trim a
simulated part::

    python3 -m trim --readings readings.txt --code code.txt
    make trim-part OFFSET=8m               # boostif_analog in ngspice at tt, 8 mV in series with inp
    make trim-part OFFSET=-8m SEED=3       # with the kit's mismatch, draw 3

It prints each reading as it is taken, then the code and the residual::

    sign 1 magnitude 10: output -1.112 mV
    sign 1 magnitude  9: output +15.033 mV
    re-read at sign 1 magnitude 10
    sign 1 magnitude 10: output -1.112 mV
    trim code 42: sign 1, magnitude 10, written to build/trim/part/code.txt
    residual -1.112 mV at the output, -0.07 LSB (one LSB moves the output 16.145 mV, measured beside the code)
    input-referred residual -0.055 mV

The code file holds trim_sign, trim_magnitude and trim_code (sign x 32 + magnitude). A missing,
garbled or out-of-range reading, a residual over the rule, a re-read that disagrees, or a part
beyond full scale stops the procedure with a message and exit status 1, and no code is written.
The reading noise is 1 mV at the output unless you give ``--noise``. The simulated part is the schematic macro (the drawn core is
not extracted there), and its input-referred residual, which needs a servo that a tester does
not have, is printed only with ``--input-referred``.

.. image:: offset_trim_tt.png

The histogram is from 30 mismatch samples of the trim bench at tt
(``signoff sim signoff/boostif.toml trim --corner tt --samples 30``, every drawn cell extracted,
made by ``make plots``, 21 December 2026, circuits of commit d33b768). The trim bench uses the same search and the same acceptance rule as the
procedure, with input-referred readings from a servo, and holds each code at 1.7, 1.8 and 1.9 V
input common mode.

Behavioural model
-----------------

model/boostif.va is a Verilog-A model of boostif_analog for OpenVAF, with the same ports. It has
the three stage gains with their temperature, supply and common-mode terms, the attenuation of
each code, the poles and peaking zeros, the self-heating droop taken with its sign from DC and
transient runs of the blocks, tanh compression in the output pair and the offset against trim
code with its temperature slopes. Its defaults are the fit at tt. You give the operating supply
and input common mode as the instance parameters vdd_op and vcm_op. doc/model.rst describes its use, its fit
and its records, including the two-tone IIP3 at every code (``make iip3``).

Layout
------

The whole signal path is drawn with the kit's npn13G2 cell and PCells, DRC clean and LVS
matched, and is simulated extracted (capacitance only) in every bench of the macro: the input
pair core, the DAC unit array, the attenuator, the gain pair core and the output pair core.
The bias, the common-mode loop, the tails, the clamps, the tap drive and the level shifters are
schematics with estimated wire loads. The resistance of every drawn lead that ends at a port of
a drawn cell is in the parent schematic as the kit's wire resistor, with the layout script's
estimate.

.. image:: layout_inpair_core.png

boostif_inpair_core: four npn13G2 in an ABBA row between dummy ends, with the 10 ohm rppd
degeneration split and interleaved. Both sides' tracks sit at the same heights, and every lead
is sized from the kit's current-density limits at 125 C.

.. image:: layout_dac_units.png

boostif_dac_units: 31 unit current sources of about 27 uA (10 um by 1.5 um) and end dummies,
each bit centred on the array.

.. image:: layout_atten.png

boostif_atten: the p and n ladders mirrored about the bus, each shunt a ten-segment rsil
serpentine, and each tap's two switches side by side at one pitch along the bus.

.. image:: layout_gain2_core.png

boostif_gain2_core: four npn13G2 in an ABBA row between dummy ends, a 6.6 ohm rppd piece under
each emitter, the 38 ohm middle part with its 4.54 pF MIM, and the two 176 ohm loads side by
side.

.. image:: layout_outbuf_core.png

boostif_outbuf_core: six npn13G2 in an ABABAB row between dummy ends, a 6 ohm rsil piece under
each emitter, the 9.6 pF peaking MIM in two halves, the 121 ohm collector resistors with their
6 pF bypass MIMs and the 50 ohm back-terminations.

The control logic is placed and routed by the kit's stock OpenROAD flow (``make flow``) on a
103 um by 103 um die with 106 standard cells.

Limitations
-----------

* Gain changes are not glitch-free. The old tap turns off and the new one turns on at the same
  clock edge with no break-before-make control, so the output can glitch while the taps change.
  Change the gain while the ADC's samples are not used.
* The trim register is cleared by reset. Reload the stored code after every reset.
* The attenuator's tap switches are thin-oxide pMOS, where the requirement asks for hv MOS
  switches. hv pMOS switches within the same 1.65 V gate limit reached 1.474 GHz at the slow
  process, 2.25 V, 125 C and vcm 1.7 V, under the 1.5 GHz band (ac bench on a drawn and
  extracted hv attenuator, run outside CI; the design notes give the attempts). The thin-oxide switches' gates
  stay within the kit's 1.65 V of their source and drain in every signed-off case (rest, swing,
  overload and vdd-first ramp).
* The gain at DC is higher than the gain at 100 MHz, by 0.44 dB at 2.25 V and 125 C up to
  1.50 dB at 2.75 V and -40 C, because of the HBTs' self-heating. The droop's pole is near
  13 MHz. The gain rows are judged on the least gain from DC to 100 MHz, which is the 100 MHz
  gain, and the bandwidth on the highest frequency within 3 dB of the DC gain.
* ngspice's AC analysis reverses this self-heating term below a few hundred MHz. If you
  simulate the macro's transistors, take gains below 500 MHz from a dc sweep or a transient
  (doc/electrothermal.rst). The behavioural model has no self-heating of its own, so its AC
  is its true response.
* With the HBT at its worst and the resistors at their best, at 2.75 V, -40 C and vcm 1.7 V,
  the least gain (17.98 dB) misses its limit. The band and the output compression hold in
  every crossed case. The figures and their analysis are in doc/box.rst.
* The output 1 dB compression and the transient figures come from transistor runs with the
  five drawn cells extracted (capacitance only) and the other blocks as schematics. The pads and
  the run to them are not drawn; they are an estimated 30 fF a side.

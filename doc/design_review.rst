Design review
=============

The tables keep every finding of the plan's review, of a second review of the
plan, of the review of release 1 and of the review of the release-2 change to
the plan, with what was done about it and what covers it now. "Pending" means
the item stands in signoff/pending. Figures name the run that gave them and
say whether the core was extracted.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The kit's self-heating makes every stage's gain below its thermal
       corner (near 33 MHz) differ from the mid-band gain, so the -3 dB point
       against the 10 MHz gain moves.
     - serious
     - Simulated: the shelf has the opposite sign to the estimate. The 10 MHz
       gain is about 1.4 dB below the 100 MHz gain at every corner, which
       helps the bandwidth row and costs the 10 MHz gain row. Degeneration
       was reduced to hold 18 dB at 10 MHz; MIM peaking zeros are in the gain
       and output pairs.
     - ac bench from 1 MHz at every corner (prints gain_db, gain_100m_db,
       gain_1g5_db, shelf_db)
   * - 2
     - Untrimmed offset about twice the first plan, beyond a ±15 mV DAC.
     - serious
     - Two instances a side in the gain pair; DAC full scale 31 units of
       28 uA (about ±30 mV input-referred); the search compares the final
       code with the next one up.
     - trim bench (30 samples at every corner)
   * - 3
     - A PTAT DAC current over-corrects the offset at the corners.
     - serious
     - The DAC units are mirrored from the tail gate line, so the DAC current
       is a fixed multiple of I_u. No PTAT cell.
     - trim bench at every corner; offset_drift row
   * - 4
     - High injection and re lower the gain at slow_cold below the function
       row.
     - serious
     - Gains budgeted and simulated at slow_cold; light degeneration; I_u
       is on the low side of the fT peak (see the design notes).
     - ac and function benches at slow_cold
   * - 5
     - The tap multiplexer's bus pole limits the bandwidth.
     - serious
     - Ladder Z0 of 500 ohm, 16 um pMOS switches with a shared drain, full
       bus capacitance as wire loads, MIM peaking in the gain pair.
     - ac bench; benches/atten.sp gives the bus bandwidth of the attenuator
       alone (not a sign-off row)
   * - 6
     - Decks that start from an operating point cannot load codes through
       the d_cosim registers.
     - moderate
     - boostif_analog has the level-shifter inputs as ports; the operating
       point benches drive them from static sources through 1 kohm.
     - function_tt (codes through the logic), ac at code 0
   * - 7
     - The density figure had no bench.
     - moderate
     - The density command bench characterises one unit and evaluates every
       pair's fT at its own operating point.
     - density bench at every corner
   * - 8
     - A cold supply ramp stalls the self-heating HBTs.
     - moderate
     - The function bench ramps from a 1.0 V point, whose operating point
       converges by gmin stepping at every corner, with gear integration.
     - function bench at slow_cold
   * - 9
     - A shared load strobe forced every gain write to resend the trim.
     - moderate
     - Separate load_gain and load_trim strobes.
     - logic bench (a gain write keeps the trim)
   * - 10
     - A 0.3 V input overload drives the off input device near 1.5 V at
       fast_hot.
     - moderate
     - The headroom bench and the vce_max row include the overload, at both
       signs and with the trim at full scale.
     - headroom bench at every corner
   * - 11
     - The cross corners (2.75 V at -40 C, 2.25 V at 125 C) break the 1.5 V
       limit or saturate the input pair.
     - moderate
     - Fixed in release 2 by the stage-1 common-mode loop; see finding 15.
     - own rows at both crossings (vce_max, gain_max, bandwidth,
       p1db, cmloop_margin, offset_trimmed_cross); make box
   * - 12
     - Stale measures and failed operating points corrupt the trim search.
     - moderate
     - Every trim operating point is its own ngspice run that must converge
       and print a fresh step token; offsets are measured by nulling.
     - unit tests of measure.ngspice and trim.search
   * - 13
     - The production procedure would return magnitude 31 for a part beyond
       full scale.
     - moderate
     - The search flags a part whose output at magnitude 31 still has the
       untrimmed sign. The production procedure then stops with an error
       and writes no code; the trim bench prints a line and keeps its
       figures.
     - tests/test_trim.py (both signs, and a case just inside full scale)
       and tests/test_trim_part.py (40 mV on the transistor macro)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Inside the required supply and temperature range the input pair
       exceeds 1.5 V (2.75 V, -40 C, vcm 1.7 V) or saturates (2.25 V,
       125 C, vcm 1.9 V).
     - serious
     - Fixed in release 2. The stage-1 common-mode loop splits the spread of
       vdd - vcm between the input pair and the gain pair, whose rppd loads
       hold D2 near 0.45 V. See finding 15 for the figures.
     - own rows at both crossings; make box
   * - 2
     - With vdd up and vddd down no tap is selected, the gain pair's bases
       float and the HBTs reach open-base breakdown.
     - serious
     - Held for the plan's latch. Each level shifter has a weak keeper that
       gives out = 0 and outb = vdd without vddd; tap 15 takes an active-low
       select, so it is on in that state and every other tap is off.
     - headroom bench, vdd-first ramp with vddd and every code input at 0 V
       (part of vce_max); benches/lvlshift.sp
   * - 3
     - The binding rows marked extracted are never run with the extracted
       core in the chain.
     - serious
     - Fixed in release 2. boostif_inpair_core and boostif_dac_units are
       drawn, DRC clean and LVS matched, and carry their layout key in the
       sign-off configuration, so every bench of the macro simulates them
       extracted.
     - the two configurations of kind analog; every row of the macro
   * - 4
     - Keeping the nearer of the last two codes can miss the best code by
       almost one step.
     - serious
     - Held. The search now reads the final magnitude and the magnitude plus
       one and keeps the nearer.
     - unit test with an offset of 15.9 steps; trim bench

Review of release 1 and of the release-2 change
-----------------------------------------------

Figures here are from the release-2 CI run unless another run is named. The
input pair core and the DAC units were extracted in every run of the macro.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 14
     - The gain rose about 2 dB from DC to 100 MHz (self-heating), so the
       10 MHz reference overstated the DC gain and understated the band
       edge's reference.
     - serious
     - gain_max now reads the least gain from 1 kHz to 100 MHz and
       bandwidth the 3 dB point under the response's largest gain. The
       output pair's share of the rise is cut at its source by 100 ohm
       collector resistors that make each unit's power nearly stationary
       against its own current. Collector resistors on the input and gain
       pairs cut the rest (0.84 dB at tt) but put the gain pair in
       quasi-saturation at the hot crossing (1.36 to 1.40 GHz), so flatness
       stays above its 0.5 dB target (pending with three attempts).
     - ac bench at every corner and both crossings (gain_least_db, bw3_ghz,
       flatness_db)
   * - 15
     - The input pair held only on the diagonal of the box (1.59 to 1.63 V
       at 2.75 V, -40 C, vcm 1.7 V; 0.47 to 0.59 V and 0.97 GHz at 2.25 V,
       125 C, vcm 1.9 V).
     - serious
     - boostif_cmloop holds D1 at 0.225 V + (vdd - vcm) / 2 with thin-oxide
       pMOS make-up sources beside 380 ohm rppd loads. The cmloop bench
       measured D1 within 8 mV of that rule at tt and both crossings.
     - own rows at both crossings; cmloop bench; make box
   * - 16
     - Power was measured with the trim at 0; a part trimmed to full scale
       drew about 51.3 mW.
     - serious
     - The power bench steps the trim and gain codes in one transient and
       reports the worst state. The bias replica leg runs at a quarter of
       I_u, which saves 2.4 mW.
     - power bench at tt (power_worst_mw)
   * - 17
     - Trimmed offset at slow_cold reached 1.38 mV; drift up to 16 uV/C.
     - serious
     - See finding 24.
     - trim bench at every corner
   * - 18
     - vce_max at fast_hot was 1.505 V under the overload.
     - serious
     - Clamps at the outputs of both stages (finding 21).
     - headroom bench at every corner and both crossings
   * - 19
     - CI took 29.9 minutes before any release-2 part.
     - moderate
     - The trim bench reads away from 27 C by temperature sweeps from a
       converged point and reads the output offset at the two end codes,
       which bound it because it is linear in the tap's attenuation. It
       takes about 35 s a sample at every corner.
     - CI time in the README
   * - 20
     - The density bench imports the trim bench's operating-point code and
       parses netlists itself.
     - moderate
     - Release 3 moved the shared operating-point code to
       measure/operating.py, which the trim bench, the density bench and
       the production procedure's simulated part use. The density bench
       lists its 14 pair units by instance path, with the schematic and the
       extracted names of the drawn core, and fails if neither is there.
     - density and trim benches (same figures at tt before and after the
       move, and on two mismatch samples); tests/test_measure.py
   * - 21
     - Under the 0.3 V overload the gain pair's off device reaches 1.62 V at
       the cold crossing and its on device saturates at the hot one.
     - serious
     - Replica-biased lv pMOS clamps across the stage-1 outputs and across
       the gain pair's outputs. Their bias is a replica finger, because a
       plain diode clamped only at about 0.7 V when cold. The p1db bench
       shows no loss of compression.
     - headroom bench (vce_max and its crossing rows); p1db bench
   * - 22
     - The make-up devices' drain capacitance (about 0.65 pF a side for an hv
       pMOS) costs the band.
     - serious
     - Thin-oxide make-up sources (160 um, about 0.12 pF), whose gates the
       loop's current-limited master cannot pull more than about 0.7 V
       under vdd, at power-up too; rppd stage-1 loads in place of rsil,
       whose temperature slope widened the make-up range.
     - ac bench (bw3) at every corner and both crossings
   * - 23
     - With too low an R1 the make-up sources turn off at the cold crossing
       and the loop loses its gain.
     - serious
     - R1 sized at rppd bcs and -40 C for 0.33 mA of make-up current. The
       cmloop bench breaks the loop at the make-up gates (voltage and
       current injection) and prints its phase margin. The vdd-first ramp
       showed the gain pair at 1.58 V before the loop turned on, so the
       compensation is split between the supplies.
     - cmloop bench (phase margin at every corner and both crossings);
       function bench (startup); headroom bench's supply ramp
   * - 24
     - No blend of the DAC current holds the trimmed offset over
       temperature, because the gain pair's share and the degeneration
       term do not follow the input pair's offset.
     - moderate
     - The input pair's degeneration is 10 ohm, so less of the correction
       is a term that does not follow V_int, and the DAC units are one tail
       finger wide and cascoded, so their current follows I_u and not the
       supply. In the CI run the worst of 30 samples is 0.94 mV at slow_cold
       and 0.67 mV at the crossings; a schematic run with other draws gave
       1.19 mV at the crossings. The gain pair's share, which no DAC current
       can follow, is what is left.
     - trim bench at every corner (offset_trimmed, offset_drift) and at the
       crossings (offset_trimmed_cross)
   * - 25
     - With the process and the passives crossed, the gain spreads from
       12.9 to 30.8 dB and the band falls to 1.31 GHz.
     - serious
     - The gain pair's loads and degeneration are both rppd, and the
       stage-1 load is rppd. The gain pair's degeneration (42 ohm) is
       comparable with its own 2/gm (about 50 ohm), so its gain is only
       partly a resistor ratio, and the ss, hbt wcs, passives bcs case still
       misses 18 dB (pending with its figures).
     - make box, recorded in doc/box.rst

Findings of release 3
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 26
     - The p1db bench's third amplitude step (16 mV) was already about
       2 dB compressed at tt, and the small-signal gain is the mean of the
       first three steps, so op1db read about 1.7 dB high (-6.76 dBm
       against -8.47 dBm at tt).
     - serious
     - The sweep starts at 1 mV and steps about 1.5 dB apart from 5 mV.
       The locked row still holds (-9.20 dBm at slow_cold), but the slow
       process at the hot crossing now compresses at -10.68 dBm.
     - p1db bench at every corner and p1db_cross_hot; the model bench's
       comparison with the output pair block; box_slow_hot_crossing in
       signoff/pending
   * - 27
     - The cold crossing with hbt wcs and the passives at bcs loses 2.3 dB
       of its low-frequency gain to self-heating; without self-heating it
       would have 18.68 dB.
     - serious
     - Three attempts are recorded in signoff/pending. Each cuts the shelf
       or raises the gain by less than the miss, or costs the hot-crossing
       bandwidth, so the case stands unmet with 16.38 dB.
     - make box, recorded in doc/box.rst

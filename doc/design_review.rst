Design review
=============

The tables keep every finding of the plan's review, of a second review of the
plan, of the review of release 1 and of the review of the release-2 change to
the plan, of the review of releases 2 and 3 and of the release-4 change, and of the review of release 4 and the release-5 change, with what was done about it and what covers it now. "Pending" means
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
     - Not held by the latch. The keeper is about 20 times weaker than a
       load pMOS and cannot set it, so without vddd several taps can be on
       and the last codes stay applied. The datasheet asks for vddd and a
       logic reset before the output is used.
     - headroom bench, vdd-first ramp with vddd and every code input at 0 V
       (Vce and gate oxide, not the taps that are on)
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
   * - R3.1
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
   * - R3.2
     - The cold crossing with hbt wcs and the passives at bcs loses 2.3 dB
       of its low-frequency gain to self-heating; without self-heating it
       would have 18.68 dB.
     - serious
     - Three attempts are recorded in signoff/pending. Each cuts the shelf
       or raises the gain by less than the miss, or costs the hot-crossing
       bandwidth, so the case stands unmet with 16.38 dB.
     - make box, recorded in doc/box.rst

Review of releases 2 and 3, and of the release-4 change
-------------------------------------------------------

Numbers follow the review. Figures are from signoff sim runs of the release-4 design with the
drawn core extracted unless another run is named; the sign-off figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 26
     - ngspice's AC analysis reverses the npn13G2 electrothermal loop, so
       every AC gain below a few hundred MHz was wrong. Measured from the
       DC gain, the release-3 band ended at 1.432, 1.318 and 1.485 GHz at
       tt, slow_cold and fast_hot (vcm 1.7 V), although CI printed 1.744,
       1.578 and 1.837 GHz.
     - serious
     - The ac bench takes the DC gain from a dc sweep and 20, 100 and
       300 MHz from one transient, and AC only from 500 MHz. The input
       pair's loop is cut by collector resistors fed by the make-up
       sources, and a peaking branch across its degeneration lifts the top
       of the band. The band is now at least 1.75 GHz at every corner and
       crossing. A 'tool:' row records the reversal.
     - ac bench at every corner, both vcm and both crossings; make
       selfheat (one device); ngspice_ac_electrothermal in signoff/pending
   * - 27
     - The model took its DC gain from AC at 1 kHz and was 2.9 dB low for
       DC inputs and trim codes; model_gain compared AC with AC.
     - serious
     - The model takes its DC gains from dc sweeps of the blocks in place
       and its droop, with its sign, from block transients. The model bench
       prints the DC gain error and the worst error over every code from
       DC to 2 GHz beside model.gain_error_db.
     - model bench at every corner (model.dc_gain_error_db,
       model.worst_error_db, model_gain row)
   * - 28
     - The trim procedure never judged its own result: a tester whose
       reading lags one code wrote magnitude 16 for a +5.3 LSB part and
       exited 0, and readings in mV passed.
     - serious
     - The procedure range-checks every reading, re-reads the output at the
       code it writes and fails unless that reading matches its own reading
       of the code, and judges the residual against the measured step.
     - tests/test_trim.py: lagging tester, readings in mV
   * - 29
     - A part whose reading at magnitude 31 kept its sign was refused even
       when it trimmed well (25.1 mV at tt, 0.07 LSB left).
     - moderate
     - Such a part is accepted when its residual is within half of the
       measured 30-to-31 step. The trim bench calls the same rule and
       prints trim.trim_accepted.
     - tests/test_trim.py at 31.3 and 31.6 steps; tests/test_trim_part.py
       at 26.2 mV (0.15 of a step past magnitude 31 on the release-4 design); trim_accepted row
   * - 30
     - The code held at slow_cold and fast_hot was judged only at vcm 1.8 V.
     - moderate
     - The trim bench holds each sample's code at vcm 1.7, 1.8 and 1.9 V at
       every corner, and trim.vos_trimmed_mv is the worst of the three.
     - trim bench, offset_trimmed row
   * - 31
     - Each emitter lead of the drawn pair carried 1.275 mA through one
       Via2 cut and a 0.7 um Metal2 strap, and each Metal3 track 2.55 mA.
     - serious
     - Every lead, strap, via array and track is sized from the kit's
       current-density limits, halved for 125 C as the layout script
       explains, and the script prints each against its limit (worst
       0.911 mA/um against 1.0 on the Metal3 tracks, 0.159 mA a cut against
       0.2).
     - make gds prints the densities; boostif_inpair_core's own sign-off
       (DRC, LVS)
   * - 32
     - The A and B tracks sat at different heights, which gave about
       0.19 mV of systematic offset and 2.9 % less transconductance than the
       capacitance-only extraction showed.
     - moderate
     - Both sides' tracks now sit at the same heights and side a's two units
       are joined over side b by a narrow Metal4 bridge (about 1 fF more on
       side a). Extraction with resistance was tried and not adopted,
       because Magic leaves the wires to the npn13G2 terminals without
       resistance (core_rc_extraction in signoff/pending).
     - boostif_inpair_core's own row; trim bench
   * - 33
     - The hot-crossing band rested on a 15 fF guess for the bus wire.
     - serious
     - The bus wire is 19 fF a line, from the kit's PCell size of the
       16 um switch (7.78 by 3.24 um, 3.74 um pitch) and about 110 um of
       Metal2. The ladder went to 430 ohm to keep over 5 % of band margin.
     - ac bench at both crossings
   * - 34
     - Power (49.87 mW) and vce_max (1.494 V) held by almost nothing.
     - moderate
     - The replica runs at an eighth of I_u (0.445 mW saved), and the power
       bench reads its full-scale window after the common-mode loop has
       settled. Power is 49.22 mW and vce_max 1.459 V at worst.
     - power and headroom benches
   * - 35
     - The shipped model had no temperature or supply terms besides the
       offset.
     - moderate
     - The model carries temperature, supply and common-mode terms on its
       gains, droop, output current and stage corners; supply and common
       mode are instance parameters (vdd_op, vcm_op). At both crossings the
       shipped defaults hold the gain from DC to 100 MHz within 0.5 dB.
     - make model-crossings, recorded in doc/model.rst
   * - 36
     - A droop-cancelling feedback sized on the device's 4.9 ns would miss
       the macro's 11.5 MHz droop and could not track it over the box.
     - serious
     - No feedback was built. The droop is cut at its source by collector
       resistors in rhigh, whose value falls with temperature as the loop
       does, and its residual is measured at every corner and crossing.
     - ac bench (droop_db) at every corner and both crossings
   * - 37
     - Collector resistors alone can cut only about 0.3 dB of the droop
       because of the hot crossing's headroom.
     - serious
     - The make-up sources feed the device end of the collector resistors,
       so those carry only the load current; the band is restored by a
       peaking branch across the input pair's degeneration. The droop fell
       from about 1.5 to 1.07 dB at tt; the 0.5 dB flatness target is still
       missed (flatness in signoff/pending).
     - ac bench at slow_cold and both crossings; flatness in
       signoff/pending
   * - 38
     - Transient sines at several frequencies at every corner and for every
       fault would have put CI at 35 to 44 minutes.
     - serious
     - The ac bench runs one transient a case (three tones at once, 150 ns),
       and the agreement frequency is shown once a corner by make
       agreement (AC within 0.024 dB of a transient from 500 MHz).
     - CI time in the README; make agreement, recorded in
       doc/electrothermal.rst
   * - 39
     - A feedback injected ahead of the ladder would have a loop gain that
       changes with the code, and its power was not paid for.
     - moderate
     - No feedback was built, so no loop gain depends on the code.
     - steps bench; power bench
   * - 40
     - The droop figures left out the crossings, where the band is missed
       too.
     - moderate
     - The crossings are own rows of the ac bench and hold (2.17 GHz cold,
       1.75 GHz hot, vcm 1.7 and 1.9 V).
     - bandwidth_cross_cold and bandwidth_cross_hot rows

Review of release 4, and of the release-5 change
------------------------------------------------

Numbers follow the review. Figures are from signoff sim runs of the release-5 design, with all
five drawn cells extracted, unless another run is named; the sign-off figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 41
     - The band held only on the diagonal of process and temperature: slow
       process and passives at 2.25 V, 125 C, vcm 1.7 V gave 1.400 GHz, and
       hbt wcs with passives bcs at the hot crossing 1.435 GHz, because the
       hv pMOS tap switch had its least drive and its back bias there.
     - serious
     - The tap switches are thin-oxide pMOS (sg13_lv_pmos, 16 um, L 0.13 um)
       driven by boostif_tapdrive between vdd and a rail hung under the
       stage-1 common mode. The ladder is drawn and runs extracted. The band
       at the slow, hot, low-supply point is 2.106 GHz with 0.045 dB of step
       error (release-5 CI run, own rows), and the crossed hot case of make
       box reaches 2.163 GHz (doc/box.rst).
     - bandwidth_slow_hot and step_error_slow_hot rows; make box
   * - 42
     - One of 300 trim samples at slow_cold exceeded 1.5 mV, eleven exceeded
       1.0 mV, and the drift reached 8.5 uV/C; most of the process and
       temperature shift was random.
     - serious
     - A diagnosis with mismatch in one device group at a time
       (doc/offset_carriers.rst) puts about 90 % of the untracked part in
       the gain pair's HBT area mismatch, whose input-referred share moves
       1.27 times from tt to slow_cold against the correction's 1.08. Three
       cures were tried and none adopted (design notes). make population runs
       the trim bench over 300 samples at slow_cold and fast_hot with its own
       seed: worst 1.328 and 0.850 mV, none over 1.5 mV, 9 and 0 over
       1.0 mV, drift up to 8.08 and 5.43 uV/C (doc/population.rst). The
       0.3 mV of spare and the drift stretch row are missed at slow_cold.
       Pending.
     - trim bench over 30 samples in CI; make population
   * - 43
     - Six of eight leaf cells, among them the ladder and bus, the gain pair
       and the output pair, were schematics with estimated wire loads.
     - moderate
     - boostif_gain2_core, boostif_outbuf_core and boostif_atten are drawn,
       DRC clean, LVS matched and signed off on their own, and run extracted
       in every bench of the macro. The parents keep tails, clamps and the
       tap drive as schematics.
     - each drawn cell's own configuration; every bench of the macro
   * - 44
     - An n-well tied to each tap would couple every off switch's drain
       junction into the bus, worth 0.13 to 0.30 dB of step error at code 15.
     - serious
     - Not used. The thin-oxide switches keep their n-well at vdd. The drawn
       ladder's first cut showed the same mechanism through 6.3 fF of
       tap-to-bus wiring (0.214 dB); the drains now leave on Metal1 and the
       step error at the slow, hot point is 0.044 dB.
     - step_error_slow_hot row
   * - 45
     - Thin-oxide switches on a rail 1.2 V under the common mode: level
       shifters sourced from the rail could not turn on, the power-up keeper
       put up to 2.75 V across thin oxide, and the overload added 0.15 V.
     - serious
     - The level shifters stay referenced to vss and an hv inverter between
       vdd and the rail drives each tap's gates. A selected tap's inverter
       holds its gate at the rail, which a 50 kohm resistor to vss keeps at
       half the sensed level until the bias is up. The drop is (sense + 0.5 V) / 2, 1.05 to 1.3 V over
       the box. The largest gate-to-source or gate-to-drain voltage over the
       box, the ramp and the overload is a row against the kit's 1.65 V.
     - switch_oxide rows (headroom bench: rest, 1 GHz swing, overload,
       supply ramp)
   * - 46
     - A lead budget of 1 % of a 2 ohm degeneration half cannot be drawn,
       and a capacitance-only extraction reads about 0.5 dB more gain than
       the part has.
     - moderate
     - Leads are budgeted against the impedance they add to (3 % of a unit's
       emitter impedance, 1 % of a load, back-termination or arm), printed
       by make gds, and enter the parents as the kit's Rparasitic where they
       end at a port. The share inside each drawn cell was shown once by a
       schematic run with the estimates in place: 0.041 dB at 1.5 GHz in the
       gain pair, 0.066 dB at DC in the output pair.
     - make gds prints; the recorded diagnosis runs (benches/diagnosis/)
   * - 47
     - The ladder and peaking-capacitor faults patched schematics that no
       longer run once their cells are drawn.
     - moderate
     - Both faults now patch the layout script and rebuild the GDS (the
       ladder's section 8 arms and the gain pair's peaking MIM drawn a decade
       short). The peaking fault moves the model's fitted gain-pair zero from
       0.90 to 4.15 GHz.
     - the faults check of CI
   * - 48
     - The offset cures cost band at the slow, hot, low-supply point.
     - moderate
     - Each cure was budgeted there first: longer make-up sources cost
       20 MHz and larger stage-1 loads 76 MHz on the release-4 design. None
       was adopted; the thin-oxide switches leave that point far over its
       target.
     - bandwidth_slow_hot row
   * - 49
     - Fast process and passives at -40 C and 2.25 V: the output compressed
       at -10.60 dBm, its back-terminations at 33 ohm.
     - moderate
     - Each output tail runs through an rsil copy of a back-termination:
       -9.62 dBm, same power at tt.
     - p1db_fast_cold row
   * - 50
     - The keeper was said to hold tap 15 without vddd; it holds no state.
       A vdd ramp faster than 1 us can take the input pair over 1.5 V.
     - moderate
     - Datasheet states the sequence and ramp.
     - headroom bench
   * - 51
     - The tap switches are thin-oxide, where hv MOS is required.
     - moderate
     - hv pMOS within the 1.65 V gate rows reached 1.474 GHz at the slow,
       hot point and tripled hot flatness. Kept thin-oxide, listed as a
       departure.
     - make roles


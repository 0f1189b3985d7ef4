Design review
=============

The table keeps every finding of the plan's review and of a second review of
the plan, with what was done about it and what covers it now. "Pending" means
the item stands in signoff/pending. Figures name the run that gave them; all
are from the schematic.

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
     - The function bench ramps from a converged 1.2 V point with gear
       integration.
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
     - Not fixed; see the second review, case 1.
     - own rows vce_max_cross_cold and bandwidth_cross_hot (pending)
   * - 12
     - Stale measures and failed operating points corrupt the trim search.
     - moderate
     - Every trim operating point is its own ngspice run that must converge
       and print a fresh step token; offsets are measured by nulling.
     - unit tests of measure.ngspice and measure.trim
   * - 13
     - The production procedure would return magnitude 31 for a part beyond
       full scale.
     - moderate
     - The production trim procedure is not built yet.
     - pending (trim procedure)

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
     - Held. In the CI run, 2.75 V, -40 C and vcm 1.7 V give 1.74 V under the overload, and 2.25 V, 125 C and vcm 1.9 V give 1.26 GHz of bandwidth (26.1 dB of gain). Regulating only the
       stage-1 common mode moves the same spread onto the gain pair, so the
       cure needs a level shift between the stages as well. Not fixed in this
       release.
     - own rows vce_max_cross_cold, gain_cross_hot and bandwidth_cross_hot
       (pending)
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
     - Not built yet. From the drawn core on, the ac, steps and trim benches
       must run boostif_analog with the extracted boostif_inpair_core and
       boostif_dac_units in place.
     - pending (layout)
   * - 4
     - Keeping the nearer of the last two codes can miss the best code by
       almost one step.
     - serious
     - Held. The search now reads the final magnitude and the magnitude plus
       one and keeps the nearer.
     - unit test with an offset of 15.9 steps; trim bench

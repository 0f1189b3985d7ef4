# boostif

boostif is a DC-coupled differential IF variable-gain amplifier, a hard macro on IHP SG13G2. It sits between the Gilbert-cell mixer and the ADC of a 60 GHz FMCW radar receiver and gives at least 18 dB of gain at 1.5 GHz of bandwidth, 0 to 15 dB of attenuation in 1 dB steps, and a 6-bit offset trim that is set once in production. Every npn13G2 differential pair is biased at a fixed fraction of the kit's own peak-fT current density: a replica HBT, fed from the 100 uA reference current, sets the tail gate line of every pair. The output pair's tails each run through an rsil copy of a back-termination, so its current rises where the rsil falls and its swing at compression follows less of the rsil's spread (1.17 to 1.49 mA a unit over the crossed corners of the box, 1.31 mA at tt; density bench, make box and CI).

This is the fifth release. Every block is a transistor circuit, the supply, temperature and input common-mode box is held by a stage-1 common-mode loop, and the whole signal path is drawn: the input pair core, the offset DAC's unit array, the attenuator with its tap switches and bus, the gain pair core and the output pair core are DRC clean, LVS matched and simulated extracted in every bench of the macro. The tap switches are thin-oxide pMOS driven from a rail under the stage-1 common mode, which holds the band at the slow process's hot, low-supply end. A Verilog-A model fitted from the block benches, the logic's self-checking bench around that model, its OpenROAD flow, and the production trim procedure complete it.

The user guide is the [datasheet](doc/datasheet.rst): ports, control interface, operating conditions, electrical characteristics, curves, the trim procedure and the limitations.

## Block diagram

```
            rppd split-tail                   16 taps, thin-oxide pMOS mux
 inp ──┬──► input pair ──► rppd loads ──► L-ladder ──► gain pair ──► output pair ──► outp
 inn ──┘   (2 units a side, + rhigh collector (1 dB a section, (2 units a   (3 units a side,  outn
       │    drawn core,     resistors fed by  Z0 430 ohm)      side, rppd,  121 ohm collector
       │    peaking branch) lv pMOS make-up,                   MIM, clamp)  resistors, 50 ohm)
       │                    clamp)
       │                      ▲   ▲
       └── vcm sense ──► boostif_cmloop   │ current into one load
 iref ──► bias (replica) ──► offset DAC (6-bit sign-magnitude, 31 cascoded units, drawn array)
            │ tail gate line
 clk, rst_n, load_gain, load_trim, gain[3:0], trim[5:0] ──► boostif_ctrl (1.2 V) ──► 22 level shifters (2.5 V)
```

| cell | contents |
|---|---|
| boostif | boostif_analog and the control logic (d_cosim with Icarus) |
| boostif_analog | every analog block, the 22 level shifters, the tap drive, the bus run as wire resistors and the estimated wire loads of the switch lines |
| boostif_bias | IREF mirror, replica npn13G2 at an eighth of I_u on an eighth of a tail-reference unit; every tail of the input and gain pairs carries I_u = 1.275 mA |
| boostif_inpair | 380 ohm rppd loads, 52 ohm rhigh collector resistors (bypassed by 9.6 pF) fed at their device end by the thin-oxide pMOS make-up sources, a 3.3 ohm and 9.6 pF peaking branch across the core's degeneration, replica-biased clamp, split hv nMOS tails |
| boostif_inpair_core (drawn) | four npn13G2 in an ABBA row with dummy ends, 10 ohm rppd degeneration split and interleaved |
| boostif_cmloop | vcm sense (20 kohm rppd), reference divider, error amplifier, current-limited drive of the make-up gates |
| boostif_dac | cascodes, magnitude and sign switches |
| boostif_dac_units (drawn) | 31 unit current sources of about 27 uA (10 um by 1.5 um), each bit centred on the array, with end dummies |
| boostif_atten (drawn) | 15-section rsil L-ladder, Z0 430 ohm differential, p and n ladders mirrored about the bus, 32 thin-oxide pMOS tap switches (16 um, L 0.13 um) in n-wells at vdd |
| boostif_tapdrive | rail one drop under the sensed stage-1 common mode, 16 hv inverters that drive each tap's gates between vdd (off) and the rail (on) |
| boostif_gain2 | replica-biased clamp, split hv nMOS tails, the drawn core's port leads as wire resistors |
| boostif_gain2_core (drawn) | four npn13G2 in an ABBA row with dummy ends, 176 ohm rppd loads side by side, 45 ohm rppd degeneration with 38 ohm of it bypassed by a 4.54 pF MIM |
| boostif_outbuf | split hv nMOS tails, each through a 48 ohm rsil copy of a back-termination (I_u at tt), the drawn core's port leads as wire resistors, the run to the pads |
| boostif_outbuf_core (drawn) | six npn13G2 interleaved with dummy ends, 121 ohm rppd collector resistors bypassed by 6 pF, 4 ohm rsil degeneration with a 9.6 pF MIM, 50 ohm rsil back-terminations |
| boostif_lvlshift | 1.2 V to 2.5 V latch; without the 1.2 V supply it holds no defined state |
| boostif_ctrl (rtl/) | gain and trim registers, 4-to-16 decoder; placed and routed by the kit's stock OpenROAD flow (flow/) |
| boostif_model (model/) | Verilog-A model of boostif_analog for OpenVAF, with the same ports |
| trim/ | production trim procedure (`python3 -m trim`) |

The stage-1 loop holds the input pair's load drop at 0.225 V + (vdd - vcm) / 2, so the spread of the supply and the input common mode is shared between the input pair and the gain pair. Each HBT's self-heating forms a loop: its power moves with its own signal current, its temperature follows below the thermal corner (about 11.5 MHz for the macro), and the Vbe shift acts back on the signal. Where Vce exceeds the drop across the incremental resistance in its collector and emitter paths, the gain at DC is higher than above the thermal corner, so the response droops from DC to about 100 MHz. The collector resistors of the input and output pairs shrink that loop without taking the DC headroom, because the input pair's make-up sources feed the device end of its resistors. Note that ngspice's AC analysis reverses this loop, so every gain of boostif below 500 MHz is taken from a dc sweep or a transient (doc/electrothermal.rst).

## Results

The figures below come from the release-5 CI sign-off run (`signoff run signoff/boostif.toml`, from `make test` in `.ci/run` on a clean clone of commit fe1c1f8 with an empty HOME, 21 December 2026). It ended in SIGNOFF PASS for boostif, with all 37 rows held and the four planted faults caught, and in SIGNOFF PASS for each of the five drawn cells. The stretch row on the trimmed offset drift, which gates nothing, is missed by one sample at slow_cold. The CI run of commit e77d38b, on the same circuits, gave every one of the 496 figures of the sign-off's table again to the last digit, and its `make roles` ended OPEN with the thin-oxide tap switches as the one listed miss. In every run of the macro the five drawn cells are the netlists that Magic extracted from their layouts (capacitance only), and the bias, the common-mode loop, the tap drive, the level shifters, the tails and the clamps are schematics. signoff's own table labels these figures "on the schematic" because some blocks still are. Offset rows take the worst of 30 mismatch samples at each corner. Gain, bandwidth, Vce and loop rows take the worse of input common modes 1.7 V and 1.9 V. The two crossings of the box are typical process at 2.75 V, -40 C, vcm 1.7 V (cold) and at 2.25 V, 125 C, vcm 1.9 V (hot), the slow, hot point is slow_cold's process and passives at 2.25 V, 125 C, vcm 1.7 V, and the fast, cold point is fast_hot's process and passives at 2.25 V, -40 C (the worse of vcm 1.7 and 1.9 V).

Every gain below 500 MHz comes from the DC and transient response: the DC gain from a dc sweep of the differential input, and the 20, 100 and 300 MHz gains from one transient with three small tones after 100 ns of settling. AC is read only from 500 MHz up, where it agrees with a transient within 0.024 dB (`make agreement`), because ngspice's AC analysis reverses the HBTs' self-heating below that.

| row | limit | tt | slow_cold | fast_hot | cold crossing | hot crossing | slow, hot point | fast, cold point | status |
|---|---|---|---|---|---|---|---|---|---|
| least gain at code 0, DC to 100 MHz | at least 18 dB | 23.64 dB | 21.15 dB | 24.72 dB | 23.20 dB | 22.92 dB | | | met |
| bandwidth, 3 dB under the largest gain (DC included) | at least 1.5 GHz | 2.666 GHz | 2.585 GHz | 2.554 GHz | 3.010 GHz | 2.470 GHz | 2.093 GHz | | met |
| step error, codes 1 to 15, 10 MHz to 1 GHz | at most 0.25 dB | 0.043 dB | 0.057 dB | 0.036 dB | | | 0.045 dB | | met |
| trimmed input offset (code found at tt, held at vcm 1.7, 1.8 and 1.9 V) | at most 1.5 mV | 0.44 mV | 0.82 mV | 0.60 mV | 0.82 mV (worse of the two) | | | | met |
| output 1 dB compression, 1 GHz | at least -10 dBm | -8.47 dBm | -8.93 dBm | -8.18 dBm | | -8.32 dBm | | -9.62 dBm | met |
| power, trim at full scale, gain code 0 | at most 50 mW | 49.28 mW | | | | | | | met |
| largest HBT Vce (rest, -10 dBm swing, 0.3 V overload, vdd ramp from 0 V in 1 us with vddd at 0 V) | at most 1.5 V | 1.318 V | 1.428 V | 1.351 V | 1.460 V | 1.192 V | | | met |
| largest tap-switch gate to source or drain (same cases) | at most 1.65 V | 1.479 V | 1.398 V | 1.552 V | 1.502 V | 1.396 V | 1.385 V | | met |
| fT at the operating density against peak fT | at least 0.9 | 0.925 | 0.938 | 0.913 | | | | | met |
| stage-1 common-mode loop phase margin | at least 45 deg | 70.2 deg | 72.3 deg | 70.1 deg | 66.8 deg | 78.8 deg | | | met |
| gain through the logic, 100 MHz, after power-up | at least 18 dB | 23.60 dB | 21.19 dB | 24.58 dB | | | | | met |
| start-up after a 100 ns ramp of vdd from 1.0 V, vddd with it | at most 1000 ns | 0 ns | 2.7 ns | 0 ns | | | | | met |
| sixteen codes through the logic, error against 1 dB steps | at most 0.5 dB | 0.064 dB | | | | | | | met |
| model minus transistors, least gain at code 0 | at most 0.5 dB | 0.011 dB | 0.035 dB | 0.034 dB | | | | | met |
| trim code accepted by the production rule | 1 | 1 in every sample | | | | | | | met |
| logic testbench failures, unknown outputs after reset | 0 | 0, 0 | | | | | | | met |
| logic through d_cosim into the model, failed checks | 0 | 0 | | | | | | | met |
| routed logic: setup slack, hold slack (slow and fast, 5 % derate), route violations | at least 0 ns, 0 ns; 0 | 3.395 ns, 0.197 ns, 0 | | | | | | | met |
| untrimmed input offset (reported) | | 13.2 mV | 14.2 mV | 13.2 mV | | | | | reported |
| output offset over codes 0 to 15 (reported) | | 45.7 mV | 44.1 mV | 47.5 mV | | | | | reported |
| input noise at 100 MHz (stretch) | at most 5 nV/rtHz | 2.14 | 2.20 | 2.20 | | | | | met |
| trimmed offset drift (stretch) | at most 5 uV/C | 3.77 | 5.14 | 3.86 | | | | | missed at slow_cold (pending) |
| flatness, DC to 1 GHz (ac bench, no row) | 0.5 dB target | 1.09 dB | 1.17 dB | 1.22 dB | 1.50 dB | 0.44 dB | 0.45 dB | | target missed (pending) |
| droop, DC gain less the 100 MHz gain (ac bench, no row) | | 1.09 dB | 0.88 dB | 1.19 dB | 1.50 dB | 0.44 dB | 0.45 dB | | |

The flatness and droop figures are at vcm 1.7 V at the three corners (0.92, 1.29 and 1.01 dB of flatness at 1.9 V). With the thin-oxide tap switches the bus no longer limits the band, so the peaking zeros, which were sized against the old bus pole, now lift the top of the band above the DC gain by up to 0.57 dB (slow_cold, vcm 1.9 V). The model's DC gain is within 0.042 dB of the transistors at every corner, and its worst error over every code from DC to 2 GHz is 0.38 dB (model bench in the same run; doc/model.rst).

The planted faults are a decade slip in a ladder arm and a decade slip in the gain pair's peaking capacitor, both typed into the layout script now that those cells run extracted (caught by step_error and by bandwidth; the peaking slip moves the gain pair's zero that the model fits from 0.90 to 4.15 GHz), a degeneration width slip in the input pair core's drawing (caught by gain_max), and the trim register loading on load_gain (caught by logic_bench). The drawn cells' own configurations each end in SIGNOFF PASS, DRC clean and LVS matched with one row on the cell alone.

The whole of CI took 2280 s (38.0 minutes) on 8 cores for commit fe1c1f8 and 2349 s for commit e77d38b, which adds `make roles` (`.ci/run` on a clean clone, empty HOME, nothing else running), over the 30 minutes that CI aims at; two runs of the same work on the release-5 design before the output pair's tail resistors took 2200 and 2561 s; the first release-5 run took 2742 s and release 4 took 797 s. The extracted ladder makes every run of the macro slower, and the trim bench's 90 samples take about 60 % of the simulation time, most of it now in the ten ngspice runs of each sample, which each spend about 3 s expanding the netlist before they solve. What was tried and what comes next is in signoff/pending (ci_time) and doc/design_notes.rst.

signoff/pending holds the tool rows for ngspice's reversed AC and for resistance extraction, the thin-oxide tap switches as a departure from the requirement for hv MOS switches (hv pMOS switches reached 1.474 GHz at the slow, hot point, ac bench on a drawn and extracted hv attenuator outside CI), the flatness target, the trimmed-offset targets over 30 and over 300 samples, the drift stretch row, the CI time, the crossed corners of the box that the attempts so far did not meet (see below), and items seen but not yet worked. The worst trimmed offset of the 30 sign-off samples, 0.82 mV at slow_cold, is lower than release 4's 1.33 mV, and one slow_cold sample drifts 5.14 uV/C, because the devices added since (the drawn ladder, the output pair's tail resistors) change every later device's mismatch draw, not because the spread changed (see the population record).

![Gain of every code at tt](doc/gain_codes_tt.png)

The curves in doc/ are made by `make plots` from runs at tt with every drawn cell extracted (21 December 2026, release-5 design, circuits of commit d33b768); the [datasheet](doc/datasheet.rst) lists them with their runs.

## Drawn cells

![boostif_inpair_core](doc/layout_inpair_core.png)
![boostif_dac_units](doc/layout_dac_units.png)
![boostif_gain2_core](doc/layout_gain2_core.png)
![boostif_outbuf_core](doc/layout_outbuf_core.png)
![boostif_atten](doc/layout_atten.png)

layout/draw.py draws every cell with the kit's npn13G2 cell and PCells (layout/drawing.py holds the common primitives, and the gain pair core, the output pair core and the attenuator have a module each), and `make gds` writes them to build/gds/. Each drawn cell is signed off on its own by its configuration of kind analog (signoff/boostif_*.toml): DRC with the kit's KLayout deck, LVS with Magic and netgen, and one row on the cell alone. `make layout-plots` redraws the pictures from the GDS.

| cell | arrangement | own row |
|---|---|---|
| boostif_inpair_core | ABBA row with dummy ends, degeneration split and interleaved, mirrored tracks | transconductance of one side |
| boostif_dac_units | 31 units and dummies, each bit centred on the array | full-scale current |
| boostif_gain2_core | ABBA row with dummy ends, a fixed degeneration part under each emitter, the bypassed middle part and its MIM, loads side by side | DC gain into its loads |
| boostif_outbuf_core | six units ABABAB with dummy ends, one rsil piece under each emitter, the peaking MIM in two halves, collector resistors with their bypass MIMs, back-terminations above | DC gain into its loads |
| boostif_atten | p and n ladders mirrored about the bus, each tap's two switches side by side at one pitch, shunts as ten-segment serpentines | attenuation of tap 5 |

Magic extracts capacitance only, so the script estimates the resistance of every lead that carries signal or DC current from the kit's sheet and cut resistances (Via1 to Via4 at 9 ohm a cut) and prints it against its budget: 3 % of a unit's emitter impedance for an emitter lead, 1 % of the resistor for a load, collector-resistor, back-termination or ladder-arm lead. It also prints each piece's current density against the kit's rule at 125 C (SG13G2 Process Specification, section Maximum Current Densities, halved for 125 C) and stops on any lead over either. The closest leads are the output pair's emitter leads (0.53 against 0.79 ohm) and collector leads (1.16 against 1.21 ohm) and the gain pair's peaking link (0.83 against 0.97 ohm); the ladder arms carry 0.11 ohm against 0.23 ohm. Leads that end at a port of a drawn cell enter its parent schematic as the kit's wire resistor (Rparasitic). The share inside a cell was shown once by a schematic run with every estimate in place (benches/diagnosis/): 0.041 dB at 1.5 GHz for the gain pair core and 0.066 dB at DC for the output pair core.

Magic leaves each poly resistor's body as a net of its own, tied to ground by 1e15 ohm, and the drawn ladder has 182 of them. The configuration therefore sets ngspice's node shunt to 1e12 ohm, which keeps every figure to four digits and makes the transients about six times faster (doc/design_notes.rst).

## Supply, temperature and common-mode box

`make box` runs the shortest bench of each block at the two crossings of the box (2.75 V, -40 C, vcm 1.7 V and 2.25 V, 125 C, vcm 1.9 V), at tt and with the process and the passives crossed. It is not part of CI; its record is doc/box.rst, from its run on the release-5 design with every drawn cell extracted. Both crossings hold at tt, and the band and the compression hold in every case (2.174 GHz at the hot crossing with hbt wcs and the passives at bcs, 1.437 GHz in release 4; -9.20 dBm of compression at the cold crossing there, where the output pair's units carry 1.49 mA each against 1.31 mA at tt). With hbt wcs and the passives at bcs the least gain at the cold crossing is 17.98 dB, under its limit; this case is listed in signoff/pending with its analysis and attempts.

## Trimmed offset over a population

`make population` runs the trim bench at slow_cold and fast_hot over a population with its own seed (17, so sample seeds 170001 and up, none of the sign-off's), and benches/population.py writes doc/population.rst from the runs. It is not part of CI. Its last run took 300 samples a corner on the release-5 circuits at commit 5412eae (the trim bench reading cold points directly), on 21 December 2026 from 04:56 to 07:06 on 8 cores; `make plots` shared the cores for about 45 minutes of the slow_cold run, so its time per sample is high.

| corner | samples | worst trimmed | over 1.0 mV | over 0.5 mV | worst drift | over 5 uV/C | untrimmed sigma |
|---|---|---|---|---|---|---|---|
| slow_cold | 300 | 1.328 mV | 9 | 84 | 8.08 uV/C | 10 | 7.04 mV |
| fast_hot | 300 | 0.850 mV | 0 | 36 | 5.43 uV/C | 1 | 6.37 mV |

No sample of the 600 exceeds the specification's 1.5 mV, and none failed or was refused. At slow_cold the worst sample (1.328 mV, at vcm 1.9 V) leaves 0.17 mV to the limit, not the 0.3 mV that the design target asks for, three samples lie over 1.2 mV, and ten drift more than the 5 uV/C of the stretch row (up to 8.08 uV/C); fast_hot meets both targets but for one sample at 5.43 uV/C. The spread is that of release 4, whose 300 review samples at slow_cold (another draw) gave 1.689 mV worst, 11 over 1.0 mV and 91 over 0.5 mV: no cure has been adopted. A diagnosis with mismatch in one device group at a time (benches/offset_diagnosis.py, doc/offset_carriers.rst, release-4 cells as schematics, 8 samples a group) puts about 90 % of the offset that the correction does not follow in the gain pair's HBT area mismatch. The three cures tried are in doc/design_notes.rst, and the targets stand in signoff/pending.

## Use

You need the sign-off command `signoff` on the PATH; the project uses it as its sign-off tool, and only a last line of `SIGNOFF PASS` from it is signed off. You also need ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, OpenVAF, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts (FLOW_HOME), KLayout with a Python that has the klayout module (named by PYTHON_EXE), Magic and netgen, GNU make and Python 3 with NumPy. `make plots` also needs matplotlib.

| command | what it does |
|---|---|
| `make tt` | every bench at the typical corner on the nominal macro, printing each row with its limit and figure (3.5 minutes on 8 cores on the release-4 design, 20 December 2026; not timed on release 5) |
| `make test` | unit tests, the logic testbench, the drawn cells' own sign-off, the whole sign-off, then `make roles`; this is what CI runs |
| `make roles` | reads every tail, switch and DAC cell in the schematics and in the sign-off's extracted netlists, and fails on any that is not sg13_hv MOS unless signoff/pending lists its cell |
| `make trim-part OFFSET=8m` | the production trim procedure on a simulated part |
| `make model`, `make iip3`, `make model-codes` | build the Verilog-A model, and run its records (doc/model.rst) |
| `make model-crossings` | the shipped model against the transistors at both crossings of the box (doc/model.rst) |
| `make selfheat`, `make agreement`, `make cmloop-step` | one self-heating HBT with AC against DC and transients, the frequency from which the macro's AC agrees with transient tones at three corners, and the common-mode loop's margin from closed-loop steps (doc/electrothermal.rst) |
| `make flow` | the OpenROAD flow of boostif_ctrl, with its slack and routing violations |
| `make plots` | the datasheet's curves from runs at tt, and the layout pictures |
| `make box` | the supply, temperature and common-mode box with process and passives crossed (doc/box.rst) |
| `make population` | the trim bench over a population at slow_cold and fast_hot with its own seed (doc/population.rst); POPULATION_SAMPLES sets the count, 300 by default |

`.ci/run` installs what is missing and runs `make test` from a clean build.

# boostif

boostif is a DC-coupled differential IF variable-gain amplifier, a hard macro on IHP SG13G2. It sits between the Gilbert-cell mixer and the ADC of a 60 GHz FMCW radar receiver and gives at least 18 dB of gain at 1.5 GHz of bandwidth, 0 to 15 dB of attenuation in 1 dB steps, and a 6-bit offset trim that is set once in production. Every npn13G2 differential pair is biased at a fixed fraction of the kit's own peak-fT current density: a replica HBT, fed from the 100 uA reference current, sets the tail gate line of every pair.

This is the first release. Every block is a first-cut transistor circuit, and the whole macro works at the typical corner under sign-off. Corners and mismatch closure, the drawn core, the Verilog-A model, the OpenROAD flow of the logic, the production trim procedure and the datasheet are still to come (see signoff/pending).

## Block diagram

```
            rppd split-tail                      16 taps, hv pMOS mux
 inp ──┬──► input pair ──► rsil loads ──► L-ladder ──► gain pair ──► output pair ──► outp
 inn ──┘   (2 units a side)     ▲        (1 dB a section, (2 units a   (3 units a side,  outn
                                │         Z0 500 ohm)      side, MIM)   50 ohm rsil, MIM)
 iref ──► bias (replica) ──► offset DAC (6-bit sign-magnitude, 31 units from the tail gate line)
            │ tail gate line
 clk, rst_n, load_gain, load_trim, gain[3:0], trim[5:0] ──► boostif_ctrl (1.2 V) ──► 22 level shifters (2.5 V)
```

| cell | contents |
|---|---|
| boostif | boostif_analog and the control logic (d_cosim with Icarus) |
| boostif_analog | every analog block, the 22 level shifters and the estimated wire loads |
| boostif_bias | IREF mirror, replica npn13G2 at I_u = 1.275 mA on the tail-reference hv nMOS |
| boostif_inpair, boostif_inpair_core | rsil loads, split hv nMOS tails; four npn13G2 (ABBA) and 20 ohm rppd degeneration |
| boostif_dac, boostif_dac_units | sign and magnitude switches; 31 unit current sources of 28 uA and two dummies |
| boostif_atten | 15-section rsil L-ladder, Z0 500 ohm differential, 32 hv pMOS tap switches |
| boostif_gain2 | four npn13G2, 17 ohm rsil degeneration with a 9.6 pF MIM peaking zero, 208 ohm rsil loads |
| boostif_outbuf | six npn13G2, 4 ohm rsil degeneration with a 9.6 pF MIM, 50 ohm rsil back-terminations |
| boostif_lvlshift | 1.2 V to 2.5 V latch with a keeper that gives a defined state without the 1.2 V supply |
| boostif_ctrl (rtl/) | gain and trim registers, 4-to-16 decoder |

## Results

The figures below come from the CI sign-off run (`signoff run signoff/boostif.toml`, from `make test` in `.ci/run` on a clean clone, 20 December 2026, 1601 s on 8 cores). Every figure is from the schematic, with estimated wire loads; no layout is extracted yet. Offset rows take the worst of 30 mismatch samples at each corner. Gain and bandwidth rows take the worse of input common modes 1.7 V and 1.9 V.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| gain at code 0, 10 MHz | at least 18 dB | 23.3 dB | 19.2 dB | 26.3 dB | met |
| bandwidth at code 0 (-3 dB against 10 MHz) | at least 1.5 GHz | 2.16 GHz | 1.97 GHz | 2.14 GHz | met |
| step error, codes 1 to 15, 10 MHz to 1 GHz | at most 0.25 dB | 0.025 dB | 0.019 dB | 0.044 dB | met |
| trimmed input offset (code found at tt, held) | at most 1.5 mV | 0.49 mV | 1.38 mV | 0.91 mV | met |
| output 1 dB compression, 1 GHz | at least -10 dBm | -7.0 dBm | -9.4 dBm | -5.6 dBm | met |
| power at rest (trim code 0) | at most 50 mW | 49.1 mW | | | met |
| largest HBT Vce (rest, -10 dBm swing, 0.3 V overload) | at most 1.5 V | 1.41 V | 1.37 V | 1.505 V | missed at fast_hot (pending) |
| fT at the operating density against peak fT | at least 0.9 | 0.919 | 0.928 | 0.906 | met |
| gain through the logic, 100 MHz, after power-up | at least 18 dB | 24.9 dB | 20.8 dB | 27.6 dB | met |
| start-up after the supply ramp | at most 1000 ns | 0 ns | 0 ns | 0 ns | met |
| sixteen codes through the logic, error against 1 dB steps | at most 0.5 dB | 0.126 dB | | | met |
| logic testbench failures, unknown outputs after reset | 0 | 0, 0 | | | met |
| untrimmed input offset (reported) | | 11.6 mV | 13.3 mV | 11.0 mV | reported |
| output offset over codes 0 to 15 (reported) | | 85 mV | 71 mV | 96 mV | reported |
| input noise at 100 MHz (stretch) | at most 5 nV/rtHz | 2.49 | 2.66 | 2.50 | met |
| trimmed offset drift (stretch) | at most 5 uV/C | 13.1 | 16.0 | 9.9 | missed |
| Vce at 2.75 V, -40 C, vcm 1.7 V (own row) | at most 1.5 V | 1.74 V | | | missed (pending) |
| gain at 2.25 V, 125 C, vcm 1.9 V (own row) | at least 18 dB | 26.1 dB | | | met |
| bandwidth at 2.25 V, 125 C, vcm 1.9 V (own row) | at least 1.5 GHz | 1.26 GHz | | | missed (pending) |

The model agreement and the logic's flow rows are not built yet. With these open items listed in signoff/pending the run ends in SIGNOFF OPEN, which is not a sign-off.

![Gain of every code at tt](doc/gain_codes_tt.png)

The plot is made by `make plots` (doc/plot_gain.py) from a `signoff sim signoff/boostif.toml steps --corner tt` run on the schematic. The gain below about 30 MHz is lower than the mid-band gain because of the HBTs' self-heating.

## Use

You need the sign-off command `signoff` on the PATH; the project uses it as its sign-off tool, and only a last line of `SIGNOFF PASS` from it is signed off. You also need ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, Icarus Verilog, GNU make and Python 3 with NumPy.

Simulate the macro at the typical corner and print its figures:

    make tt

Run the tests (unit tests, the logic testbench, then the whole sign-off):

    make test

`.ci/run` installs what is missing and runs `make test` from a clean build.

## Ports

| port | direction | level | description |
|---|---|---|---|
| vdd | supply | 2.5 V (2.25 to 2.75 V) | analog supply |
| vddd | supply | 1.2 V (1.08 to 1.32 V) | logic supply |
| vss | ground | 0 V | ground and substrate |
| inp, inn | input | common mode 1.7 to 1.9 V | from the mixer, 100 ohm differential source |
| outp, outn | output | common mode about vdd - 0.2 V | 50 ohm back-terminated, into 100 ohm differential and 200 fF a side |
| iref | input | pin near 1.05 V | 100 uA reference current into the pin |
| clk | input | 1.2 V CMOS | register clock, 50 MHz at most |
| rst_n | input | 1.2 V CMOS | asynchronous reset, active low: gain code 15, trim code 0 |
| load_gain | input | 1.2 V CMOS | gain is taken at the rising clk edge while load_gain is high |
| load_trim | input | 1.2 V CMOS | trim is taken at the rising clk edge while load_trim is high |
| gain[3:0] | input | 1.2 V CMOS | attenuation in dB below the maximum gain; 0 is the maximum gain |
| trim[5:0] | input | 1.2 V CMOS | trim[5] is the sign, trim[4:0] the magnitude |

A gain write leaves the trim alone. Reset clears the trim, so your controller must reload the stored trim code after every reset. Gain changes are not glitch-free. While vdd is up and vddd is not, the level shifters hold tap 15 (the least gain) on and the trim at 0.

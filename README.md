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

RESULTS_TABLE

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

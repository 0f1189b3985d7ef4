"""boostif model records: two-tone IIP3 and gain of every code"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import model, ngspice  # noqa: E402
from measure.model import model_testbed  # noqa: E402
from measure.p1db import dbm  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/model/boostif.osdi"

# Tones 10 MHz apart around 1 GHz; the 200 ns window holds whole periods of both tones and both products
FIRST, SECOND = 0.995e9, 1.005e9
SPACING = SECOND - FIRST
SETTLE = 20e-9
WINDOW = 200e-9
TIME_STEP = 5e-12
# Per-tone input amplitude at code 0, in volts differential at the pins, raised by each code's attenuation
START_AMPLITUDE = 1e-3
AMPLITUDE_STEPS_DB = (0.0, 2.0, 4.0, 6.0)

DECK = """* boostif model @TITLE@
.include @MODEL@
.include @TESTBED@
.param vdd=2.5 vddd=1.2 vcm=1.8 code=@CODE@ mag=0 sgn=0
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
@SOURCES@
xtb vdd vddd 0 sp sn outp outn boostif_testbed
.control
pre_osdi @OSDI@
@ANALYSIS@
echo "step = @STEP@"
.endc
.end
"""


def say(text):
    print(text, flush=True)


def tone(time, signal, frequency):
    """Amplitude of one frequency over the window, which must hold whole periods of it."""
    phase = 2 * np.pi * frequency * time
    return float(2 * np.hypot(np.mean(signal * np.cos(phase)), np.mean(signal * np.sin(phase))))


def third_order(time, vin, vout):
    """(tone amplitude at the input, fundamental and third-order product at the output), each
    the mean of the two tones or the two products."""
    inputs = [tone(time, vin, frequency) for frequency in (FIRST, SECOND)]
    outputs = [tone(time, vout, frequency) for frequency in (FIRST, SECOND)]
    products = [tone(time, vout, frequency) for frequency in (2 * FIRST - SECOND, 2 * SECOND - FIRST)]
    return float(np.mean(inputs)), float(np.mean(outputs)), float(np.mean(products))


def intercept(input_dbm, output_dbm, product_dbm):
    """Input-referred third-order intercept in dBm from one reading."""
    return input_dbm + (output_dbm - product_dbm) / 2


class Runner:
    def __init__(self, folder, parameters):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.testbed = self.folder / "testbed.sp"
        self.testbed.write_text(model_testbed(ROOT, parameters))
        self.step = 0

    def run(self, title, code, sources, analysis):
        self.step += 1
        text = DECK
        for name, value in {"TITLE": title, "MODEL": ROOT / "model/boostif_model.spice", "TESTBED": self.testbed,
                            "CODE": code, "SOURCES": sources, "OSDI": OSDI, "ANALYSIS": analysis,
                            "STEP": self.step}.items():
            text = text.replace(f"@{name}@", str(value))
        return ngspice.run(text, self.folder, self.step, name=f"record{self.step:03d}")


def iip3(runner):
    say("two-tone IIP3 at every code, tones at 995 and 1005 MHz")
    rows = []
    window_start = SETTLE
    stop = SETTLE + WINDOW
    for code in range(16):
        readings = []
        for step_db in AMPLITUDE_STEPS_DB:
            amplitude = START_AMPLITUDE * 10 ** ((code + step_db) / 20)
            sources = (f"vsp spa 0 dc {{vcm}} sin({{vcm}} {amplitude / 2:.6g} {FIRST:.6g})\n"
                       f"vsq sp spa dc 0 sin(0 {amplitude / 2:.6g} {SECOND:.6g})\n"
                       f"vsn sna 0 dc {{vcm}} sin({{vcm}} {-amplitude / 2:.6g} {FIRST:.6g})\n"
                       f"vsm sn sna dc 0 sin(0 {-amplitude / 2:.6g} {SECOND:.6g})")
            analysis = (f"tran {TIME_STEP:g} {stop:g} 0 {TIME_STEP:g}\n"
                        f"linearize outp outn xtb.inp xtb.inn\n"
                        f"let vout = v(outp) - v(outn)\nlet vin = v(xtb.inp) - v(xtb.inn)\n"
                        f"wrdata tones_{code}_{step_db:g} vout vin")
            runner.run(f"two tones at code {code}", code, sources, analysis)
            table = model.read_table(runner.folder / f"tones_{code}_{step_db:g}", 4)
            keep = table[:, 0] >= window_start - 1e-15
            time, vout, vin = table[keep, 0], table[keep, 1], table[keep, 3]
            time, vout, vin = time[:-1], vout[:-1], vin[:-1]
            found = third_order(time, vin, vout)
            readings.append(found)

        # Check the slopes of the products, then take the intercept from the lowest reading
        pin = np.array([dbm(value[0]) for value in readings])
        pout = np.array([dbm(value[1]) for value in readings])
        pim = np.array([dbm(value[2]) for value in readings])
        slope = float(np.polyfit(pin, pim, 1)[0])
        intercepts = pin + (pout - pim) / 2
        rows.append((code, pin[0], pout[0] - pin[0], float(intercepts[0]), float(np.ptp(intercepts)), slope))
        say(f"  code {code:2d}: tone {pin[0]:7.2f} dBm, gain {pout[0] - pin[0]:6.2f} dB, IIP3 {intercepts[0]:6.2f} dBm, "
            f"spread {np.ptp(intercepts):.2f} dB, product slope {slope:.2f}")
    bad = [row[0] for row in rows if abs(row[5] - 3) > 0.2]
    if bad:
        raise model.FitError(f"the third-order products do not rise 3 dB per dB at codes {bad}")
    return rows


def codes(runner):
    say("gain of every code from 1 kHz to 5 GHz")
    rows = []
    for code in range(16):
        sources = "vsp sp 0 dc {vcm} ac 0.5\nvsn sn 0 dc {vcm} ac -0.5"
        analysis = (f"ac dec 40 1e3 5e9\nlet gain = db(v(outp,outn)/v(xtb.inp,xtb.inn))\n"
                    f"wrdata gain_{code} gain")
        runner.run(f"gain at code {code}", code, sources, analysis)
        table = model.read_table(runner.folder / f"gain_{code}", 2)
        frequencies, gain = table[:, 0], table[:, 1]
        at_1g = float(np.interp(math.log(1e9), np.log(frequencies), gain))
        rows.append((code, model.least_gain(frequencies, gain), at_1g, float(np.max(gain)),
                     model.bandwidth(frequencies, gain)))
        say(f"  code {code:2d}: least {rows[-1][1]:6.2f} dB, 1 GHz {at_1g:6.2f} dB, largest {rows[-1][3]:6.2f} dB, "
            f"bandwidth {rows[-1][4] / 1e9:.3f} GHz")
    return rows


def main():
    parser = argparse.ArgumentParser(description="boostif model records")
    parser.add_argument("record", choices=("iip3", "codes"))
    parser.add_argument("--params", help="a parameter file from the model bench; default: the model's tt defaults")
    parser.add_argument("--out", default=str(ROOT / "build/model/records"))
    arguments = parser.parse_args()
    if not OSDI.is_file():
        raise FileNotFoundError(f"{OSDI} is missing; run make model")
    parameters = model.read_parameters(arguments.params) if arguments.params else {}
    say(f"model record {arguments.record} with {arguments.params or 'the tt defaults'}")
    runner = Runner(Path(arguments.out) / arguments.record, parameters)
    if arguments.record == "iip3":
        rows = iip3(runner)
        say(f"iip3_code0_dbm = {rows[0][3]:.3f}")
        say(f"iip3_least_dbm = {min(row[3] for row in rows):.3f}")
    else:
        rows = codes(runner)
        say(f"bandwidth_least_ghz = {min(row[4] for row in rows) / 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, model.FitError, OSError, ValueError) as error:
        print(f"model record failed: {error}", file=sys.stderr)
        sys.exit(1)

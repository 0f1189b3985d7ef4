"""boostif model bench"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import model, ngspice  # noqa: E402
from measure.bench import corner_header, leaf_netlist, work_folder  # noqa: E402
from measure.model import model_testbed  # noqa: E402
from measure.p1db import compression, dbm, fundamental  # noqa: E402

BENCHES = Path(__file__).resolve().parent
OSDI = "build/model/boostif.osdi"
SOURCE = "model/boostif.va"
TEMPERATURES = (-40.0, 125.0)
TRIM_CODE = 8
GAIN_STEP = 0.004
TONES = (0.02, 0.04, 0.08, 0.12, 0.16, 0.20, 0.24, 0.28, 0.32, 0.40, 0.50, 0.60)
LOAD = 100.0


def say(text):
    print(text, flush=True)


def fill(template, **values):
    """A deck from a template, every @NAME@ replaced; a name left over fails."""
    text = template
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@(\w+)@", text)
    if left:
        raise ValueError(f"the deck still holds @{left[0]}@")
    return text


class Bench:
    def __init__(self, root, folder, header, netlist, vcm):
        self.root = Path(root).resolve()
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.vcm = vcm
        self.step = 0

    def run(self, deck, names=(), **values):
        self.step += 1
        text = fill((BENCHES / f"{deck}.sp").read_text(), HEADER=self.header, NETLIST=self.netlist,
                    ROOT=self.root, STEP=self.step, **values)
        return ngspice.run(text, self.folder, self.step, names, name=deck)

    def path(self, name):
        return self.folder / name


# Block simulations and fits

def fit_stage1(bench):
    say("input pair into the ladder and the gain pair: operating point, response, offset and trim")
    levels = bench.run("model_stage1", ("s1_cm", "s2_cm"), VCM=bench.vcm)
    frequencies, (stage1, ladder) = model.read_complex(bench.path("model_stage1"), 2)
    pair = model.fit_stage(frequencies, stage1, (2.5e9,), (1.5e9, 6e9))
    bus = model.fit_response(frequencies, ladder, (), (2e9,))
    say(f"  input pair {20 * math.log10(abs(stage1[0])):.3f} dB, shelf {pair['zeros'][0] / 1e6:.2f} to "
        f"{pair['poles'][0] / 1e6:.2f} MHz, zero {pair['zeros'][1] / 1e9:.3f} GHz, poles {pair['poles'][1] / 1e9:.3f} "
        f"and {pair['poles'][2] / 1e9:.3f} GHz, misfit {pair['worst_db']:.3f} dB")
    say(f"  ladder at code 0 {20 * math.log10(abs(ladder[0])):.3f} dB, bus pole {bus['poles'][0] / 1e9:.3f} GHz, "
        f"misfit {bus['worst_db']:.3f} dB")

    # Refer the offset and the trim step to the input at each temperature
    sweeps = {}
    for setting in ("untrimmed", "gain", "trimmed"):
        cold = model.read_table(bench.path(f"model_{setting}_cold"), 4)
        hot = model.read_table(bench.path(f"model_{setting}_hot"), 4)
        table = np.vstack((cold[::-1], hot[1:]))
        sweeps[setting] = table
    temperatures = sweeps["untrimmed"][:, 0]
    for setting, table in sweeps.items():
        if table.shape != sweeps["untrimmed"].shape or not np.allclose(table[:, 0], temperatures):
            raise model.FitError(f"the {setting} sweep has other temperatures than the untrimmed one")
    if temperatures.min() > TEMPERATURES[0] + 0.5 or temperatures.max() < TEMPERATURES[1] - 0.5:
        raise model.FitError(f"the offset sweeps end at {temperatures.min():g} and {temperatures.max():g} C")
    first_gain = (sweeps["gain"][:, 1] - sweeps["untrimmed"][:, 1]) / GAIN_STEP
    second_gain = (sweeps["gain"][:, 3] - sweeps["untrimmed"][:, 3]) / GAIN_STEP
    if np.any(first_gain <= 0) or np.any(second_gain <= 0):
        raise model.FitError("the stage gain at DC is not positive at every temperature")
    offsets = sweeps["untrimmed"][:, 3] / second_gain
    steps = -(sweeps["trimmed"][:, 1] - sweeps["untrimmed"][:, 1]) / first_gain / TRIM_CODE
    vos, vos_tc = model.offset_line(temperatures, offsets)
    lsb, lsb_tc = model.offset_line(temperatures, steps)
    if lsb <= 0:
        raise model.FitError(f"the trim step at 27 C is {lsb * 1e3:.4f} mV: sign = 1 does not cancel a positive offset")
    say(f"  offset {vos * 1e3:+.4f} mV, trim step {lsb * 1e3:.4f} mV at 27 C, step slope {lsb_tc * 1e6:+.1f} ppm/K")
    if vos_tc is None:
        vos_tc = lsb_tc
        say("  offset too small to give its own slope; it takes the trim step's")

    parameters = {"g1_db": 20 * math.log10(abs(stage1[0] * ladder[0])), "z1_hz": pair["zeros"][1],
                  "p1_hz": pair["poles"][1], "p1b_hz": pair["poles"][2],
                  "pbus_hz": bus["poles"][0], "vos": vos, "vos_tc": vos_tc, "trim_lsb": lsb, "trim_tc": lsb_tc}
    return parameters, (pair["zeros"][0], pair["poles"][0]), levels


def fit_stage2(bench, levels):
    say("ladder, gain pair and output pair: response and the loss of every code")
    bench.run("model_stage2", S1CM=f"{levels['s1_cm']:.6f}", S2CM=f"{levels['s2_cm']:.6f}")
    frequencies, (_, stage2, stage3) = model.read_complex(bench.path("model_stage2"), 3)
    gain = model.fit_stage(frequencies, stage2, (0.6e9,), (1.2e9, 4e9))
    output = model.fit_stage(frequencies, stage3, (8e9,), (10e9, 12e9))
    for name, found, data in (("gain pair", gain, stage2), ("output pair", output, stage3)):
        say(f"  {name} {20 * math.log10(abs(data[0])):.3f} dB, shelf {found['zeros'][0] / 1e6:.2f} to "
            f"{found['poles'][0] / 1e6:.2f} MHz, zero {found['zeros'][1] / 1e9:.3f} GHz, poles "
            f"{found['poles'][1] / 1e9:.3f} and {found['poles'][2] / 1e9:.3f} GHz, misfit {found['worst_db']:.3f} dB")

    # Loss of each code against code 0
    losses = []
    for code in range(16):
        table = model.read_table(bench.path(f"model_ladder_{code}"), 3)
        losses.append(-20 * math.log10(math.hypot(table[0, 1], table[0, 2])))
    attenuation = {f"att{code}_db": losses[code] - losses[0] for code in range(1, 16)}
    say("  attenuation " + " ".join(f"{value:.3f}" for value in attenuation.values()) + " dB")

    parameters = {"g2_db": 20 * math.log10(abs(stage2[0])), "z2_hz": gain["zeros"][1],
                  "pz2_hz": gain["poles"][1], "p2_hz": gain["poles"][2],
                  "g3_db": 20 * math.log10(abs(stage3[0])), "z3_hz": output["zeros"][1],
                  "pz3_hz": output["poles"][1], "p3_hz": output["poles"][2], **attenuation}
    shelves = [(gain["zeros"][0], gain["poles"][0]), (output["zeros"][0], output["poles"][0])]
    return parameters, shelves


def tone_compression(folder, amplitudes):
    """(small-signal gain in dB, output 1 dB compression in dBm) of the tone files of one sweep."""
    pin, pout = [], []
    for amplitude in amplitudes:
        table = model.read_table(Path(folder) / f"model_tone_{amplitude:.2f}", 4)
        time, vout, vin = table[:, 0], table[:, 1], table[:, 3]
        pin.append(dbm(fundamental(time, vin)))
        pout.append(dbm(fundamental(time, vout)))
    return compression(pin, pout)


def fit_output(bench, levels):
    say("output pair: side current, output resistance and compression at 1 GHz")
    tones = " ".join(f"{amplitude:.2f}" for amplitude in TONES)
    found = bench.run("model_outpair", ("side_current", "out_cm", "zout"), S2CM=f"{levels['s2_cm']:.6f}", TONES=tones)
    side = found["side_current"]
    if not 0 < found["zout"] < LOAD:
        raise model.FitError(f"the output resistance across the load is {found['zout']:.2f} ohm")
    rout = 1 / (1 / found["zout"] - 1 / LOAD) / 2
    gain, output = tone_compression(bench.folder, TONES)
    limit = 2 * side * rout * (LOAD / 2) / (rout + LOAD / 2)
    amplitude = math.sqrt(2 * LOAD * 1e-3 * 10 ** (output / 10))
    degeneration = model.fit_degeneration(amplitude / limit)
    say(f"  side current {side * 1e3:.3f} mA, back-termination {rout:.2f} ohm, output compression "
        f"{output:.3f} dBm (gain {gain:.3f} dB), degeneration {degeneration:.3f}")
    return {"i3": side, "rout": rout, "deg3": degeneration}, output


def fit(bench):
    first, first_shelf, levels = fit_stage1(bench)
    second, shelves = fit_stage2(bench, levels)
    output, block_p1db = fit_output(bench, levels)
    rise, pole = model.combine_shelves([first_shelf, *shelves])
    say(f"self-heating shelf {rise:.3f} dB up to {pole / 1e6:.2f} MHz")

    parameters = {"gain0_db": first["g1_db"] + second["g2_db"] + second["g3_db"]}
    parameters.update({name: value for name, value in first.items()})
    parameters.update({name: value for name, value in second.items() if name != "g3_db"})
    parameters.update(output)
    parameters.update({"thermal_db": rise, "thermal_hz": pole})
    return parameters, block_p1db


# Model and macro simulations

def gain_table(folder, prefix):
    frequencies, gains = None, []
    for code in range(16):
        table = model.read_table(Path(folder) / f"{prefix}_{code}", 2)
        if frequencies is not None and not np.allclose(table[:, 0], frequencies):
            raise model.FitError(f"code {code} of {prefix} has other frequencies than code 0")
        frequencies = table[:, 0]
        gains.append(table[:, 1])
    return frequencies, np.array(gains)


def simulate_model(bench, parameters, osdi):
    say("model: response at code 0, every code, and compression at 1 GHz")
    testbed = bench.path("model_testbed.sp")
    testbed.write_text(model_testbed(bench.root, parameters))

    # Scale the tones to reach the output pair as in the block run
    drive = 10 ** ((parameters["g1_db"] + parameters["g2_db"]) / 20) * abs(
        model.response(1e9, 1.0, (parameters["z1_hz"], parameters["z2_hz"]),
                       (parameters["p1_hz"], parameters["p1b_hz"], parameters["pbus_hz"], parameters["pz2_hz"],
                        parameters["p2_hz"]))
        * model.shelf(1e9, parameters["thermal_hz"] / 10 ** (parameters["thermal_db"] / 20), parameters["thermal_hz"]))
    scale = 1 / float(drive)
    tones = " ".join(f"{amplitude:.2f}" for amplitude in TONES)
    bench.run("model_model", OSDI=osdi, TESTBED=testbed, VCM=bench.vcm, SCALE=f"{scale:.6g}", TONES=tones)
    data = model.read_table(bench.path("model_response"), 2)
    frequencies, steps = gain_table(bench.folder, "model_steps")
    _, p1db = tone_compression(bench.folder, TONES)
    return data[:, 0], data[:, 1], frequencies, steps, p1db


def simulate_macro(bench):
    say("transistor macro: response at code 0 and at every code")
    bench.run("model_macro", VCM=bench.vcm)
    data = model.read_table(bench.path("macro_response"), 2)
    frequencies, steps = gain_table(bench.folder, "macro_steps")
    return data[:, 0], data[:, 1], frequencies, steps


def compiled_model(root):
    osdi, source = root / OSDI, root / SOURCE
    if not osdi.is_file():
        raise FileNotFoundError(f"{OSDI} is missing; run make model")
    if osdi.stat().st_mtime < source.stat().st_mtime:
        raise FileNotFoundError(f"{OSDI} is older than {SOURCE}; run make model")
    return osdi


def main():
    root = Path.cwd()
    osdi = compiled_model(root)
    folder = work_folder(root, "model")
    header = corner_header(root, folder)
    netlist = leaf_netlist(root, folder)
    vcm = float(os.environ.get("SIGNOFF_VCM") or 1.8)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    say(f"model bench at {corner}, input common mode {vcm:g} V, in {folder}")
    bench = Bench(root, folder, header, netlist, vcm)

    # Fit the blocks and write the parameter file
    parameters, block_p1db = fit(bench)
    model.write_parameters(folder / "model.params", parameters,
                           f"boostif model parameters fitted by benches/model.py at {corner}")
    say(f"wrote {folder / 'model.params'}")

    # Compare the model with the transistor macro
    model_f, model_db, step_f, model_steps, model_p1db = simulate_model(bench, parameters, osdi)
    macro_f, macro_db, macro_step_f, macro_steps = simulate_macro(bench)
    if not np.allclose(step_f, macro_step_f):
        raise model.FitError("the model and the macro were stepped at other frequencies")

    least_model = model.least_gain(model_f, model_db)
    least_macro = model.least_gain(macro_f, macro_db)
    bw_model = model.bandwidth(model_f, model_db)
    bw_macro = model.bandwidth(macro_f, macro_db)
    step, code, column = model.step_difference(model_steps, macro_steps)

    say(f"least gain 1 kHz to 100 MHz: model {least_model:.3f} dB, transistors {least_macro:.3f} dB")
    say(f"bandwidth: model {bw_model / 1e9:.4f} GHz, transistors {bw_macro / 1e9:.4f} GHz")
    say(f"largest step difference at code {code}, {step_f[column] / 1e6:.0f} MHz")
    say(f"output 1 dB compression at 1 GHz: model {model_p1db:.3f} dBm, output pair block {block_p1db:.3f} dBm")
    say(f"gain_error_db = {abs(least_model - least_macro):.4f}")
    say(f"gain_model_db = {least_model:.4f}")
    say(f"gain_transistor_db = {least_macro:.4f}")
    say(f"bw3_error_ghz = {(bw_model - bw_macro) / 1e9:.4f}")
    say(f"step_error_difference_db = {step:.4f}")
    say(f"p1db_error_db = {model_p1db - block_p1db:.4f}")
    say(f"operating_runs = {bench.step}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, model.FitError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

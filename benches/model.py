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
from measure.tones import gains  # noqa: E402

BENCHES = Path(__file__).resolve().parent
OSDI = "build/model/boostif.osdi"
SOURCE = "model/boostif.va"
SHIPPED = "model/boostif_model.spice"
TEMPERATURES = (-40.0, 125.0)
TRIM_CODE = 8
GAIN_STEP = 0.004
TONES = (0.02, 0.04, 0.08, 0.12, 0.16, 0.20, 0.24, 0.28, 0.32, 0.40, 0.50, 0.60)
LOAD = 100.0

# Tones of the transient runs, read after 100 ns of settling (seven time constants of the droop)
THERMAL_TONES = (20e6, 100e6, 300e6)
SETTLED = 100e-9

# ngspice's AC analysis reverses the npn13G2 electrothermal loop, so the transistor side is
# compared with AC only from here up, where AC and transient tones agree within 0.05 dB
AGREEMENT_HZ = 500e6
TOP_HZ = 2e9

# Conditions for the temperature, supply and common-mode terms, kept inside the box
BOX_TEMPERATURES = (-40.0, 27.0, 125.0)
BOX_SUPPLY = (2.25, 2.75)
SUPPLY_STEP = 0.25
STAGE_TERMS = {"stage1": "pole1", "ladder": "poleb", "stage2": "pole2", "stage3": "pole3"}
COMMON_MODE_STEP = 0.1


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

    def run(self, deck, names=(), header=None, **values):
        self.step += 1
        text = fill((BENCHES / f"{deck}.sp").read_text(), HEADER=header or self.header, NETLIST=self.netlist,
                    ROOT=self.root, STEP=self.step, **values)
        return ngspice.run(text, self.folder, self.step, names, name=f"{deck}_{self.step}")

    def path(self, name):
        return self.folder / name

    def tone_gains(self, name, columns):
        """Complex gains at THERMAL_TONES between pairs of columns of a wrdata file of differences."""
        table = model.read_table(self.path(name), 2 * columns)
        time = table[:, 0]
        return [np.array(gains(time, table[:, 2 * k - 1], table[:, 2 * k + 1], THERMAL_TONES, start=SETTLED))
                for k in range(1, columns)]


def db(value):
    return 20 * math.log10(abs(value))


# Block simulations and fits

def stage_droop(name, dc_gain, found, tone_gains):
    """(droop in dB, pole in Hz) of one stage from its DC gain, its tones and its AC band shape."""
    shape = model.high_shape(found)
    if np.sign(dc_gain) != np.sign(found["gain"]):
        raise model.FitError(f"the {name}'s DC gain and its AC gain have opposite signs")
    droop, pole, worst = model.fit_droop(dc_gain, THERMAL_TONES, tone_gains, shape, shape_misfit_db=found["worst_db"])
    tones = ", ".join(f"{db(gain):.3f}" for gain in tone_gains)
    say(f"  {name}: DC {db(dc_gain):.3f} dB, tones {tones} dB, droop {droop:+.3f} dB through "
        f"{pole / 1e6:.2f} MHz, misfit {worst:.3f} dB")
    return droop, pole


def stage1_offset(bench):
    """Offset and trim step referred to the input, from the temperature sweeps of the first deck."""
    sweeps = {}
    for setting in ("untrimmed", "gain", "trimmed"):
        cold = model.read_table(bench.path(f"model_{setting}_cold"), 4)
        hot = model.read_table(bench.path(f"model_{setting}_hot"), 4)
        sweeps[setting] = np.vstack((cold[::-1], hot[1:]))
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
    return {"vos": vos, "vos_tc": vos_tc, "trim_lsb": lsb, "trim_tc": lsb_tc}


def fit_stage1_levels(bench):
    """Rest levels of the stage outputs alone, for a run that fits nothing."""
    found = bench.run("model_stage1", ("s1_cm", "s2_cm"), VCM=bench.vcm)
    return {"s1_cm": found["s1_cm"], "s2_cm": found["s2_cm"]}


def fit_stage1(bench):
    say("input pair into the ladder and the gain pair: operating point, DC gains, tones, AC above the "
        "thermal corner, offset and trim")
    found = bench.run("model_stage1", ("s1_cm", "s2_cm", "stage1_dc", "ladder_dc", "gain2_dc"), VCM=bench.vcm)
    levels = {"s1_cm": found["s1_cm"], "s2_cm": found["s2_cm"]}
    frequencies, (stage1, ladder) = model.read_complex(bench.path("model_stage1"), 2)
    pair = model.fit_stage(frequencies, stage1, (2.5e9,), (1.5e9, 6e9))
    bus = model.fit_response(frequencies, ladder, (), (2e9,))
    say(f"  input pair band: zero {pair['zeros'][1] / 1e9:.3f} GHz, poles {pair['poles'][1] / 1e9:.3f} and "
        f"{pair['poles'][2] / 1e9:.3f} GHz, misfit {pair['worst_db']:.3f} dB")
    say(f"  ladder at code 0: DC {db(found['ladder_dc']):.3f} dB, bus pole {bus['poles'][0] / 1e9:.3f} GHz, "
        f"misfit {bus['worst_db']:.3f} dB")
    stage1_tones, _, gain2_tones = bench.tone_gains("model_stage1_tones", 4)
    shelf = stage_droop("input pair", found["stage1_dc"], pair, stage1_tones)

    parameters = {"g1_db": db(found["stage1_dc"] * found["ladder_dc"]), "z1_hz": pair["zeros"][1],
                  "p1_hz": pair["poles"][1], "p1b_hz": pair["poles"][2], "pbus_hz": bus["poles"][0]}
    parameters.update(stage1_offset(bench))
    shapes = {"stage1": model.high_shape(pair), "ladder": lambda f: model.response(f, 1.0, (), bus["poles"])}
    return parameters, shelf, levels, shapes, (found["gain2_dc"], gain2_tones)


def fit_stage2(bench, levels, gain2_loaded):
    say("ladder, gain pair and output pair: DC gains, tones, AC above the thermal corner and the loss of every code")
    found = bench.run("model_stage2", ("gain2_dc", "gain3_dc"), S1CM=f"{levels['s1_cm']:.6f}",
                      S2CM=f"{levels['s2_cm']:.6f}")
    frequencies, (_, stage2, stage3) = model.read_complex(bench.path("model_stage2"), 3)
    gain = model.fit_stage(frequencies, stage2, (0.6e9,), (1.2e9, 4e9))
    output = model.fit_stage(frequencies, stage3, (8e9,), (10e9, 12e9))
    for name, fitted in (("gain pair", gain), ("output pair", output)):
        say(f"  {name} band: zero {fitted['zeros'][1] / 1e9:.3f} GHz, poles {fitted['poles'][1] / 1e9:.3f} and "
            f"{fitted['poles'][2] / 1e9:.3f} GHz, misfit {fitted['worst_db']:.3f} dB")
    gain2_tones, gain3_tones = bench.tone_gains("model_stage2_tones", 3)

    # The gain pair's DC gain and droop come from the first deck, where the ladder drives it
    gain2_dc, gain2_loaded_tones = gain2_loaded
    say(f"  gain pair DC gain {db(gain2_dc):.3f} dB behind the ladder, {db(found['gain2_dc']):.3f} dB behind "
        f"the copy of the input pair's load")
    shelves = [stage_droop("gain pair", gain2_dc, gain, gain2_loaded_tones),
               stage_droop("output pair", found["gain3_dc"], output, gain3_tones)]

    # Loss of each code against code 0
    losses = []
    for code in range(16):
        table = model.read_table(bench.path(f"model_ladder_{code}"), 3)
        losses.append(-20 * math.log10(math.hypot(table[0, 1], table[0, 2])))
    attenuation = {f"att{code}_db": losses[code] - losses[0] for code in range(1, 16)}
    say("  attenuation " + " ".join(f"{value:.3f}" for value in attenuation.values()) + " dB")

    parameters = {"g2_db": db(gain2_dc), "z2_hz": gain["zeros"][1], "pz2_hz": gain["poles"][1],
                  "p2_hz": gain["poles"][2], "g3_db": db(found["gain3_dc"]), "z3_hz": output["zeros"][1],
                  "pz3_hz": output["poles"][1], "p3_hz": output["poles"][2], **attenuation}
    shapes = {"stage2": model.high_shape(gain), "stage3": model.high_shape(output)}
    return parameters, shelves, shapes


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


def conditions(temperature, supply, vcm):
    """(dtemp, dvdd, dvcm) of the fitted condition and of each step away from it inside the box."""
    rows = [(0.0, 0.0, 0.0)]
    rows += [(other - temperature, 0.0, 0.0) for other in BOX_TEMPERATURES if abs(other - temperature) > 1]
    rows += [(0.0, step, 0.0) for step in (-SUPPLY_STEP, SUPPLY_STEP)
             if BOX_SUPPLY[0] - 1e-9 <= supply + step <= BOX_SUPPLY[1] + 1e-9]
    rows += [(0.0, 0.0, step) for step in (-COMMON_MODE_STEP, COMMON_MODE_STEP)]
    return rows


def response_change(response, nominal):
    """How a stage's magnitude relative to its first frequency moved against the fitted condition."""
    moved, base = np.abs(response), np.abs(nominal)
    return (moved / moved[0]) / (base / base[0])


def fit_terms(bench, shapes, temperature, supply):
    """Temperature, supply and common-mode terms of the gain, droop, side current and poles.

    Each condition runs the block chain once: DC gains from a dc sweep, the band from AC at
    200 MHz and above, where AC is right, and the side current. The droop moves as the DC gain
    over the 200 MHz gain of the three pairs does. Also returns the DC gain of each stage in
    place at the fitted condition: input pair, ladder at code 0, gain pair, output pair."""
    say("block chain at steps of temperature, supply and common mode: DC gains, band and side current")
    header = bench.header.read_text()
    rows, figures = conditions(temperature, supply, bench.vcm), []
    for dtemp, dvdd, dvcm in rows:
        path = bench.path(f"header_{bench.step + 1}.spice")
        path.write_text(ngspice.retarget(header, temp=f"{temperature + dtemp:g}", vdd=f"{supply + dvdd:g}"))
        name = f"model_terms_{bench.step + 1}"
        found = bench.run("model_terms", ("side_current", "stage1_dc", "ladder_dc", "gain2_dc", "gain3_dc"),
                          header=path, VCM=f"{bench.vcm + dvcm:g}", NAME=name)
        frequencies, responses = model.read_complex(bench.path(name), 4)
        dc = [found["stage1_dc"], found["ladder_dc"], found["gain2_dc"], found["gain3_dc"]]
        if not figures:
            in_place = dc
        droop = sum(db(dc[k]) - db(responses[k][0]) for k in (0, 2, 3))
        figures.append((sum(db(value) for value in dc), droop, math.log(found["side_current"]), responses))
        say(f"  {temperature + dtemp:6.1f} C, {supply + dvdd:.2f} V, vcm {bench.vcm + dvcm:.2f} V: DC gain "
            f"{figures[-1][0]:.3f} dB, DC over 200 MHz {droop:+.3f} dB, side current "
            f"{found['side_current'] * 1e3:.3f} mA")

    # Fit each figure's move against the fitted condition
    nominal = figures[0]
    terms = {}
    for name, index in (("gain", 0), ("droop", 1), ("i3", 2)):
        tc1, tc2, per_vdd, per_vcm = model.condition_terms(rows, [row[index] - nominal[index] for row in figures])
        terms.update({f"{name}_tc1": tc1, f"{name}_tc2": tc2, f"{name}_vdd": per_vdd})
        if name != "i3":
            terms[f"{name}_vcm"] = per_vcm

    # Each stage's band move gives one scale on its corners; a stage whose band the steps barely
    # move within 3.2 GHz (the output pair) may give none, and keeps its corners
    for index, (name, shape) in enumerate(shapes.items()):
        try:
            scales = [math.log(model.pole_scale(frequencies, response_change(row[3][index], nominal[3][index]), shape))
                      for row in figures]
            found = model.condition_terms(rows, scales)
        except model.FitError as error:
            say(f"  {name}: no corner scale ({error}); its corners stay fixed")
            found = (0.0, 0.0, 0.0, 0.0)
        terms.update(dict(zip((f"{STAGE_TERMS[name]}_{term}" for term in ("tc1", "tc2", "vdd", "vcm")), found)))
    say("  terms " + " ".join(f"{name}={value:.4g}" for name, value in terms.items()))
    return terms, in_place


def fit(bench, temperature, supply):
    first, first_shelf, levels, shapes, gain2_loaded = fit_stage1(bench)
    second, shelves, more_shapes = fit_stage2(bench, levels, gain2_loaded)
    shapes.update(more_shapes)
    output, block_p1db = fit_output(bench, levels)

    # One droop for the chain; combine_shelves takes (zero, pole) pairs and gives the rise
    pairs = [(pole * 10 ** (droop / 20), pole) for droop, pole in [first_shelf, *shelves]]
    rise, pole = model.combine_shelves(pairs)
    say(f"self-heating droop of the chain {-rise:+.3f} dB through {pole / 1e6:.2f} MHz")

    terms, in_place = fit_terms(bench, shapes, temperature, supply)

    # The DC gains of the stages in place, each loaded by the next as in the macro
    say(f"DC gains in place: input pair and ladder {db(in_place[0] * in_place[1]):.3f} dB, gain pair "
        f"{db(in_place[2]):.3f} dB, output pair {db(in_place[3]):.3f} dB; alone {first['g1_db']:.3f}, "
        f"{second['g2_db']:.3f} and {second['g3_db']:.3f} dB")
    first["g1_db"] = db(in_place[0] * in_place[1])
    second["g2_db"] = db(in_place[2])
    second["g3_db"] = db(in_place[3])

    parameters = {"gain0_db": first["g1_db"] + second["g2_db"] + second["g3_db"]}
    parameters.update(first)
    parameters.update({name: value for name, value in second.items() if name != "g3_db"})
    parameters.update(output)
    parameters.update({"droop_db": -rise, "droop_hz": pole, "tnom": temperature, "vdd_nom": supply,
                       "vcm_nom": bench.vcm})
    parameters.update(terms)
    return parameters, block_p1db


# Model and macro simulations

def shipped_parameters(path):
    """The defaults of the shipped subcircuit, read from its parameter lines."""
    text = Path(path).read_text()
    head = text[:text.index("\nnmodel")] if "\nnmodel" in text else ""
    found = {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)(?=\s|$)", head)}
    if "g1_db" not in found:
        raise model.FitError(f"{path} sets no model parameters")
    return found


def tone_scale(parameters):
    """Input amplitude over output-pair drive at 1 GHz, code 0, from the model's parameters."""
    drive = 10 ** ((parameters["g1_db"] + parameters["g2_db"]) / 20) * abs(
        model.response(1e9, 1.0, (parameters["z1_hz"], parameters["z2_hz"]),
                       (parameters["p1_hz"], parameters["p1b_hz"], parameters["pbus_hz"], parameters["pz2_hz"],
                        parameters["p2_hz"]))
        * model.droop_response(1e9, parameters["droop_db"], parameters["droop_hz"]))
    return 1 / float(drive)


def simulate_model(bench, parameters, osdi, operating=None):
    """The model's figures; operating holds instance settings beyond the parameters (vdd_op and
    vcm_op for the shipped model away from its fitted condition)."""
    say("model: every code at DC and from 500 MHz, tones at code 0, compression at 1 GHz")
    testbed = bench.path("model_testbed.sp")
    testbed.write_text(model_testbed(bench.root, {**parameters, **(operating or {})}))
    scale = tone_scale(parameters or shipped_parameters(bench.root / SHIPPED))
    tones = " ".join(f"{amplitude:.2f}" for amplitude in TONES)
    bench.run("model_model", OSDI=osdi, TESTBED=testbed, VCM=bench.vcm, SCALE=f"{scale:.6g}", TONES=tones)
    low = np.array([model.read_table(bench.path(f"model_low_{frequency}"), 2)[0, 1]
                    for frequency in ("1e3", "20e6", "100e6", "300e6")])
    dc = np.array([model.read_table(bench.path(f"model_dc_{code}"), 2)[0, 1] for code in range(16)])
    codes = [model.read_table(bench.path(f"model_codes_{code}"), 2) for code in range(16)]
    _, p1db = tone_compression(bench.folder, TONES)
    return low, dc, codes, p1db


def simulate_macro(bench):
    say("transistor macro: DC gain and AC from 500 MHz at every code, tones at code 0")
    found = bench.run("model_macro", [f"dc{code}" for code in range(16)], VCM=bench.vcm)
    table = model.read_table(bench.path("macro_tones"), 4)
    tones = gains(table[:, 0], table[:, 1], table[:, 3], THERMAL_TONES, start=SETTLED)
    low = np.array([found["dc0"], *(db(value) for value in tones)])
    codes = [model.read_table(bench.path(f"macro_codes_{code}"), 2) for code in range(16)]
    dc = np.array([found[f"dc{code}"] for code in range(16)])
    return low, codes, dc


def compiled_model(root):
    osdi, source = root / OSDI, root / SOURCE
    if not osdi.is_file():
        raise FileNotFoundError(f"{OSDI} is missing; run make model")
    if osdi.stat().st_mtime < source.stat().st_mtime:
        raise FileNotFoundError(f"{OSDI} is older than {SOURCE}; run make model")
    return osdi


def compare(model_low, model_dc, model_codes, macro_low, macro_codes, macro_dc, model_p1db, block_p1db):
    """Print the model's figures against the transistors'."""
    for code in range(16):
        if not np.allclose(model_codes[code][:, 0], macro_codes[code][:, 0]):
            raise model.FitError(f"the model and the macro were swept at other frequencies at code {code}")
    frequencies = macro_codes[0][:, 0]
    band = (frequencies >= AGREEMENT_HZ * (1 - 1e-9)) & (frequencies <= TOP_HZ * (1 + 1e-9))
    model_high = np.array([model_codes[code][:, 1] for code in range(16)])
    macro_high = np.array([macro_codes[code][:, 1] for code in range(16)])
    if model_high.shape != macro_high.shape:
        raise model.FitError("the model's and the macro's code sweeps differ in length")

    # Least gain from DC to 100 MHz at code 0, as the gain row takes it
    thermal = [0, 1, 2]
    least_model, least_macro = float(np.min(model_low[thermal])), float(np.min(macro_low[thermal]))

    # Worst error over every code: DC and AC from the agreement frequency, and the tones at code 0
    errors = np.abs(model_high[:, band] - macro_high[:, band])
    worst_high = float(np.max(errors))
    worst_code, worst_column = np.unravel_index(int(np.argmax(errors)), errors.shape)
    worst_dc = float(np.max(np.abs(model_dc - macro_dc)))
    worst_tones = float(np.max(np.abs(model_low[1:] - macro_low[1:])))
    worst = max(worst_high, worst_dc, worst_tones)

    # Largest gain and band edge of the whole response at code 0
    peak_model = max(float(np.max(model_low)), float(np.max(model_high[0])))
    peak_macro = max(float(np.max(macro_low)), float(np.max(macro_high[0])))
    bw_model = model.band_edge(frequencies, model_high[0], peak_model)
    bw_macro = model.band_edge(frequencies, macro_high[0], peak_macro)

    # Steps of every code at DC and from the agreement frequency to 1 GHz
    steps = frequencies <= 1e9 * (1 + 1e-9)
    model_steps = np.column_stack((model_dc, model_high[:, band & steps]))
    macro_steps = np.column_stack((macro_dc, macro_high[:, band & steps]))
    step, code, column = model.step_difference(model_steps, macro_steps)

    labels = ["DC"] + [f"{tone / 1e6:.0f} MHz" for tone in THERMAL_TONES]
    say("code 0: " + ", ".join(f"{label} model {m:.3f} dB, transistors {t:.3f} dB"
                               for label, m, t in zip(labels, model_low, macro_low)))
    say(f"droop DC to 100 MHz: model {model_low[0] - model_low[2]:.3f} dB, transistors "
        f"{macro_low[0] - macro_low[2]:.3f} dB")
    say(f"worst error: every code at DC {worst_dc:.3f} dB, tones at code 0 {worst_tones:.3f} dB, every code from "
        f"{AGREEMENT_HZ / 1e6:.0f} MHz to {TOP_HZ / 1e9:g} GHz {worst_high:.3f} dB (code {worst_code}, "
        f"{frequencies[band][worst_column] / 1e6:.0f} MHz)")
    say(f"bandwidth 3 dB under the largest gain: model {bw_model / 1e9:.4f} GHz, transistors {bw_macro / 1e9:.4f} GHz")
    say(f"largest step difference at code {code}, {'DC' if column == 0 else 'AC'}")
    say(f"output 1 dB compression at 1 GHz: model {model_p1db:.3f} dBm, output pair block {block_p1db:.3f} dBm")
    say(f"gain_error_db = {abs(least_model - least_macro):.4f}")
    say(f"gain_model_db = {least_model:.4f}")
    say(f"gain_transistor_db = {least_macro:.4f}")
    say(f"dc_gain_error_db = {model_low[0] - macro_low[0]:.4f}")
    say(f"worst_error_db = {worst:.4f}")
    say(f"bw3_error_ghz = {(bw_model - bw_macro) / 1e9:.4f}")
    say(f"step_error_difference_db = {step:.4f}")
    say(f"p1db_error_db = {model_p1db - block_p1db:.4f}")


def main():
    root = Path.cwd()
    osdi = compiled_model(root)
    folder = work_folder(root, "model")
    header = corner_header(root, folder)
    netlist = leaf_netlist(root, folder)
    vcm = float(os.environ.get("SIGNOFF_VCM") or 1.8)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    text = header.read_text()
    temperature = ngspice.header_temperature(text)
    supply = float(re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)[ \t]*$", text)[-1])
    shipped = os.environ.get("BOOSTIF_MODEL_SHIPPED") == "1"
    say(f"model bench at {corner}, {temperature:g} C, {supply:g} V, input common mode {vcm:g} V, in {folder}")
    bench = Bench(root, folder, header, netlist, vcm)

    # Fit the blocks and write the parameter file, or take the shipped model as it is
    operating = None
    if shipped:
        operating = {"vdd_op": supply, "vcm_op": vcm}
        say(f"the shipped model in {SHIPPED} is compared as it is, with no fit, at vdd_op = {supply:g} V and "
            f"vcm_op = {vcm:g} V")
        parameters = {}
        _, block_p1db = fit_output(bench, fit_stage1_levels(bench))
    else:
        parameters, block_p1db = fit(bench, temperature, supply)
        model.write_parameters(folder / "model.params", parameters,
                               f"boostif model parameters fitted by benches/model.py at {corner}")
        say(f"wrote {folder / 'model.params'}")

    # Compare the model with the transistor macro
    model_low, model_dc, model_codes, model_p1db = simulate_model(bench, parameters, osdi, operating)
    macro_low, macro_codes, macro_dc = simulate_macro(bench)
    compare(model_low, model_dc, model_codes, macro_low, macro_codes, macro_dc, model_p1db, block_p1db)
    say(f"operating_runs = {bench.step}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, model.FitError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

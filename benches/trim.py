"""boostif trim bench"""

import math
import os
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import ngspice, trim  # noqa: E402
from measure.bench import corner_header, leaf_netlist, work_folder  # noqa: E402

TEMPLATE = Path(__file__).with_name("trim_op.sp")
# The servo leaves an input error of offset / (1 + 30 x macro gain), under 0.4 % of the reading.
# A gain of 1e3 was tried first; at 125 C its operating point failed to converge.
SERVO_GAIN = 30
INPUT_LIMIT = 0.15
SEARCH_CORNER = dict(process="tt", res="typ", cap="typ", hbt="typ", temp=27, vdd=2.5, params={"vddd": 1.2})
DRIFT_TEMPS = (-40.0, 125.0)
SEARCH_VCM = 1.8
MAX_TEMPERATURE_STEP = 7.0
# Crossings of the box as (vdd, temperature, input common mode); the common mode is linear in vdd between them
CROSSINGS = ((2.75, -40.0, 1.7), (2.25, 125.0, 1.9))
# The output offset is linear in the tap's attenuation, so its largest magnitude is at an end code
BOUNDING_CODES = (0, 15)
# Node voltages near the rest point, for a header's first run; the self-heating HBTs can run away from zero
START = """.nodeset v(xdut.tailgate)=0.9 v(xdut.xbias.rep)=1.74 v(null)=0 v(xdut.makeup)={vdd-0.61}
.nodeset v(xdut.s1p)={vdd-0.59} v(xdut.s1n)={vdd-0.59} v(xdut.busp)={vdd-0.59} v(xdut.busn)={vdd-0.59}
.nodeset v(xdut.s2p)={vdd-0.55} v(xdut.s2n)={vdd-0.55} v(outp)={vdd-0.2} v(outn)={vdd-0.2}
.nodeset v(xdut.xcmloop.error)={vdd-0.8} v(xdut.xoutbuf.ka)={vdd-0.78} v(xdut.xoutbuf.kb)={vdd-0.78}"""


NOMINAL = "nominal"
OP_READ = """let vin = v(null)
let vout = v(outp) - v(outn)
let vin_first = v(null)
let vdd_last = v(vdd)
let vcm_last = v(cm)"""
# A sweep reaches a hot or cold point from a converged 27 C one; its last point is the reading
SWEEP_READ = """let last = length(v(null)) - 1
let vin = v(null)[last]
let vout = v(outp)[last] - v(outn)[last]
let vin_first = v(null)[0]
let vdd_last = v(vdd)[last]
let vcm_last = v(cm)[last]"""


def say(text):
    print(text, flush=True)


class Macro:
    """Operating points of boostif_analog, each its own ngspice run."""

    def __init__(self, root, folder, netlist, search=None):
        self.root = Path(root).resolve()
        self.search = Path(search).resolve() if search else None
        self.folder = Path(folder)
        self.netlist = Path(netlist).resolve()
        self.template = TEMPLATE.read_text()
        self.step = 0
        self.nodesets = {}
        self.latest = None

    def deck(self, header, gain=0, sign=0, magnitude=0, servo=True, prints="", save=None, start=START,
             analysis="op", cm_slope=0.0, vdd_slope=0.0):
        if not (0 <= gain <= 15 and sign in (0, 1) and 0 <= magnitude <= 31):
            raise ValueError(f"no such code: gain {gain}, sign {sign}, magnitude {magnitude}")
        high, low = "{vddd}", "0"
        header = Path(header).resolve()
        fill = {"HEADER": str(header), "NETLIST": str(self.netlist), "ROOT": str(self.root),
                "SERVO": f"{SERVO_GAIN:g}" if servo else "0", "PRINTS": prints, "STEP": str(self.step),
                "NODESET": start, "ANALYSIS": analysis, "READ": OP_READ if analysis == "op" else SWEEP_READ,
                "CMSLOPE": f"{cm_slope:.6g}", "VDDSLOPE": f"{vdd_slope:.6g}",
                "SAVE": f"wrnodev {save}" if save else "",
                "SIGN": high if sign else low}

        # Select one tap, tap 15 by pulling its active-low input down
        for tap in range(15):
            fill[f"SEL{tap}"] = high if tap == gain else low
        fill["SEL15"] = low if gain == 15 else high
        for bit in range(5):
            fill[f"MAG{bit}"] = high if magnitude >> bit & 1 else low

        return re.sub(r"@(\w+)@", lambda match: fill[match[1]], self.template)

    def starts(self, code):
        """Starting points to try in turn: the 27 C solution of this code, the latest one, the rest point,
        and last the solution without mismatch."""
        found = []
        for nodeset in (self.nodesets.get(code), self.latest):
            if nodeset and f".include {nodeset}" not in found:
                found.append(f".include {nodeset}")
        return found + [START, NOMINAL]

    def nominal_start(self, header):
        """Node voltages of the circuit without mismatch at 27 C, a start for a sample whose own
        operating point fails from the rest point."""
        path = self.folder / "header_nominal.spice"
        path.write_text(ngspice.nominal(ngspice.retarget(Path(header).read_text(), **SEARCH_CORNER)))
        self.solve(path, 0, 0, 0, False, "", (), START, "op", (0.0, 0.0))
        return f".include {self.latest}"

    def run(self, header, gain=0, sign=0, magnitude=0, servo=True, prints="", names=(), analysis="op", slopes=(0.0, 0.0)):
        """One operating point, or the last point of a DC sweep that starts at 27 C.

        Each try starts from a converged 27 C solution when there is one. A servo run from the rest
        point is preceded by one with the servo off, because from far away Newton often fails, or
        finds the false null, while the servo already demands a null. A hot operating point found
        directly needs gmin stepping and takes four times as long as a temperature sweep from 27 C,
        so readings away from 27 C are sweeps. Only a run that fails from every start is a failure.
        """
        header = Path(header).resolve()
        code = (gain, sign, magnitude)
        errors = []
        for start in self.starts(code):
            try:
                far = start in (START, NOMINAL)
                if start == NOMINAL:
                    start = self.nominal_start(header)
                if far and servo:
                    self.solve(self.search or header, gain, sign, magnitude, False, "", (), start, "op", (0.0, 0.0))
                    start = f".include {self.latest}"
                return self.solve(header, gain, sign, magnitude, servo, prints, names, start, analysis, slopes)
            except ngspice.SimulationError as error:
                errors.append(str(error))
                say(f"  step {self.step} failed, trying another start: {error}")
        raise ngspice.SimulationError(f"no start converged at {code}: " + " | ".join(errors))

    def solve(self, header, gain, sign, magnitude, servo, prints, names, start, analysis, slopes):
        self.step += 1
        name = f"op{self.step:03d}"
        deck = self.deck(header, gain, sign, magnitude, servo, prints, f"{name}.ic", start, analysis, *slopes)
        found = ngspice.run(deck, self.folder, self.step, ("vin", "vout", "vin_first", "vdd_last", "vcm_last", *names),
                            name=name)

        # Keep the node voltages of a 27 C operating point as the start of later runs
        if analysis != "op" or ngspice.header_temperature(header.read_text()) != 27.0:
            return found
        lines = re.findall(r"(?m)^\.ic\s+(v\([^)]+\))\s*=\s*(\S+)\s*$", (self.folder / f"{name}.ic").read_text())
        if not lines:
            raise ngspice.SimulationError(f"step {self.step} saved no node voltages")
        nodeset = self.folder / f"{name}_nodeset.spice"
        nodeset.write_text(f"* node voltages of step {self.step}\n" + "".join(f".nodeset {node}={value}\n" for node, value in lines))
        self.latest = nodeset
        if servo:
            self.nodesets[gain, sign, magnitude] = nodeset
        return found

    def offset(self, header, gain=0, sign=0, magnitude=0, analysis="op", slopes=(0.0, 0.0)):
        """Input-referred offsets in volts at the first and last point: minus the input that nulls the output."""
        found = self.run(header, gain, sign, magnitude, analysis=analysis, slopes=slopes)
        for value in (found["vin"], found["vin_first"]):
            if abs(value) > INPUT_LIMIT:
                raise ngspice.SimulationError(f"step {self.step}: the servo settled at {value:.3f} V, "
                                              "beyond any real offset (a false null)")
        return -found["vin_first"], -found["vin"], found

    def output(self, header, gain, sign=0, magnitude=0, analysis="op"):
        """Differential output DC in volts at one gain code, inputs at common mode."""
        return self.run(header, gain, sign, magnitude, servo=False, analysis=analysis)["vout"]


def temperature_sweep(end, start=27.0):
    """A DC temperature sweep from start to end in steps of at most 7 K, or an op when they are equal."""
    if abs(end - start) < 1e-9:
        return "op"
    count = max(1, math.ceil(abs(end - start) / MAX_TEMPERATURE_STEP))
    return f"dc temp {start:g} {end:g} {(end - start) / count:.6g}"


def main():
    every_code = "--every-code" in sys.argv[1:]
    root = Path.cwd()
    folder = work_folder(root, "trim")
    header = corner_header(root, folder)
    typical = folder / "header_search.spice"
    macro = Macro(root, folder, leaf_netlist(root, folder), typical)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    say(f"trim bench at {corner}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}, in {folder}")

    # Write the search header: typical models, 2.5 V, 27 C, same seed
    text = header.read_text()
    typical.write_text(ngspice.retarget(text, **SEARCH_CORNER))
    at_search = same_lines(typical.read_text(), text)
    if at_search:
        header = typical
    temperature = ngspice.header_temperature(header.read_text())

    # Search the code at tt
    def reading(sign, magnitude):
        value = macro.offset(typical, 0, sign, magnitude)[1]
        say(f"  search: sign {sign} magnitude {magnitude:2d}: {value * 1e3:+.4f} mV")
        return value

    found = trim.search(reading)
    held = (found.sign, found.magnitude)
    say(f"  code found: sign {found.sign} magnitude {found.magnitude}, residual {found.residual * 1e3:+.4f} mV")

    # Hold the code from 27 C to each end at the corner process and supply
    offsets = {}
    for end in sorted({*DRIFT_TEMPS, temperature} - {27.0}):
        first, last, _ = macro.offset(header, 0, *held, analysis=temperature_sweep(end))
        offsets.setdefault(27.0, first)
        offsets[end] = last
        say(f"  trimmed offset at {end:g} C: {last * 1e3:+.4f} mV (27 C: {first * 1e3:+.4f} mV)")
    if 27.0 not in offsets:
        offsets[27.0] = macro.offset(header, 0, *held)[1]
    trimmed = offsets[temperature]
    drift = max(abs(offsets[end] - offsets[27.0]) / abs(end - 27) for end in DRIFT_TEMPS)

    # Read the untrimmed offset at the corner
    if at_search:
        untrimmed = found.readings[0][2]
    else:
        untrimmed = macro.offset(header, 0, 0, 0, analysis=temperature_sweep(temperature))[1]
    say(f"  corner: trimmed {trimmed * 1e3:+.4f} mV, untrimmed {untrimmed * 1e3:+.4f} mV")

    # Read the output offset at the gain codes that bound it
    codes = range(16) if every_code else BOUNDING_CODES
    outputs = {gain: macro.output(header, gain, *held, analysis=temperature_sweep(temperature)) for gain in codes}
    for gain, value in outputs.items():
        say(f"  output offset at gain code {gain:2d}: {value * 1e3:+.4f} mV")
    if every_code:
        inner = max(abs(outputs[gain]) for gain in range(1, 15))
        say(f"  largest inner output offset {inner * 1e3:.4f} mV, at the ends "
            f"{max(abs(outputs[gain]) for gain in BOUNDING_CODES) * 1e3:.4f} mV")

    # Hold the code at both crossings of the box, typical process, from 2.5 V and 27 C
    crossing = []
    if at_search:
        for vdd, celsius, vcm in CROSSINGS:
            slopes = ((vcm - SEARCH_VCM) / (vdd - SEARCH_CORNER["vdd"]), (vdd - SEARCH_CORNER["vdd"]) / (celsius - 27))
            _, value, values = macro.offset(typical, 0, *held, analysis=temperature_sweep(celsius), slopes=slopes)
            if abs(values["vdd_last"] - vdd) > 1e-6 or abs(values["vcm_last"] - vcm) > 1e-6:
                raise ngspice.SimulationError(f"step {macro.step} ended at {values['vdd_last']:.4f} V, "
                                              f"common mode {values['vcm_last']:.4f} V, not at the crossing")
            crossing.append(value)
            say(f"  trimmed offset at {vdd:g} V, {celsius:g} C, common mode {vcm:g} V: {value * 1e3:+.4f} mV")

    # Report
    say(f"vos_trimmed_mv = {abs(trimmed) * 1e3:.6g}")
    say(f"vos_untrimmed_mv = {abs(untrimmed) * 1e3:.6g}")
    say(f"out_offset_max_mv = {max(map(abs, outputs.values())) * 1e3:.6g}")
    say(f"drift_uv_per_c = {drift * 1e6:.6g}")
    if crossing:
        say(f"vos_trimmed_cross_mv = {max(map(abs, crossing)) * 1e3:.6g}")
    say(f"trim_sign = {found.sign}")
    say(f"trim_magnitude = {found.magnitude}")
    say(f"search_residual_mv = {found.residual * 1e3:.6g}")
    say(f"search_readings = {len(found.readings)}")
    say(f"operating_points = {macro.step}")


def same_lines(first, second):
    """True when two headers hold the same lines, blank lines and comments aside."""
    def lines(text):
        return [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    return lines(first) == lines(second)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, trim.TrimError, OSError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)

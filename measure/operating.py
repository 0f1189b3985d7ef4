"""Operating points of the macro"""

import math
import re
from collections import namedtuple
from pathlib import Path

from measure import ngspice

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches/trim_op.sp"

# The servo leaves an input error of offset / (1 + 30 x macro gain), under 0.4 % of the reading.
# A gain of 1e3 was tried first; at 125 C its operating point failed to converge.
SERVO_GAIN = 30
INPUT_LIMIT = 0.15
SEARCH_CORNER = dict(process="tt", res="typ", cap="typ", hbt="typ", temp=27, vdd=2.5, params={"vddd": 1.2})
SEARCH_VCM = 1.8
MAX_TEMPERATURE_STEP = 7.0
WARMING_STEP = 25.0

# Node voltages near the rest point, for a header's first run; the self-heating HBTs can run away from zero
START = """.nodeset v(xdut.tailgate)=0.9 v(xdut.xbias.rep)=1.74 v(null)=0 v(xdut.makeup)={vdd-0.61}
.nodeset v(xdut.s1p)={vdd-0.59} v(xdut.s1n)={vdd-0.59} v(xdut.busp)={vdd-0.59} v(xdut.busn)={vdd-0.59}
.nodeset v(xdut.s2p)={vdd-0.55} v(xdut.s2n)={vdd-0.55} v(outp)={vdd-0.2} v(outn)={vdd-0.2}
.nodeset v(xdut.xcmloop.error)={vdd-0.8} v(xdut.xoutbuf.ka)={vdd-0.78} v(xdut.xoutbuf.kb)={vdd-0.78}"""

NOMINAL = "nominal"
# Nodes that the gain and trim codes set: the code inputs, the level shifters and what they drive
CODE_NODES = re.compile(r"^(d?sel\d+|d?mag\d|d?sign|xdut\.(xls\d+\..*|dx?\d+|tx?\d|tsignb?|g\d+|xdac\.[dc]\d))$")
# One line of a nodeset file that solve() writes: the node's name and its voltage
NODESET_LINE = re.compile(r"^\.nodeset v\(([^)]+)\)\s*=\s*(\S+)\s*$", re.M)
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


def temperature_sweep(end, start=27.0):
    """A DC temperature sweep from start to end in steps of at most 7 K, or an op when they are equal."""
    if abs(end - start) < 1e-9:
        return "op"
    count = max(1, math.ceil(abs(end - start) / MAX_TEMPERATURE_STEP))
    return f"dc temp {start:g} {end:g} {(end - start) / count:.6g}"


def temperature_point(end, start=27.0):
    """The analysis that reads one temperature from the nodesets of a solution at start: a point
    solved directly when it is colder, a sweep in steps of at most 25 K when it is warmer, or an op
    when they are equal.

    Measured on a slow_cold sample from its 27 C solution: -40 C directly takes 18 Newton
    iterations, where a 7 K sweep down falls into gmin stepping and takes about 50 a point; 125 C
    directly fails Newton and needs gmin stepping (about 500 iterations), where a sweep up takes
    about 8 a point. series() falls back to the 7 K sweep when the analysis does not converge.
    """
    if abs(end - start) < 1e-9:
        return "op"
    if end < start:
        return f"dc temp {end:g} {end:g} 1"
    count = max(1, math.ceil((end - start) / WARMING_STEP))
    return f"dc temp {start:g} {end:g} {(end - start) / count:.6g}"


def swept(analysis):
    """The 7 K temperature sweep from 27 C in place of a temperature_point() analysis, or None when
    the analysis is no such point or is that sweep already."""
    words = analysis.split()
    if words[:2] != ["dc", "temp"] or len(words) != 5:
        return None
    sweep = temperature_sweep(float(words[3]))
    return None if sweep == analysis.strip() else sweep


def single(analysis):
    """True for an analysis of one point, whose vectors ngspice keeps as scalars."""
    if analysis == "op":
        return True
    words = analysis.split()
    return words[:2] == ["dc", "temp"] and len(words) == 5 and words[2] == words[3]


Reading = namedtuple("Reading", "first last vcm vdd")


def signed(sign, magnitude):
    """The trim code as one signed number, in which the correction is about linear."""
    return magnitude if sign else -magnitude


def node_voltages(path):
    """The node voltages of a nodeset file by node name."""
    return {node: float(value) for node, value in NODESET_LINE.findall(Path(path).read_text())}


def last_analysis(analysis):
    """The last analysis command of a control block's lines."""
    commands = [line.strip() for line in analysis.splitlines() if line.strip().split()[:1] in (["op"], ["dc"])]
    return commands[-1] if commands else ""


class Macro:
    """Operating points of boostif_analog, each its own ngspice run."""

    def __init__(self, root, folder, netlist, search=None, template=TEMPLATE):
        self.root = Path(root).resolve()
        self.search = Path(search).resolve() if search else None
        self.folder = Path(folder)
        self.netlist = Path(netlist).resolve()
        self.template = Path(template).read_text()
        self.step = 0
        self.nodesets = {}
        self.latest = None
        self.recent = {}
        self.solved = {}

    def deck(self, header, gain=0, sign=0, magnitude=0, servo=True, prints="", save=None, start=START,
             analysis="op", cm_slope=0.0, vdd_slope=0.0, offset=0.0, vcm=SEARCH_VCM):
        if not (0 <= gain <= 15 and sign in (0, 1) and 0 <= magnitude <= 31):
            raise ValueError(f"no such code: gain {gain}, sign {sign}, magnitude {magnitude}")
        if not math.isfinite(offset):
            raise ValueError(f"input offset {offset!r} is not a number")
        high, low = "{vddd}", "0"
        header = Path(header).resolve()
        fill = {"HEADER": str(header), "NETLIST": str(self.netlist), "ROOT": str(self.root),
                "SERVO": f"{SERVO_GAIN:g}" if servo else "0", "PRINTS": prints, "STEP": str(self.step),
                "NODESET": start, "ANALYSIS": analysis,
                "READ": OP_READ if single(last_analysis(analysis)) else SWEEP_READ,
                "CMSLOPE": f"{cm_slope:.6g}", "VDDSLOPE": f"{vdd_slope:.6g}", "SOURCE": "rsp sp inp 50",
                "SAVE": f"wrnodev {save}" if save else "", "VCM": f"{vcm:.6g}",
                "SIGN": high if sign else low}

        # Put a known input offset in series with inp; without one the deck stays as the benches had it
        if offset:
            fill["SOURCE"] = f"* known input offset\nvoffset so sp {offset:.9g}\nrsp so inp 50"

        # Select one tap, tap 15 by pulling its active-low input down
        for tap in range(15):
            fill[f"SEL{tap}"] = high if tap == gain else low
        fill["SEL15"] = low if gain == 15 else high
        for bit in range(5):
            fill[f"MAG{bit}"] = high if magnitude >> bit & 1 else low

        return re.sub(r"@(\w+)@", lambda match: fill[match[1]], self.template)

    def starts(self, code, header=None, servo=True, offset=0.0):
        """Starting points to try in turn: the 27 C solution of this code, one interpolated between
        the solutions of the nearest trim codes either side, the latest one of this header, the
        latest one at 27 C, the rest point, and last the solution without mismatch."""
        found = []
        between = self.between(code, header, servo, offset)
        for nodeset in (self.nodesets.get(code), between, self.recent.get(header), self.latest):
            if nodeset and f".include {nodeset}" not in found:
                found.append(f".include {nodeset}")
        return found + [START, NOMINAL]

    def between(self, code, header, servo, offset):
        """Node voltages interpolated in the signed trim code between the operating points of the same
        header, gain code, servo and input offset at the nearest trim codes below and above this
        one, without the nodes that the codes set; None when either side has no solution yet.

        The analog node voltages move nearly in proportion to the trim current. In the search at tt,
        magnitude 8 from the solution at 16 needed gmin stepping (508 Newton iterations), and from
        the mean of the solutions at 0 and 16 it took 93 iterations, to the same reading within 3 nV.
        """
        gain, sign, magnitude = code
        known = self.solved.get((header, gain, servo, offset), {})
        target = signed(sign, magnitude)
        below = max((value for value in known if value < target), default=None)
        above = min((value for value in known if value > target), default=None)
        if below is None or above is None:
            return None
        share = (target - below) / (above - below)
        low, high = node_voltages(known[below]), node_voltages(known[above])
        path = self.folder / f"op{self.step + 1:03d}_between.spice"
        path.write_text(f"* node voltages {share:.4g} of the way from trim code {below} to {above}\n" + "".join(
            f".nodeset v({node})={value + share * (high[node] - value):.9g}\n" for node, value in low.items()
            if node in high and not CODE_NODES.match(node)))
        return path

    def nominal_start(self, header):
        """Node voltages of the circuit without mismatch at 27 C, a start for a sample whose own
        operating point fails from the rest point."""
        path = self.folder / "header_nominal.spice"
        path.write_text(ngspice.nominal(ngspice.retarget(Path(header).read_text(), **SEARCH_CORNER)))
        self.solve(path, 0, 0, 0, False, "", (), START, "op", (0.0, 0.0))
        return f".include {self.latest}"

    def loosened(self, start):
        """A start without the nodesets of the nodes that the codes set, for a run whose analyses
        change the code. From the nodesets of code 0, gain code 15 at slow_cold and -40 C needed gmin
        stepping (566 Newton iterations for codes 0 and 15); without those nodes it took 138. A run
        that keeps its code converges faster with them (11 iterations against 55), so only runs that
        change the code leave them out."""
        path = Path(start.split(None, 1)[1])
        loose = path.with_name(path.stem + "_loose.spice")
        if not loose.exists():
            kept = []
            for line in path.read_text().splitlines(keepends=True):
                found = NODESET_LINE.match(line)
                if not (found and CODE_NODES.match(found[1])):
                    kept.append(line)
            loose.write_text("".join(kept))
        return f".include {loose}"

    def run(self, header, gain=0, sign=0, magnitude=0, servo=True, prints="", names=(), analysis="op",
            slopes=(0.0, 0.0), offset=0.0, vcm=SEARCH_VCM, loose=False):
        """One operating point, or the last point of the analyses given.

        Each try starts from a converged solution of the same header, or one at 27 C, when there is
        one, without the nodes that the codes set when loose. A servo run from the rest point is
        preceded by one with the servo off, because from far away Newton often fails, or finds the
        false null, while the servo already demands a null. Readings away from 27 C are the analyses
        of temperature_point(). Only a run that fails from every start is a failure.
        """
        header = Path(header).resolve()
        code = (gain, sign, magnitude)
        errors = []
        for start in self.starts(code, header, servo, offset):
            try:
                far = start in (START, NOMINAL)
                if loose and not far:
                    start = self.loosened(start)
                if start == NOMINAL:
                    start = self.nominal_start(header)
                if far and servo:
                    self.solve(self.search or header, gain, sign, magnitude, False, "", (), start, "op", (0.0, 0.0),
                               offset, vcm)
                    start = f".include {self.recent[self.search or header]}"
                return self.solve(header, gain, sign, magnitude, servo, prints, names, start, analysis, slopes, offset,
                                  vcm)
            except ngspice.SimulationError as error:
                errors.append(str(error))
                say(f"  step {self.step} failed, trying another start: {error}")
        raise ngspice.SimulationError(f"no start converged at {code}: " + " | ".join(errors))

    def solve(self, header, gain, sign, magnitude, servo, prints, names, start, analysis, slopes, offset=0.0,
              vcm=SEARCH_VCM):
        self.step += 1
        name = f"op{self.step:03d}"
        deck = self.deck(header, gain, sign, magnitude, servo, prints, f"{name}.ic", start, analysis, *slopes,
                         offset=offset, vcm=vcm)
        found = ngspice.run(deck, self.folder, self.step, ("vin", "vout", "vin_first", "vdd_last", "vcm_last", *names),
                            name=name)

        # Keep the node voltages of an operating point as the start of later runs of its header, and
        # of every later run when it is at 27 C
        if analysis != "op" or vcm != SEARCH_VCM:
            return found
        lines = re.findall(r"(?m)^\.ic\s+(v\([^)]+\))\s*=\s*(\S+)\s*$", (self.folder / f"{name}.ic").read_text())
        if not lines:
            raise ngspice.SimulationError(f"step {self.step} saved no node voltages")
        nodeset = self.folder / f"{name}_nodeset.spice"
        nodeset.write_text(f"* node voltages of step {self.step}\n" + "".join(f".nodeset {node}={value}\n" for node, value in lines))
        self.recent[header] = nodeset
        self.solved.setdefault((header, gain, servo, offset), {})[signed(sign, magnitude)] = nodeset
        if ngspice.header_temperature(header.read_text()) != 27.0:
            return found
        self.latest = nodeset
        if servo:
            self.nodesets[gain, sign, magnitude] = nodeset
        return found

    def offset(self, header, gain=0, sign=0, magnitude=0, analysis="op", slopes=(0.0, 0.0), offset=0.0):
        """Input-referred offsets in volts at the first and last point: minus the input that nulls the output."""
        found = self.run(header, gain, sign, magnitude, analysis=analysis, slopes=slopes, offset=offset)
        for value in (found["vin"], found["vin_first"]):
            if abs(value) > INPUT_LIMIT:
                raise ngspice.SimulationError(f"step {self.step}: the servo settled at {value:.3f} V, "
                                              "beyond any real offset (a false null)")
        return -found["vin_first"], -found["vin"], found

    def series(self, header, cases, servo=True):
        """Several readings in one ngspice run, which saves its start-up for each reading after the first.

        Each case is (name, analysis, gain, sign, magnitude, vcm), optionally followed by the
        (common-mode, supply) slopes that move the sources with temperature to a crossing; the
        sources are altered between the analyses. A case's analysis is 'op', one point of
        temperature_point() or a sweep that starts at 27 C, so each starts from the same nodesets
        as a run of its own. Returns a Reading of each case: its first and last point (the
        input-referred offset with the servo, the differential output without it; the same point
        for a one-point analysis) and the common mode and supply at its last point.
        """
        match = re.search(r"(?im)^\.param\s+vddd\s*=\s*(\S+)[ \t]*$", Path(header).read_text())
        if not match:
            raise ngspice.SimulationError(f"{header} sets no vddd")
        high = float(match[1])
        steps, names, state = [], [], None
        for name, analysis, gain, sign, magnitude, vcm, *slopes in cases:
            if not (0 <= gain <= 15 and sign in (0, 1) and 0 <= magnitude <= 31):
                raise ValueError(f"no such code: gain {gain}, sign {sign}, magnitude {magnitude}")
            cm_slope, vdd_slope = slopes[0] if slopes else (0.0, 0.0)

            # Set the sources that differ from the case before
            levels = {"vcmset": vcm, "vcmslope": cm_slope, "vvddslope": vdd_slope, "vsign": high if sign else 0.0,
                      "vsel15": 0.0 if gain == 15 else high}
            levels.update({f"vsel{tap}": high if tap == gain else 0.0 for tap in range(15)})
            levels.update({f"vmag{bit}": high if magnitude >> bit & 1 else 0.0 for bit in range(5)})
            if state:
                steps.append([f"alter {source} dc = {value:.6g}" for source, value in levels.items()
                              if value != state[source]])
            else:
                steps.append([])
                first = (gain, sign, magnitude, vcm, cm_slope, vdd_slope)
            state = levels
            names += [f"{name}_first", name, f"{name}_vcm", f"{name}_vdd"]

        def script(direct):
            """The control lines of every case: each runs its analysis (or, when not direct, the sweep
            in place of a one-point analysis) and prints its first and last point."""
            lines = []
            reading = "v(null)" if servo else "(v(outp) - v(outn))"
            for alters, (name, analysis, *_) in zip(steps, cases):
                analysis = analysis if direct else swept(analysis) or analysis
                first, index = ("", "") if single(analysis) else ("[0]", "[last]")
                lines += alters + [analysis]
                if index:
                    lines.append("let last = length(v(null)) - 1")
                lines += [f"let {name}_first = {reading}{first}", f"let {name} = {reading}{index}",
                          f"let {name}_vcm = v(cm){index}", f"let {name}_vdd = v(vdd){index}",
                          f"print {name}_first {name} {name}_vcm {name}_vdd"]
            return "\n".join(lines)

        gain, sign, magnitude, vcm, cm_slope, vdd_slope = first
        loose = len({tuple(case[2:5]) for case in cases}) > 1
        try:
            found = self.run(header, gain, sign, magnitude, servo=servo, names=names, analysis=script(True),
                             slopes=(cm_slope, vdd_slope), vcm=vcm, loose=loose)
        except ngspice.SimulationError as error:
            # Reach each point that failed directly by a temperature sweep from 27 C instead
            if script(False) == script(True):
                raise
            say(f"  step {self.step}: the direct points failed ({error}); sweeping from 27 C instead")
            found = self.run(header, gain, sign, magnitude, servo=servo, names=names, analysis=script(False),
                             slopes=(cm_slope, vdd_slope), vcm=vcm, loose=loose)
        readings = {}
        for name, analysis, gain, sign, magnitude, vcm, *slopes in cases:
            if not slopes and abs(found[f"{name}_vcm"] - vcm) > 1e-6:
                raise ngspice.SimulationError(f"step {self.step}: case {name} ended at common mode "
                                              f"{found[name + '_vcm']:.4f} V, not {vcm:g} V")
            values = (found[f"{name}_first"], found[name])
            if servo:
                if max(map(abs, values)) > INPUT_LIMIT:
                    raise ngspice.SimulationError(f"step {self.step}: the servo settled beyond any real offset "
                                                  f"in case {name} (a false null)")
                values = tuple(-value for value in values)
            readings[name] = Reading(*values, found[f"{name}_vcm"], found[f"{name}_vdd"])
        return readings

    def output(self, header, gain, sign=0, magnitude=0, analysis="op", offset=0.0):
        """Differential output DC in volts at one gain code, inputs at common mode."""
        return self.run(header, gain, sign, magnitude, servo=False, analysis=analysis, offset=offset)["vout"]

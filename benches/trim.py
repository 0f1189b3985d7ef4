"""boostif trim bench"""

import os
import re
import sys
import tomllib
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import ngspice, trim  # noqa: E402

TEMPLATE = Path(__file__).with_name("trim_op.sp")
PARENTS = ("boostif_inpair", "boostif_dac", "boostif_analog")
# The servo leaves an input error of offset / (1 + 30 x macro gain), under 0.4 % of the reading.
# A gain of 1e3 was tried first; at 125 C its operating point failed to converge.
SERVO_GAIN = 30
INPUT_LIMIT = 0.15
SEARCH_CORNER = dict(process="tt", res="typ", cap="typ", hbt="typ", temp=27, vdd=2.5, params={"vddd": 1.2})
DRIFT_TEMPS = (-40, 125)
# Node voltages near the rest point, for a header's first run; the self-heating HBTs can run away from zero
START = """.nodeset v(xdut.tailgate)=0.85 v(xdut.xbias.rep)=1.75 v(null)=0
.nodeset v(xdut.s1p)={vdd-0.5} v(xdut.s1n)={vdd-0.5} v(xdut.busp)={vdd-0.5} v(xdut.busn)={vdd-0.5}
.nodeset v(xdut.s2p)={vdd-0.55} v(xdut.s2n)={vdd-0.55} v(outp)={vdd-0.2} v(outn)={vdd-0.2}"""


def say(text):
    print(text, flush=True)


def corner_header(root, folder):
    """The corner's header from signoff, or one written the same way for a run outside signoff."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return Path(given)

    name = os.environ.get("SIGNOFF_CORNER", "tt")
    limits = tomllib.loads((root / "signoff/boostif.limits.toml").read_text())
    corner = next((entry for entry in limits["corner"] if entry["name"] == name), None)
    if corner is None:
        raise ValueError(f"signoff/boostif.limits.toml has no corner {name}")
    seed = os.environ.get("SIGNOFF_SEED") or None
    configuration = root / "signoff/boostif.toml"
    options = tomllib.loads(configuration.read_text()).get("spice", {}).get("options", "") if configuration.exists() else ""
    text = ngspice.kit_header(corner["process"], corner["vdd"], corner["temp"], corner.get("res", "typ"),
                              corner.get("cap", "typ"), corner.get("hbt", "typ"), corner.get("params"), seed, options)
    path = folder / "header.spice"
    path.write_text(f"* {name} seed {seed}\n{text}")
    return path


def leaf_netlist(root, folder):
    """$SIGNOFF_NETLIST, or the leaf cells of cells/ for a run outside signoff."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given)
    leaves = [path for path in sorted((root / "cells").glob("*.spice")) if path.stem not in (*PARENTS, "boostif")]
    path = folder / "cells.spice"
    path.write_text("* leaf cells\n" + "".join(f".include {leaf.resolve()}\n" for leaf in leaves))
    return path


def work_folder(root, bench):
    folder = Path(os.environ.get("SIGNOFF_DIR") or root / "build/bench" / bench)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


class Macro:
    """Operating points of boostif_analog, each its own ngspice run."""

    def __init__(self, root, folder, netlist):
        self.root = Path(root).resolve()
        self.folder = Path(folder)
        self.netlist = Path(netlist).resolve()
        self.template = TEMPLATE.read_text()
        self.step = 0
        self.nodesets = {}
        self.latest = None

    def deck(self, header, gain=0, sign=0, magnitude=0, servo=True, prints="", save=None, start=START):
        if not (0 <= gain <= 15 and sign in (0, 1) and 0 <= magnitude <= 31):
            raise ValueError(f"no such code: gain {gain}, sign {sign}, magnitude {magnitude}")
        high, low = "{vddd}", "0"
        header = Path(header).resolve()
        fill = {"HEADER": str(header), "NETLIST": str(self.netlist), "ROOT": str(self.root),
                "SERVO": f"{SERVO_GAIN:g}" if servo else "0", "PRINTS": prints, "STEP": str(self.step),
                "NODESET": start,
                "SAVE": f"wrnodev {save}" if save else "",
                "SIGN": high if sign else low}

        # Select one tap, tap 15 by pulling its active-low input down
        for tap in range(15):
            fill[f"SEL{tap}"] = high if tap == gain else low
        fill["SEL15"] = low if gain == 15 else high
        for bit in range(5):
            fill[f"MAG{bit}"] = high if magnitude >> bit & 1 else low

        return re.sub(r"@(\w+)@", lambda match: fill[match[1]], self.template)

    def run(self, header, gain=0, sign=0, magnitude=0, servo=True, prints="", names=()):
        """One operating point. Each run starts from the node voltages of the last one on its header.

        A header's first run starts from the last solution on any header, or from a few node
        voltages near the rest point, and its first servo run is preceded by one with the servo
        off, because from far away Newton often fails, or finds the false null, while the servo
        already demands a null. Starting every run from the rest point was tried and was slower:
        at fast_hot it forced gmin stepping at most points, and at 125 C it failed.
        """
        header = Path(header).resolve()
        if servo and header not in self.nodesets:
            self.solve(header, gain, sign, magnitude, False, "", (), self.last(header))
        return self.solve(header, gain, sign, magnitude, servo, prints, names, self.last(header))

    def last(self, header):
        """A nodeset of the last solution on this header, else of the last solution of all."""
        nodeset = self.nodesets.get(header, self.latest)
        return f".include {nodeset}" if nodeset else START

    def solve(self, header, gain, sign, magnitude, servo, prints, names, start):
        self.step += 1
        name = f"op{self.step:03d}"
        deck = self.deck(header, gain, sign, magnitude, servo, prints, save=f"{name}.ic", start=start)
        found = ngspice.run(deck, self.folder, self.step, ("vin", "vout", *names), name=name)

        # Keep the node voltages as the start of the next run
        lines = re.findall(r"(?m)^\.ic\s+(v\([^)]+\))\s*=\s*(\S+)\s*$", (self.folder / f"{name}.ic").read_text())
        if not lines:
            raise ngspice.SimulationError(f"step {self.step} saved no node voltages")
        nodeset = self.folder / f"{name}_nodeset.spice"
        nodeset.write_text(f"* node voltages of step {self.step}\n" + "".join(f".nodeset {node}={value}\n" for node, value in lines))
        self.nodesets[header] = self.latest = nodeset
        return found

    def offset(self, header, gain=0, sign=0, magnitude=0):
        """Input-referred offset in volts: minus the input that nulls the output."""
        found = self.run(header, gain, sign, magnitude)
        if abs(found["vin"]) > INPUT_LIMIT:
            raise ngspice.SimulationError(f"step {self.step}: the servo settled at {found['vin']:.3f} V, "
                                          "beyond any real offset (a false null)")
        return -found["vin"]

    def outputs(self, header, sign=0, magnitude=0):
        """Differential output DC in volts at gain codes 0 to 15, inputs at common mode.

        Each code is its own run. Stepping the codes with alter in one run was tried and took
        longer, because every op after a tap change fell back to gmin stepping.
        """
        return [self.run(header, gain, sign, magnitude, servo=False)["vout"] for gain in range(16)]


def main():
    root = Path.cwd()
    folder = work_folder(root, "trim")
    header = corner_header(root, folder)
    macro = Macro(root, folder, leaf_netlist(root, folder))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    say(f"trim bench at {corner}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}, in {folder}")

    # Write the search header: typical models, 2.5 V, 27 C, same seed
    typical = folder / "header_search.spice"
    typical.write_text(ngspice.retarget(header.read_text(), **SEARCH_CORNER))

    # Search the code at tt
    def reading(sign, magnitude):
        value = macro.offset(typical, 0, sign, magnitude)
        say(f"  search: sign {sign} magnitude {magnitude:2d}: {value * 1e3:+.4f} mV")
        return value

    found = trim.search(reading)
    say(f"  code found: sign {found.sign} magnitude {found.magnitude}, residual {found.residual * 1e3:+.4f} mV")

    # Hold the code at the bench corner
    held = dict(sign=found.sign, magnitude=found.magnitude)
    trimmed = macro.offset(header, 0, **held)
    untrimmed = macro.offset(header, 0)
    say(f"  corner: trimmed {trimmed * 1e3:+.4f} mV, untrimmed {untrimmed * 1e3:+.4f} mV")

    # Read the output offset at every gain code
    outputs = macro.outputs(header, **held)
    for gain, value in enumerate(outputs):
        say(f"  output offset at gain code {gain:2d}: {value * 1e3:+.4f} mV")

    # Take the drift from 27 C to each end at the corner process and supply
    temperature = float(re.search(r"(?im)^\.temp\s+(\S+)", header.read_text())[1])
    offsets = {temperature: trimmed}
    for celsius in (27, *DRIFT_TEMPS):
        if celsius not in offsets:
            moved = folder / f"header_{celsius}c.spice".replace("-", "m")
            moved.write_text(ngspice.retarget(header.read_text(), temp=celsius))
            offsets[celsius] = macro.offset(moved, 0, **held)
            say(f"  trimmed offset at {celsius} C: {offsets[celsius] * 1e3:+.4f} mV")
    drift = max(abs(offsets[end] - offsets[27]) / abs(end - 27) for end in DRIFT_TEMPS)

    # Report
    say(f"vos_trimmed_mv = {abs(trimmed) * 1e3:.6g}")
    say(f"vos_untrimmed_mv = {abs(untrimmed) * 1e3:.6g}")
    say(f"out_offset_max_mv = {max(map(abs, outputs)) * 1e3:.6g}")
    say(f"drift_uv_per_c = {drift * 1e6:.6g}")
    say(f"trim_sign = {found.sign}")
    say(f"trim_magnitude = {found.magnitude}")
    say(f"search_residual_mv = {found.residual * 1e3:.6g}")
    say(f"search_readings = {len(found.readings)}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, trim.TrimError, OSError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)

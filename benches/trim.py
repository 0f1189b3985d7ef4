"""boostif trim bench"""

import os
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import ngspice, trim  # noqa: E402

TEMPLATE = Path(__file__).with_name("trim_op.sp")
PARENTS = ("boostif_inpair", "boostif_dac", "boostif_analog")
NULL_LIMIT = 1e-4
SEARCH_CORNER = dict(process="tt", res="typ", cap="typ", hbt="typ", temp=27, vdd=2.5, params={"vddd": 1.2})
DRIFT_TEMPS = (-40, 125)


def say(text):
    print(text, flush=True)


def corner_header(root):
    """The corner's header from signoff, or one written the same way for a run outside signoff."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return Path(given)

    import tomllib
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    limits = tomllib.loads((root / "signoff/boostif.limits.toml").read_text())
    corner = next((entry for entry in limits["corner"] if entry["name"] == name), None)
    if corner is None:
        raise SystemExit(f"unknown corner {name}")
    seed = os.environ.get("SIGNOFF_SEED") or None
    text = ngspice.kit_header(corner["process"], corner["vdd"], corner["temp"], corner.get("res", "typ"),
                              corner.get("cap", "typ"), corner.get("hbt", "typ"), corner.get("params"), seed)
    path = work_folder(root) / "header.spice"
    path.write_text(f"* {name} seed {seed}\n{text}")
    return path


def leaf_netlist(root):
    """$SIGNOFF_NETLIST, or the leaf cells of cells/ for a run outside signoff."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given)
    leaves = [path for path in sorted((root / "cells").glob("*.spice")) if path.stem not in (*PARENTS, "boostif")]
    path = work_folder(root) / "cells.spice"
    path.write_text("* leaf cells\n" + "".join(f".include {leaf.resolve()}\n" for leaf in leaves))
    return path


def work_folder(root):
    folder = Path(os.environ.get("SIGNOFF_DIR") or root / "build/bench/trim")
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

    def deck(self, header, gain=0, sign=0, magnitude=0, servo=True, prints=""):
        if not (0 <= gain <= 15 and sign in (0, 1) and 0 <= magnitude <= 31):
            raise ValueError(f"no such code: gain {gain}, sign {sign}, magnitude {magnitude}")
        high, low = "{vddd}", "0"
        fill = {"HEADER": str(Path(header).resolve()), "NETLIST": str(self.netlist), "ROOT": str(self.root),
                "SERVO": "1" if servo else "0", "PRINTS": prints, "STEP": str(self.step),
                "SIGN": high if sign else low}

        # Select one tap, tap 15 by pulling its active-low input down
        for tap in range(15):
            fill[f"SEL{tap}"] = high if tap == gain else low
        fill["SEL15"] = low if gain == 15 else high
        for bit in range(5):
            fill[f"MAG{bit}"] = high if magnitude >> bit & 1 else low

        text = re.sub(r"@(\w+)@", lambda match: fill[match[1]], self.template)
        return text

    def run(self, header, gain=0, sign=0, magnitude=0, servo=True, prints="", names=()):
        self.step += 1
        deck = self.deck(header, gain, sign, magnitude, servo, prints)
        return ngspice.run(deck, self.folder, self.step, ("vin", "vout", *names), name=f"op{self.step:03d}")

    def offset(self, header, gain=0, sign=0, magnitude=0):
        """Input-referred offset in volts: minus the input that nulls the output."""
        found = self.run(header, gain, sign, magnitude)
        if abs(found["vout"]) > NULL_LIMIT:
            raise ngspice.SimulationError(f"step {self.step}: the servo left {found['vout'] * 1e3:.3f} mV at the output, "
                                          "so the servo did not null it")
        return -found["vin"]

    def output(self, header, gain=0, sign=0, magnitude=0):
        """Differential output DC in volts with the inputs at common mode."""
        return self.run(header, gain, sign, magnitude, servo=False)["vout"]


def main():
    root = Path.cwd()
    folder = work_folder(root)
    header = corner_header(root)
    macro = Macro(root, folder, leaf_netlist(root))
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
    outputs = []
    for gain in range(16):
        outputs.append(macro.output(header, gain, **held))
        say(f"  output offset at gain code {gain:2d}: {outputs[-1] * 1e3:+.4f} mV")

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

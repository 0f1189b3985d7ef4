"""boostif current density bench"""

import os
import re
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.trim import Macro  # noqa: E402
from measure.bench import PARENTS, corner_header, leaf_netlist, work_folder  # noqa: E402
from measure import ft, ngspice  # noqa: E402

PAIRS = ("xinpair", "xgain2", "xoutbuf")
CHARACTERISATION_VCE = 1.0
BASE_CURRENTS = np.geomspace(0.2e-6, 40e-6, 71)
COLLECTOR_RANGE = (0.45e-3, 5.5e-3)

# mm_ok=0 keeps the unit at its nominal area when the header draws mismatch
SWEEP = """* npn13G2 unit fT sweep
.include {header}
.param ib={first}
vce c 0 {vce}
vc c cx 0
ib 0 b dc {{ib}} ac 1
xq cx b 0 0 npn13G2 Nx=1 mm_ok=0

.control
set numdgt=10
optran 1 1 1 0 1u 0
{points}
echo "step = {step}"
.endc
.end
"""

POINT = """alterparam ib={base:.6e}
reset
op
let ic_{index} = i(vc)
print ic_{index}
ac lin 1 40e9 40e9
let ft_{index} = abs(i(vc)) * 40
print ft_{index}"""


def say(text):
    print(text, flush=True)


class Sweeps:
    """fT of one npn13G2 unit against collector current at a fixed Vce, one ngspice run a sweep."""

    def __init__(self, folder, header):
        self.folder = folder
        self.header = Path(header).resolve()
        self.step = 1000

    def run(self, vce):
        self.step += 1
        points = "\n".join(POINT.format(base=base, index=index) for index, base in enumerate(BASE_CURRENTS))
        deck = SWEEP.format(header=self.header, first=BASE_CURRENTS[0], vce=f"{vce:.4f}", points=points, step=self.step)
        names = [f"{kind}_{index}" for index in range(len(BASE_CURRENTS)) for kind in ("ic", "ft")]
        found = ngspice.run(deck, self.folder, self.step, names, name=f"sweep{self.step}")
        currents = np.array([found[f"ic_{index}"] for index in range(len(BASE_CURRENTS))])
        values = np.array([found[f"ft_{index}"] for index in range(len(BASE_CURRENTS))])

        # Keep the collector currents of interest
        kept = (currents >= COLLECTOR_RANGE[0]) & (currents <= COLLECTOR_RANGE[1])
        if kept.sum() < 10:
            raise ngspice.SimulationError(f"only {kept.sum()} sweep points between {COLLECTOR_RANGE[0] * 1e3:g} "
                                          f"and {COLLECTOR_RANGE[1] * 1e3:g} mA at Vce {vce:.3f} V")
        return currents[kept], values[kept]


def cards(text, folder=None, seen=None):
    """The lines of a netlist, continuations joined and comments dropped, following includes from folder."""
    lines = []
    seen = seen if seen is not None else set()
    for raw in text.splitlines():
        line = re.split(r";|\s\$\s", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        include = re.match(r"\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", line)
        if include and folder is not None:
            path = (Path(folder) / include[1]).resolve()
            if path not in seen:
                seen.add(path)
                lines += cards(path.read_text(), path.parent, seen)
            continue
        lines.append(line)
    return lines


def netlist_cards(path):
    return cards(Path(path).read_text(), Path(path).resolve().parent)


def subcircuits(lines):
    """{name: (ports, [(instance, nodes, model, parameters)])}, with the top level under ''."""
    found = {"": ([], [])}
    current = ""
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word and word != "params:"], [])
        elif words[0] == ".ends":
            current = ""
        elif words[0].startswith("x"):
            plain = [word for word in words if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            found[current][1].append((plain[0], plain[1:-1], plain[-1], parameters))
    return found


def pair_devices(cells, top="xdut"):
    """[(pair, instance path, collector node, emitter node, units)] for the npn13G2 units of each pair."""
    instances = {name: (nodes, model) for name, nodes, model, _ in cells[""][1]}
    if top not in instances:
        raise ngspice.SimulationError(f"the deck has no instance {top}")
    nodes, model = instances[top]
    ports = cells[model][0]
    mapping = dict(zip(ports, nodes))

    def node(name, path, local):
        if name in local:
            return local[name]
        return "0" if name in ("0", "gnd") else f"{path}.{name}"

    def walk(model, path, local, pair, found):
        for name, nodes, child, parameters in cells[model][1]:
            outer = [node(each, path, local) for each in nodes]
            if child == "npn13g2":
                found.append((pair, f"{path}.{name}", outer[0], outer[2], float(parameters.get("nx", 1))))
            elif child in cells:
                walk(child, f"{path}.{name}", dict(zip(cells[child][0], outer)), pair, found)

    found = []
    children = {name: (nodes, child) for name, nodes, child, _ in cells[model][1]}
    for pair in PAIRS:
        if pair not in children:
            raise ngspice.SimulationError(f"{model} has no instance {pair}")
        nodes, child = children[pair]
        if child not in cells:
            raise ngspice.SimulationError(f"subcircuit {child} of {pair} is not in the netlist")
        outer = [node(each, top, mapping) for each in nodes]
        before = len(found)
        walk(child, f"{top}.{pair}", dict(zip(cells[child][0], outer)), pair, found)
        if len(found) == before:
            raise ngspice.SimulationError(f"{pair} holds no npn13G2")
    return found


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def main():
    root = Path.cwd()
    folder = work_folder(root, "density")
    header = corner_header(root, folder)
    netlist = leaf_netlist(root, folder)
    say(f"density bench at {os.environ.get('SIGNOFF_CORNER', 'tt')} in {folder}")

    # Characterise one unit
    sweeps = Sweeps(folder, header)
    currents, values = sweeps.run(CHARACTERISATION_VCE)
    peak_current, peak_ft = ft.peak(currents, values)
    say(f"  unit at Vce {CHARACTERISATION_VCE} V: peak fT {peak_ft:.2f} GHz at {peak_current * 1e3:.4f} mA "
        f"({len(currents)} points)")

    # Find the pair units in the netlist
    macro = Macro(root, folder, netlist)
    deck = macro.deck(header, servo=False)
    lines = netlist_cards(netlist)
    for parent in PARENTS:
        lines += netlist_cards(root / "cells" / f"{parent}.spice")
    cells = subcircuits(lines)
    cells[""] = subcircuits(cards(deck))[""]
    devices = pair_devices(cells)
    say(f"  {len(devices)} pair units: " + ", ".join(f"{pair} {[device[0] for device in devices].count(pair)}" for pair in PAIRS))

    # Read their operating points
    probes = []
    for index, (_, path, collector, emitter, _) in enumerate(devices):
        probes.append(f"let ic_{index} = @q.{path}.qnpn13g2[ic]")
        probes.append(f"let vce_{index} = {voltage(collector)} - {voltage(emitter)}")
        probes.append(f"print ic_{index} vce_{index}")
    names = [f"{kind}_{index}" for index in range(len(devices)) for kind in ("ic", "vce")]
    found = macro.run(header, servo=False, prints="\n".join(probes), names=names)

    # Compare each pair with a sweep at its own Vce
    least = None
    for pair in PAIRS:
        members = [(index, device[4]) for index, device in enumerate(devices) if device[0] == pair]
        unit_currents = [found[f"ic_{index}"] / units for index, units in members]
        vces = [found[f"vce_{index}"] for index, _ in members]
        vce = float(np.mean(vces))
        currents, values = sweeps.run(vce)
        fractions = [ft.fraction(currents, values, current) for current in unit_currents]
        peak_here = ft.peak(currents, values)
        name = pair[1:]
        say(f"  {pair}: {len(members)} units, {min(unit_currents) * 1e3:.4f} to {max(unit_currents) * 1e3:.4f} mA a unit, "
            f"Vce {min(vces):.4f} to {max(vces):.4f} V, peak {peak_here[1]:.2f} GHz at {peak_here[0] * 1e3:.4f} mA")
        say(f"{name}_ic_ma = {np.mean(unit_currents) * 1e3:.6g}")
        say(f"{name}_vce_v = {vce:.6g}")
        say(f"{name}_ft_fraction = {min(fractions):.6g}")
        least = min(fractions) if least is None else min(least, min(fractions))

    # Report
    say(f"iu_ma = {peak_current * 1e3:.6g}")
    say(f"ft_peak_ghz = {peak_ft:.6g}")
    say(f"ft_fraction = {least:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"density bench failed: {error}", file=sys.stderr)
        sys.exit(1)

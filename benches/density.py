"""boostif current density bench"""

import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import ft, ngspice  # noqa: E402
from measure.bench import corner_header, leaf_netlist, work_folder  # noqa: E402
from measure.operating import Macro, say  # noqa: E402

PAIRS = ("xinpair", "xgain2", "xoutbuf")
# npn13G2 units of each pair as (instance path, collector node, emitter node). Magic renames the
# units of the drawn cores, so their units are listed under both names, schematic first.
INPAIR_UNITS = (
    (("xdut.xinpair.xcore.xq1", "xdut.xinpair.ca", "xdut.xinpair.ea"),
     ("xdut.xinpair.xcore.xq2", "xdut.xinpair.cb", "xdut.xinpair.eb"),
     ("xdut.xinpair.xcore.xq3", "xdut.xinpair.cb", "xdut.xinpair.eb"),
     ("xdut.xinpair.xcore.xq4", "xdut.xinpair.ca", "xdut.xinpair.ea")),
    (("xdut.xinpair.xcore.x5", "xdut.xinpair.cb", "xdut.xinpair.eb"),
     ("xdut.xinpair.xcore.x6", "xdut.xinpair.cb", "xdut.xinpair.eb"),
     ("xdut.xinpair.xcore.x7", "xdut.xinpair.ca", "xdut.xinpair.ea"),
     ("xdut.xinpair.xcore.x8", "xdut.xinpair.ca", "xdut.xinpair.ea")),
)
GAIN2_UNITS = (
    (("xdut.xgain2.xcore.xq1", "xdut.s2n", "xdut.xgain2.ea"),
     ("xdut.xgain2.xcore.xq2", "xdut.s2p", "xdut.xgain2.eb"),
     ("xdut.xgain2.xcore.xq3", "xdut.s2p", "xdut.xgain2.eb"),
     ("xdut.xgain2.xcore.xq4", "xdut.s2n", "xdut.xgain2.ea")),
    (("xdut.xgain2.xcore.x8", "xdut.s2p", "xdut.xgain2.eb"),
     ("xdut.xgain2.xcore.x9", "xdut.s2p", "xdut.xgain2.eb"),
     ("xdut.xgain2.xcore.x10", "xdut.s2n", "xdut.xgain2.ea"),
     ("xdut.xgain2.xcore.x11", "xdut.s2n", "xdut.xgain2.ea")),
)
OUTBUF_UNITS = (
    (("xdut.xoutbuf.xcore.xq1", "xdut.xoutbuf.ka", "xdut.xoutbuf.ea"),
     ("xdut.xoutbuf.xcore.xq2", "xdut.xoutbuf.kb", "xdut.xoutbuf.eb"),
     ("xdut.xoutbuf.xcore.xq3", "xdut.xoutbuf.ka", "xdut.xoutbuf.ea"),
     ("xdut.xoutbuf.xcore.xq4", "xdut.xoutbuf.kb", "xdut.xoutbuf.eb"),
     ("xdut.xoutbuf.xcore.xq5", "xdut.xoutbuf.ka", "xdut.xoutbuf.ea"),
     ("xdut.xoutbuf.xcore.xq6", "xdut.xoutbuf.kb", "xdut.xoutbuf.eb")),
    (("xdut.xoutbuf.xcore.x14", "xdut.xoutbuf.ka", "xdut.xoutbuf.ea"),
     ("xdut.xoutbuf.xcore.x15", "xdut.xoutbuf.ka", "xdut.xoutbuf.ea"),
     ("xdut.xoutbuf.xcore.x16", "xdut.xoutbuf.ka", "xdut.xoutbuf.ea"),
     ("xdut.xoutbuf.xcore.x17", "xdut.xoutbuf.kb", "xdut.xoutbuf.eb"),
     ("xdut.xoutbuf.xcore.x18", "xdut.xoutbuf.kb", "xdut.xoutbuf.eb"),
     ("xdut.xoutbuf.xcore.x19", "xdut.xoutbuf.kb", "xdut.xoutbuf.eb")),
)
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


def subcircuit_instances(path, name, seen=None):
    """Instance names, in lower case, of one subcircuit of a netlist and the files it includes."""
    seen = seen if seen is not None else set()
    path = Path(path).resolve()
    seen.add(path)
    found = None
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first in (".include", ".inc") and len(words) > 1:
            child = (path.parent / words[1].strip("'\"")).resolve()
            if child not in seen:
                inner = subcircuit_instances(child, name, seen)
                found = inner if inner is not None else found
        elif first == ".subckt" and len(words) > 1:
            inside = words[1].lower() == name
            if inside:
                found = []
        elif first == ".ends":
            inside = False
        elif inside and first[0] == "x":
            found.append(first)
    return found


def core_units(netlist, cell, choices):
    """The units of a drawn core under the names that this netlist gives them, schematic or drawn."""
    core = subcircuit_instances(netlist, cell)
    if core is None:
        raise ngspice.SimulationError(f"{netlist} holds no {cell}")
    for units in choices:
        if {path.rsplit(".", 1)[1] for path, _, _ in units} <= set(core):
            return units
    raise ngspice.SimulationError(f"{cell} holds neither the schematic's nor the drawn units: " + " ".join(core))


def pair_devices(netlist):
    """[(pair, instance path, collector node, emitter node)] of every pair unit in this netlist."""
    devices = [("xinpair", *unit) for unit in core_units(netlist, "boostif_inpair_core", INPAIR_UNITS)]
    devices += [("xgain2", *unit) for unit in core_units(netlist, "boostif_gain2_core", GAIN2_UNITS)]
    return devices + [("xoutbuf", *unit) for unit in core_units(netlist, "boostif_outbuf_core", OUTBUF_UNITS)]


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

    # Read the operating points of the pair units
    macro = Macro(root, folder, netlist)
    devices = pair_devices(netlist)
    say(f"  {len(devices)} pair units: " + ", ".join(f"{pair} {[device[0] for device in devices].count(pair)}" for pair in PAIRS))
    probes = []
    for index, (_, path, collector, emitter) in enumerate(devices):
        probes.append(f"let ic_{index} = @q.{path}.qnpn13g2[ic]")
        probes.append(f"let vce_{index} = v({collector}) - v({emitter})")
        probes.append(f"print ic_{index} vce_{index}")
    names = [f"{kind}_{index}" for index in range(len(devices)) for kind in ("ic", "vce")]
    found = macro.run(header, servo=False, prints="\n".join(probes), names=names)

    # Compare each pair with a sweep at its own Vce
    least = None
    for pair in PAIRS:
        members = [index for index, device in enumerate(devices) if device[0] == pair]
        unit_currents = [found[f"ic_{index}"] for index in members]
        vces = [found[f"vce_{index}"] for index in members]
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

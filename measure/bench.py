"""Corner header, leaf netlist and run folder of a command bench"""

import os
import subprocess
import tomllib
from pathlib import Path

from measure import ngspice

# Cells that include others; a run outside signoff takes every other cell of cells/ as a leaf
PARENTS = ("boostif_inpair", "boostif_gain2", "boostif_outbuf", "boostif_dac", "boostif_analog")


def corner_header(root, folder):
    """The corner's header from signoff, or one written the same way for a run outside signoff."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return Path(given)
    return named_corner_header(root, folder, os.environ.get("SIGNOFF_CORNER", "tt"), os.environ.get("SIGNOFF_SEED") or None)


def named_corner_header(root, folder, name, seed=None):
    """The header of one corner of signoff/boostif.limits.toml, with mismatch when a seed is given."""
    limits = tomllib.loads((root / "signoff/boostif.limits.toml").read_text())
    corner = next((entry for entry in limits["corner"] if entry["name"] == name), None)
    if corner is None:
        raise ValueError(f"signoff/boostif.limits.toml has no corner {name}")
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



def dc_netlist(netlist, folder):
    """A copy of a leaf netlist without its capacitor cards, for benches that run only DC analyses.

    The extracted cells carry thousands of wiring capacitors, which carry no current at DC but
    cost every operating point about a quarter of its time."""
    kept, dropping = [], False
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        dropping = line[:1] in ("C", "c")
        if not dropping:
            kept.append(line)
    path = Path(folder) / "cells_dc.spice"
    path.write_text("\n".join(kept) + "\n")
    return path

def work_folder(root, bench):
    folder = Path(os.environ.get("SIGNOFF_DIR") or root / "build/bench" / bench)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def scratch_config(root, folder, name, comment):
    """A copy of the sign-off configuration in folder with one more bench, the deck benches/NAME.sp
    and its post script benches/NAME.py --post, for records outside CI."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [(root / "signoff/boostif.toml").read_text().rstrip(), "", f"# {comment}", "",
             "[[bench]]", f'name = "{name}"', f'deck = "benches/{name}.sp"',
             f'post = "python3 benches/{name}.py --post"']
    path = folder / "boostif.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def signoff_sim(root, config, bench, out, log, corners=("tt",), at=(), jobs=1, show=lambda line: True):
    """Run one bench of config by signoff sim, keep its output in log and print the lines that
    show picks; a run that signoff ends non-zero stops the record."""
    command = ["signoff", "sim", str(config.relative_to(root)), bench, "--corner", ",".join(corners)]
    for setting in at:
        command += ["--at", setting]
    command += ["-j", str(jobs), "--out", str(out.relative_to(root))]
    print(f"== {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    print("\n".join(line for line in result.stdout.rstrip().splitlines() if show(line)), flush=True)
    if result.returncode != 0:
        raise SystemExit(f"signoff sim exited with {result.returncode}; see {log}")
    return result.stdout

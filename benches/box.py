"""boostif supply, temperature and common-mode box"""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/boostif.toml"
FOLDER = ROOT / "build/box"

# Shortest bench of each block: bias (density), stage-1 loop (cmloop), pairs (ac), ladder (steps),
# output pair (p1db), DAC at full scale and every HBT (headroom), logic and level shifters (function)
BENCHES = ("density", "cmloop", "ac", "steps", "p1db", "headroom", "function")

# The logic supply stays at its nominal 1.2 V, also for rows whose own point sets another
CROSSINGS = {
    "cold": {"vdd": 2.75, "temp": -40, "vcm": 1.7, "vddd": 1.2},
    "hot": {"vdd": 2.25, "temp": 125, "vcm": 1.9, "vddd": 1.2},
}

# Process and passives crossed, each with the MOS process that goes with its HBT corner
CORNERS = {
    "tt": None,
    "hbt_wcs_passives_bcs": {"process": "ss", "hbt": "wcs", "res": "bcs", "cap": "bcs"},
    "hbt_bcs_passives_wcs": {"process": "ff", "hbt": "bcs", "res": "wcs", "cap": "wcs"},
}

FIGURE = re.compile(r"^(\w+) (\S+)(?: [^:]*)?: (.*)$")


def say(text):
    print(text, flush=True)


def write_config():
    """A scratch copy of the configuration with the crossed corners added."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    lines = [CONFIG.read_text().rstrip(), "", "# Crossed corners of the box, for make box only"]
    for name, corner in CORNERS.items():
        if corner is None:
            continue
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{corner["process"]}"', "vdd = 2.5", "temp = 27",
                  f'res = "{corner["res"]}"', f'cap = "{corner["cap"]}"', f'hbt = "{corner["hbt"]}"',
                  "params = {vddd = 1.2}"]
    path = FOLDER / "boostif.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def parse(text):
    """The figures printed for each bench, or the error that stood in their place."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in BENCHES:
            continue
        bench, rest = match.group(1), match.group(3)
        if "=" in rest and not rest.startswith("ngspice"):
            found[bench] = dict(item.split("=", 1) for item in rest.split(", ") if "=" in item)
        else:
            found[bench] = {"error": rest}
    return found


def run(config, corner, crossing, jobs):
    at = CROSSINGS[crossing]
    out = FOLDER / f"{corner}_{crossing}"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *BENCHES, "--corner", corner, "-j", str(jobs),
               "--out", str(out.relative_to(ROOT))]
    for name, value in at.items():
        command += ["--at", f"{name}={value}"]
    say(f"== {corner} at the {crossing} crossing: {' '.join(command)}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{corner}_{crossing}.log").write_text(result.stdout + result.stderr)
    found = parse(result.stdout)
    for bench in BENCHES:
        figures = found.get(bench)
        if figures is None:
            found[bench] = figures = {"error": "no line printed"}
        say(f"{bench}: {', '.join(f'{key}={value}' for key, value in figures.items())}")
    (out.parent / f"{corner}_{crossing}.json").write_text(json.dumps(found, indent=1))
    return found


KEPT = {
    "density": ("ft_fraction",),
    "cmloop": ("d1_error_mv", "phase_margin_deg"),
    "ac": ("gain_least_db", "bw3_ghz", "flatness_db"),
    "steps": ("step_error_db",),
    "p1db": ("op1db_dbm",),
    "headroom": ("vce_max_v",),
    "function": ("gain_db", "settle_ns"),
}


def table(results):
    """The kept figures, one row a case, as an RST table."""
    header = ["case"] + [f"{bench}.{name}" for bench, names in KEPT.items() for name in names]
    rows = []
    for (corner, crossing), found in results.items():
        row = [f"{corner}, {crossing}"]
        for bench, names in KEPT.items():
            figures = found.get(bench, {})
            for name in names:
                value = figures.get(name)
                row.append(value if value is not None else ("failed" if "error" in figures else "missing"))
        rows.append(row)
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cores for each signoff sim")
    parser.add_argument("--corner", action="append", choices=list(CORNERS), help="only these corners")
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS), help="only these crossings")
    arguments = parser.parse_args()

    config = write_config()
    say(f"scratch configuration {config.relative_to(ROOT)}")
    results = {}
    for corner in arguments.corner or CORNERS:
        for crossing in arguments.crossing or CROSSINGS:
            results[(corner, crossing)] = run(config, corner, crossing, arguments.jobs)

    # Tabulate every case on record, so that runs of a few cases add up
    recorded = {}
    for corner in CORNERS:
        for crossing in CROSSINGS:
            path = FOLDER / f"{corner}_{crossing}.json"
            if path.exists():
                recorded[(corner, crossing)] = json.loads(path.read_text())
    summary = FOLDER / "results.rst"
    summary.write_text(table(recorded))
    say(f"results in {summary.relative_to(ROOT)}")
    failed = [case for case, found in results.items() if any("error" in figures for figures in found.values())]
    if failed:
        say(f"{len(failed)} of {len(results)} cases have a bench that gave no figures")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

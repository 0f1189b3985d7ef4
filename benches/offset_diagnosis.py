"""Offset carriers, a diagnosis"""

import argparse
import json
import math
import re
import shutil
import statistics
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import ngspice  # noqa: E402
from measure.bench import named_corner_header  # noqa: E402
from measure.operating import Macro, say, temperature_sweep  # noqa: E402
from measure.tables import rst_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build/offset_diagnosis"
RECORD = ROOT / "doc/offset_carriers.rst"
CELLS = ROOT / "cells"
KIT_DEVICES = ("npn13G2", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "rhigh",
               "cap_cmim")

# Device groups as {cell: instance names, each a regular expression}; an empty list takes every device of the cell
GROUPS = {
    "input pair HBTs": {"boostif_inpair_core": [r"xq\d+"]},
    "input pair degeneration": {"boostif_inpair_core": ["xre1", "xre2"], "boostif_inpair": ["xrpk"]},
    "stage-1 loads and collector resistors": {"boostif_inpair": ["xrca", "xrcb", "xrka", "xrkb"]},
    "make-up sources": {"boostif_inpair": ["xmka", "xmkb"]},
    "input pair tails": {"boostif_inpair": ["xmta1", "xmta2", "xmtb1", "xmtb2"]},
    "stage-1 clamp and loop": {"boostif_inpair": ["xclampa", "xclampb"], "boostif_cmloop": []},
    "offset DAC": {"boostif_dac": [], "boostif_dac_units": []},
    "gain pair HBTs": {"boostif_gain2": [r"xq\d+"]},
    "gain pair resistors, tails, clamp": {"boostif_gain2": ["xrca", "xrcb", "xrd1", "xrd2", "xrd3", "xmta1", "xmta2",
                                                            "xmtb1", "xmtb2", "xlevel", "xreplica", "xmreplica",
                                                            "xclampa", "xclampb"]},
    "output pair": {"boostif_outbuf": []},
    "ladder, bias, level shifters": {"boostif_atten": [], "boostif_bias": [], "boostif_lvlshift": []},
}
# The DAC's own mismatch acts only with current in its units, so that group is read at this code
DAC_CODE = (1, 16)
CODE = (1, 16)
CORNERS = ("tt", "slow_cold", "fast_hot")


def scratch_cells(folder, group):
    """A copy of the cells in which every kit device outside the group has its mismatch off (mm_ok=0)."""
    cells = folder / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    device = re.compile(r"^(x\w+)\s[^;]*?\b(" + "|".join(KIT_DEVICES) + r")\b[^;]*", re.I)
    for path in sorted(CELLS.glob("*.spice")):
        kept = GROUPS.get(group, {}).get(path.stem) if group != "all" else []
        lines = []
        for line in path.read_text().splitlines():
            match = device.match(line)
            listed = bool(match and kept) and any(re.fullmatch(name, match[1]) for name in kept)
            if match and group != "all" and (kept is None or (kept and not listed)):
                end = match.end()
                line = line[:end].rstrip() + " mm_ok=0 " + line[end:]
            lines.append(line)
        (cells / path.name).write_text("\n".join(lines) + "\n")
    leaves = [path for path in sorted(cells.glob("*.spice"))
              if path.stem not in ("boostif", "boostif_inpair", "boostif_dac", "boostif_analog")]
    netlist = folder / "leaves.spice"
    netlist.write_text("* leaf cells, diagnosis copy\n" + "".join(f".include {leaf}\n" for leaf in leaves))
    return netlist


def headers(folder, seed):
    """Mismatch headers of the three corners with one seed, and the slow_cold and fast_hot ones at 27 C."""
    found = {}
    for corner in CORNERS:
        path = named_corner_header(ROOT, folder, corner, seed)
        found[corner] = path.rename(folder / f"header_{corner}.spice")
        warm = folder / f"header_{corner}_27c.spice"
        warm.write_text(ngspice.retarget(found[corner].read_text(), temp=27))
        found[f"{corner}_27c"] = warm
    return found


def readings(group, seed, code):
    """Offsets of one sample at tt, slow_cold and fast_hot, each corner's process at 27 C, and vcm 1.9 V."""
    folder = FOLDER / re.sub(r"\W+", "_", group) / f"seed{seed}_code{code[0]}_{code[1]}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    netlist = scratch_cells(folder, group)
    header = headers(folder, seed)
    macro = Macro(folder, folder, netlist, header["tt"])
    found = {"tt": macro.offset(header["tt"], 0, *code)[1]}
    for corner, end in (("slow_cold", -40.0), ("fast_hot", 125.0)):
        macro.offset(header[f"{corner}_27c"], 0, *code)
        cases = [("vcm18", temperature_sweep(end), 0, *code, 1.8), ("vcm19", temperature_sweep(end), 0, *code, 1.9)]
        series = macro.series(header[corner], cases)
        found[f"{corner}_27c"] = series["vcm18"].first
        found[corner] = series["vcm18"].last
        found[f"{corner}_vcm19"] = series["vcm19"].last
    return found


def task(arguments):
    group, seed, code, cells, folder = arguments
    global CELLS, FOLDER
    CELLS, FOLDER = cells, folder
    try:
        return group, seed, code, readings(group, seed, code), ""
    except ngspice.SimulationError as error:
        return group, seed, code, None, str(error)


def sigma(values):
    return math.sqrt(sum(value * value for value in values) / len(values)) if values else math.nan


def analyse(results, samples):
    """Each group's offset at tt and the part of its shift at each condition that the correction does not follow."""
    nominal = {code: results[("nothing", 0, code)] for code in ((0, 0), CODE)}
    conditions = [name for name in nominal[(0, 0)] if name != "tt"]

    # Correction per code at each condition, and its ratio to tt
    step = {name: (nominal[CODE][name] - nominal[(0, 0)][name]) / CODE[1] for name in nominal[(0, 0)]}
    ratio = {name: step[name] / step["tt"] for name in step}
    say("correction per code: " + ", ".join(f"{name} {step[name] * 1e3:.4f} mV ({ratio[name]:.4f})" for name in step))

    table = {}
    for group in [*GROUPS, "all"]:
        code = DAC_CODE if group == "offset DAC" else (0, 0)
        own = []
        for seed in samples:
            found = results.get((group, seed, code))
            if found:
                own.append({name: found[name] - nominal[code][name] for name in found})
        if not own:
            continue
        row = {"samples": len(own), "tt": sigma([item["tt"] for item in own])}
        for name in conditions:
            # Shift left after the correction, which moves by its own ratio
            row[name] = sigma([item[name] - ratio[name] * item["tt"] for item in own])
            ends = [item[name] for item in own]
            starts = [item["tt"] for item in own]
            row[f"{name} ratio"] = (sum(a * b for a, b in zip(ends, starts)) / sum(b * b for b in starts)
                                    if any(starts) else math.nan)
        table[group] = row
    return step, ratio, table


LABELS = {"slow_cold_27c": "ss, 2.25 V, 27 C", "slow_cold": "slow_cold", "slow_cold_vcm19": "slow_cold, 1.9 V",
          "fast_hot_27c": "ff, 2.75 V, 27 C", "fast_hot": "fast_hot", "fast_hot_vcm19": "fast_hot, 1.9 V"}


def record(step, ratio, table, samples, command):
    """Write the carriers record: each group's offset at tt and what the correction leaves of its shift."""
    conditions = list(LABELS)
    lines = ["Offset carriers", "===============", "",
             f"This page is written by ``benches/offset_diagnosis.py`` from its last run. It is a diagnosis. Each group "
             f"is simulated in a copy of the cells in which every kit device outside the group has its mismatch "
             f"switched off by the kit's own instance parameter (mm_ok=0), so that only that group draws. The cells "
             f"are schematics, the core included. The product cells keep their mismatch.", "",
             f"Each run holds code 0 (the offset DAC's group holds sign {DAC_CODE[0]}, magnitude {DAC_CODE[1]}, "
             f"because its units carry no current at code 0) and nulls the output with a DC source at the input at "
             f"tt (2.5 V, 27 C, 1.8 V), at each corner's process and supply at 27 C, at the corner itself, and at the "
             f"corner with the input common mode at 1.9 V. The correction is the nominal DAC's step at sign "
             f"{CODE[0]}, magnitude {CODE[1]}. A sample whose code nulls it at tt keeps, at another condition, the "
             f"group's offset there less the group's offset at tt times the correction's ratio. The table gives the "
             f"spread (rms over the samples) of that remainder, which is what the trimmed offset of a population "
             f"sees from each group.", "",
             f"{len(samples)} samples a group, seeds {samples[0]} to {samples[-1]}.", "",
             "Correction", "----------", ""]
    lines += rst_table(["condition", "step a code", "ratio to tt"],
                       [["tt", f"{abs(step['tt']) * 1e3:.4f} mV", "1"]] +
                       [[LABELS[name], f"{abs(step[name]) * 1e3:.4f} mV", f"{ratio[name]:.4f}"] for name in conditions])
    lines += ["", "Remainder after the correction", "------------------------------", "",
              "Offsets in mV (rms over the samples). The first column is the group's own offset at tt.", ""]
    rows = [[group, f"{row['tt'] * 1e3:.3f}"] + [f"{row[name] * 1e3:.3f}" for name in conditions]
            for group, row in table.items() if group != "nothing"]
    lines += rst_table(["group", "tt", *[LABELS[name] for name in conditions]], rows)
    lines += ["", "Ratio of each group's offset to its offset at tt", "-------------------------------------------------",
              "", "A group that the correction follows has the correction's ratio.", ""]
    rows = [[group] + [f"{row[name + ' ratio']:.3f}" for name in conditions]
            for group, row in table.items() if row["tt"] > 1e-5]
    rows.append(["correction"] + [f"{ratio[name]:.3f}" for name in conditions])
    lines += rst_table(["group", *[LABELS[name] for name in conditions]], rows)
    lines += ["", "Command", "-------", "", "::", "", f"   {command}", ""]
    RECORD.write_text("\n".join(lines))
    say(f"record in {RECORD.relative_to(ROOT)}")


def main():
    global CELLS, FOLDER, RECORD
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=8, help="mismatch samples a group")
    parser.add_argument("--seed", type=int, default=7100, help="first seed")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="parallel ngspice runs")
    parser.add_argument("--group", action="append", help="only these groups")
    parser.add_argument("--cells", type=Path, help="a scratch folder of cells in place of cells/; writes no record")
    parser.add_argument("--name", default="offset_diagnosis", help="run folder under build/")
    arguments = parser.parse_args()

    FOLDER = ROOT / "build" / arguments.name
    if arguments.cells:
        CELLS = arguments.cells.resolve()
        RECORD = None
    FOLDER.mkdir(parents=True, exist_ok=True)
    samples = list(range(arguments.seed, arguments.seed + arguments.samples))
    groups = arguments.group or [*GROUPS, "all"]
    tasks = [("nothing", 0, (0, 0)), ("nothing", 0, CODE)]
    tasks += [(group, seed, DAC_CODE if group == "offset DAC" else (0, 0)) for group in groups for seed in samples]
    say(f"offset diagnosis: {len(tasks)} runs of {len(groups)} groups, seeds {samples[0]} to {samples[-1]}, "
        f"-j {arguments.jobs}, cells from {CELLS}; mismatch off (mm_ok=0) outside the group in a copy of the cells")

    # Keep earlier results, so that runs of a few groups add up
    store = FOLDER / "results.json"
    results = {}
    if store.exists():
        results = {(group, seed, tuple(code)): found for group, seed, code, found in json.loads(store.read_text())}
    failures = 0
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        for group, seed, code, found, error in pool.map(task, [(*item, CELLS, FOLDER) for item in tasks]):
            if found is None:
                failures += 1
                say(f"  {group}, seed {seed}: failed: {error}")
                continue
            results[(group, seed, code)] = found
            say(f"  {group}, seed {seed}, code {code}: " + ", ".join(f"{name} {value * 1e3:+.4f}" for name, value in found.items()))
            store.write_text(json.dumps([[*key, value] for key, value in results.items()], indent=0))

    # Tabulate
    step, ratio, table = analyse(results, samples)
    (FOLDER / "table.json").write_text(json.dumps({"step": step, "ratio": ratio, "groups": table}, indent=1))
    say("group: rms at tt, then the rms left after the correction and the group's own ratio at each condition (mV)")
    for group, row in table.items():
        say(f"  {group} ({row['samples']}): tt {row['tt'] * 1e3:.4f}; " + "; ".join(
            f"{name} {row[name] * 1e3:.4f} ({row[name + ' ratio']:.3f})" for name in row
            if name not in ("samples", "tt") and not name.endswith("ratio")))
    if RECORD and not arguments.group:
        record(step, ratio, table, samples, "python3 benches/offset_diagnosis.py " + " ".join(sys.argv[1:]))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

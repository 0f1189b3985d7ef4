"""boostif trimmed offset over a population"""

import argparse
import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.tables import rst_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/boostif.toml"
FOLDER = ROOT / "build/population"
RECORD = ROOT / "doc/population.rst"
CORNERS = ("slow_cold", "fast_hot")
LEVELS = (1.0, 0.5)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
UNTRIMMED = re.compile(r"^\s*corner: untrimmed ([-+]?\d\S*) mV$", re.M)
SAMPLE = re.compile(r"_sample_(\d+)$")


def say(text):
    print(text, flush=True)


def run(corner, samples, seed, jobs):
    """One signoff sim of the trim bench at one corner; returns the command, its exit status and its time."""
    out = FOLDER / corner
    command = ["signoff", "sim", CONFIG, "trim", "--corner", corner, "--samples", str(samples), "--seed", str(seed),
               "-j", str(jobs), "--out", str(out.relative_to(ROOT))]
    say(f"== {' '.join(command)}")
    start = time.monotonic()
    with open(FOLDER / f"{corner}.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, text=True)
    seconds = time.monotonic() - start
    say(f"   exit {result.returncode} after {seconds / 60:.1f} minutes; log in {(FOLDER / f'{corner}.log').relative_to(ROOT)}")
    return " ".join(command), result.returncode, seconds


def sample_figures(corner):
    """The figures that each sample's trim bench printed, with its signed untrimmed offset, by sample."""
    found = {}
    for folder in sorted((FOLDER / corner / "spec/trim").glob(f"{corner}_sample_*")):
        log = folder / "command.log"
        text = log.read_text(errors="replace") if log.exists() else ""
        figures = {name: float(value) for name, value in FIGURE.findall(text)}
        signed = UNTRIMMED.search(text)
        if "vos_trimmed_mv" not in figures or not signed:
            found[int(SAMPLE.search(folder.name)[1])] = None
            continue
        figures["untrimmed_signed_mv"] = float(signed[1])
        found[int(SAMPLE.search(folder.name)[1])] = figures
    return found


def summary(corner, command, status, seconds, samples, jobs):
    """Worst trimmed offset, counts over each level, worst drift and the untrimmed spread of one corner."""
    figures = sample_figures(corner)
    good = {sample: value for sample, value in figures.items() if value}
    failed = sorted(sample for sample, value in figures.items() if not value)
    missing = samples - len(figures)
    if not good:
        return {"corner": corner, "command": command, "status": status, "failed": len(failed) + missing}
    worst = max(good, key=lambda sample: good[sample]["vos_trimmed_mv"])
    drift = max(good, key=lambda sample: good[sample]["drift_uv_per_c"])
    untrimmed = [value["untrimmed_signed_mv"] for value in good.values()]
    mean = sum(untrimmed) / len(untrimmed)
    spread = math.sqrt(sum((value - mean) ** 2 for value in untrimmed) / max(1, len(untrimmed) - 1))
    code = good[worst]
    return {
        "corner": corner, "command": command, "status": status, "minutes": seconds / 60, "jobs": jobs,
        "samples": len(good), "failed": len(failed) + missing, "failed_samples": failed,
        "worst_mv": code["vos_trimmed_mv"], "worst_sample": worst,
        "worst_vcm_mv": [code.get(f"vos_trimmed_vcm{vcm}_mv", math.nan) for vcm in (17, 18, 19)],
        "worst_code": [int(code["trim_sign"]), int(code["trim_magnitude"])],
        "worst_untrimmed_mv": code["untrimmed_signed_mv"],
        "over": {f"{level:g}": sum(value["vos_trimmed_mv"] > level for value in good.values()) for level in LEVELS},
        "drift_uv_per_c": good[drift]["drift_uv_per_c"], "drift_sample": drift,
        "untrimmed_sigma_mv": spread, "untrimmed_mean_mv": mean, "untrimmed_largest_mv": max(map(abs, untrimmed)),
        "per_sample_minutes": seconds / 60 * jobs / max(1, len(figures)),
    }


def record(results, seed):
    """Write the population record from every corner on file."""
    lines = ["Trimmed offset over a population", "================================", "",
             f"This page is written by ``benches/population.py`` (``make population``) from its last run at each "
             f"corner. Do not edit it by hand.", "",
             "The trim bench finds each sample's code at tt, 2.5 V and 27 C and holds it at the corner's process, "
             "supply and temperature at input common modes of 1.7, 1.8 and 1.9 V. The trimmed offset of a sample is "
             "the largest of those three magnitudes, and its drift is the larger slope from 27 C to -40 C or 125 C at "
             "the corner's process. The samples use their own seed, not the sign-off's seeds 1 to 30. Every cell with "
             "a layout in signoff/boostif.toml (the input pair core, the DAC units, the ladder, the gain pair core and the "
             "output pair core) is the netlist extracted from its drawing, and every other block is a schematic.", "",
             "The design target is a worst trimmed offset under 1.2 mV over 300 samples at slow_cold and fast_hot, "
             "against the specification's limit of 1.5 mV.", "",
             "Results", "-------", ""]
    header = ["corner", "samples", "worst trimmed", "over 1.0 mV", "over 0.5 mV", "worst drift", "untrimmed sigma",
              "untrimmed largest", "failed"]
    rows = []
    for found in results:
        if "worst_mv" not in found:
            rows.append([found["corner"], "0", "", "", "", "", "", "", str(found["failed"])])
            continue
        rows.append([found["corner"], str(found["samples"]), f"{found['worst_mv']:.3f} mV",
                     str(found["over"]["1"]), str(found["over"]["0.5"]), f"{found['drift_uv_per_c']:.2f} uV/C",
                     f"{found['untrimmed_sigma_mv']:.2f} mV", f"{found['untrimmed_largest_mv']:.2f} mV",
                     str(found["failed"])])
    lines += rst_table(header, rows)

    # Describe the worst sample and the run of each corner
    for found in results:
        lines += ["", found["corner"], "~" * len(found["corner"]), ""]
        if "worst_mv" in found:
            low, middle, high = found["worst_vcm_mv"]
            lines += [f"The worst sample is {found['worst_sample']}, at sign {found['worst_code'][0]}, magnitude "
                      f"{found['worst_code'][1]}, with "
                      f"{found['worst_untrimmed_mv']:+.2f} mV untrimmed. It leaves {low:.3f}, {middle:.3f} and "
                      f"{high:.3f} mV at common modes of 1.7, 1.8 and 1.9 V. The largest drift is in sample "
                      f"{found['drift_sample']}. The untrimmed offset has a mean of {found['untrimmed_mean_mv']:+.2f} mV.",
                      ""]
            lines += [f"The run took {found['minutes']:.0f} minutes on {found['jobs']} cores, about "
                      f"{found['per_sample_minutes']:.2f} core-minutes a sample. signoff sim exited with "
                      f"{found['status']}. Note that away from tt it always ends non-zero, because the row on the "
                      f"crossings of the box (offset_trimmed_cross) is read only at the search corner and so has no "
                      f"value here, and the drift row is missed by any sample over 5 uV/C.", ""]
        if found["failed"]:
            lines += [f"{found['failed']} samples gave no figures: "
                      f"{', '.join(map(str, found.get('failed_samples', []))) or 'no folder was written'}.", ""]
        lines += ["::", "", f"   {found['command']}", ""]
    RECORD.write_text("\n".join(lines).rstrip() + "\n")
    say(f"record in {RECORD.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=300, help="mismatch samples at each corner")
    parser.add_argument("--seed", type=int, default=17, help="signoff's seed of the draw")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="only these corners")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cores for each signoff sim")
    arguments = parser.parse_args()

    FOLDER.mkdir(parents=True, exist_ok=True)
    for corner in arguments.corner or CORNERS:
        command, status, seconds = run(corner, arguments.samples, arguments.seed, arguments.jobs)
        found = summary(corner, command, status, seconds, arguments.samples, arguments.jobs)
        (FOLDER / f"{corner}.json").write_text(json.dumps(found, indent=1))
        if "worst_mv" in found:
            say(f"   {corner}: worst {found['worst_mv']:.3f} mV (sample {found['worst_sample']}), "
                f"{found['over']['1']} over 1.0 mV, {found['over']['0.5']} over 0.5 mV, "
                f"drift {found['drift_uv_per_c']:.2f} uV/C, untrimmed sigma {found['untrimmed_sigma_mv']:.2f} mV, "
                f"{found['failed']} failed")
        else:
            say(f"   {corner}: no sample gave figures")

    # Tabulate every corner on file, so that runs of one corner add up
    results = [json.loads((FOLDER / f"{corner}.json").read_text()) for corner in CORNERS
               if (FOLDER / f"{corner}.json").exists()]
    record(results, arguments.seed)
    return 1 if any(found["failed"] for found in results) else 0


if __name__ == "__main__":
    sys.exit(main())

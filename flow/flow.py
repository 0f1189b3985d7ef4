# boostif_ctrl through the OpenROAD flow

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
DESIGN = "ihp-sg13g2/boostif_ctrl/base"
CORES = 2

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
    return Path(home)


def run_flow(home, work):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    print("flow: " + " ".join(command), flush=True)
    with open(work / "make.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {work / 'make.log'}")


def count_drc_report(text):
    """Violations in a detailed router DRC report; an empty report has none."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise FlowError(f"unread line in the DRC report: {line!r}")
    return count


def route_metric(text):
    """Violations that the router's own metrics record after its last iteration."""
    try:
        value = json.loads(text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no violation count in the route metrics ({error})")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"the route metrics give {value!r} violations")
    return value


def route_violations(work):
    report = work / "reports" / DESIGN / "5_route_drc.rpt"
    metrics = work / "logs" / DESIGN / "5_2_route.json"
    for path in (report, metrics):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    return max(count_drc_report(report.read_text()), route_metric(metrics.read_text()))


def parse_timing(text):
    """Setup and hold slack in ns from one sta.tcl log, which must be complete and clean."""
    found = {}
    patterns = {
        "unannotated": r"^Found (\d+) unannotated drivers\.$",
        "partial": r"^Found (\d+) partially unannotated drivers\.$",
        "clean": r"^check_setup_clean = (\d+)$",
        "setup": r"^worst slack max (\S+)$",
        "hold": r"^worst slack min (\S+)$",
    }
    for line in text.splitlines():
        for key, pattern in patterns.items():
            match = re.match(pattern, line.strip())
            if match:
                if key in found:
                    raise FlowError(f"two lines give {key}")
                found[key] = match.group(1)
    missing = [key for key in patterns if key not in found]
    if missing:
        raise FlowError("the timing log lacks " + ", ".join(missing))
    if re.search(r"^(Error|Warning)", text, re.M):
        raise FlowError("the timing run printed an error or a warning")
    if int(found["unannotated"]) or int(found["partial"]):
        raise FlowError("some drivers have no parasitics from the SPEF")
    if found["clean"] != "1":
        raise FlowError("check_setup found unconstrained or unclocked paths")
    slacks = {}
    for key in ("setup", "hold"):
        try:
            slacks[key] = float(found[key])
        except ValueError:
            raise FlowError(f"{key} slack is not a number: {found[key]!r}")
        if not abs(slacks[key]) < 1e3:
            raise FlowError(f"{key} slack {found[key]} means no path was timed")
    return slacks


def worst(slacks):
    """Least setup and least hold slack over the corners."""
    if not slacks:
        raise FlowError("no corner was timed")
    return {key: min(corner[key] for corner in slacks) for key in ("setup", "hold")}


def time_corner(home, work, corner):
    results = work / "results" / DESIGN
    environment = dict(os.environ)
    environment.update({
        "BOOSTIF_LIBERTY": str(home / "platforms" / "ihp-sg13g2" / "lib" / LIBERTY[corner]),
        "BOOSTIF_NETLIST": str(results / "6_final.v"),
        "BOOSTIF_SPEF": str(results / "6_final.spef"),
        "BOOSTIF_SDC": str(FLOW / "boostif_ctrl.sdc"),
    })
    for key in ("BOOSTIF_LIBERTY", "BOOSTIF_NETLIST", "BOOSTIF_SPEF"):
        if not Path(environment[key]).is_file():
            raise FlowError(f"missing {environment[key]}")
    log = work / f"sta_{corner}.log"
    with open(log, "w") as output:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")],
                                stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA stopped with exit code {result.returncode} at {corner}, see {log}")
    slacks = parse_timing(log.read_text())
    print(f"flow: {corner} setup {slacks['setup']:.4f} ns, hold {slacks['hold']:.4f} ns", flush=True)
    return slacks


def main():
    try:
        home = flow_home()
        run_flow(home, WORK)
        if not (WORK / "results" / DESIGN / "6_final.gds").is_file():
            raise FlowError("the flow wrote no routed GDS")
        slacks = [time_corner(home, WORK, corner) for corner in LIBERTY]
        least = worst(slacks)
        violations = route_violations(WORK)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {least['setup']:.4f}")
    print(f"hold_slack_ns = {least['hold']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

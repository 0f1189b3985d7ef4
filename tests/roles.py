"""boostif device roles"""

import argparse
import fnmatch
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HIGH_VOLTAGE = {"sg13_hv_nmos", "sg13_hv_pmos"}
EVERY_MOS = None

# Schematic roles by instance name
SCHEMATIC = {
    "boostif_inpair": {"tail": ["xmta*", "xmtb*"]},
    "boostif_gain2": {"tail": ["xmta*", "xmtb*"]},
    "boostif_outbuf": {"tail": ["xmta*", "xmtb*"]},
    "boostif_cmloop": {"tail": ["xmtail", "xmsteera", "xmsteerb"]},
    "boostif_tapdrive": {"tail": ["xsink"]},
    "boostif_atten": {"switch": EVERY_MOS},
    "boostif_dac": {"switch": ["xsw*", "xsp", "xsn"], "DAC cell": ["xc0", "xc1", "xc2", "xc3", "xc4"]},
    "boostif_dac_units": {"DAC cell": EVERY_MOS},
}

# Drawn cells whose every MOS has a role, and the rest, which need no MOS
EXTRACTED_ROLES = {"boostif_atten": "switch", "boostif_dac_units": "DAC cell"}
EXTRACTED_OTHERS = ("boostif_inpair_core", "boostif_gain2_core", "boostif_outbuf_core")

SHOWN = 8
LISTED = "roles_"


class Unreadable(Exception):
    pass


class Instance:
    def __init__(self, name, model):
        self.name = name
        self.model = model

    @property
    def is_mos(self):
        model = self.model.lower()
        return model.startswith("sg13_") and model.endswith("mos")

    @property
    def is_high_voltage(self):
        return self.model.lower() in HIGH_VOLTAGE


def say(text):
    print(text, flush=True)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0]
        line = re.sub(r"\s\$.*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    return lines


def read_text(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise Unreadable(f"missing {path}")
    except (OSError, UnicodeDecodeError) as error:
        raise Unreadable(f"cannot read {path}: {error}")


def read_netlist(path):
    """Return the subcircuit instances of a netlist and the names of its garbled lines."""
    text = read_text(path)

    # Collect instance lines and every net
    nets = set()
    calls = []
    for line in logical_lines(text):
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        if tokens[0].lower() == ".subckt":
            nets.update(token.lower() for token in tokens[2:] if "=" not in token)
        elif tokens[0][0] in "xX":
            positional = []
            for token in tokens:
                if "=" in token:
                    break
                positional.append(token)
            calls.append(positional)
            nets.update(token.lower() for token in positional[1:-1])

    # Flag a model name that is also a net. A MOS line that lost its model ends on a node instead.
    instances = []
    garbled = []
    for positional in calls:
        if len(positional) < 3 or positional[-1].lower() in nets:
            garbled.append(positional[0])
        else:
            instances.append(Instance(positional[0], positional[-1]))
    return instances, garbled


def listing(devices):
    groups = {}
    for device in devices:
        groups.setdefault(device.model, []).append(device.name)
    parts = []
    for model, names in groups.items():
        shown = ", ".join(names[:SHOWN])
        if len(names) > SHOWN:
            shown += f" and {len(names) - SHOWN} more"
        parts.append(f"{model}: {shown}")
    return "; ".join(parts)


def read_pending(path):
    """Return the cells whose failures signoff/pending lists, by their roles_CELL keys."""
    text = read_text(path)
    keys = (line.split()[0] for line in text.splitlines() if line.strip())
    return {key[len(LISTED):] for key in keys if key.startswith(LISTED)}


class Check:
    def __init__(self, listed=()):
        self.checked = 0
        self.failing = 0
        self.listed_failing = 0
        self.stale = 0
        self.errors = 0
        self.listed = set(listed)
        self.listed_seen = set()

    def error(self, text):
        self.errors += 1
        say(f"  error: {text}")

    def load(self, path):
        try:
            instances, garbled = read_netlist(path)
        except Unreadable as problem:
            self.error(str(problem))
            return None
        for name in garbled:
            self.error(f"{path.name}: {name} has no model")
        return instances

    def report(self, view, cell, role, devices):
        failing = [device for device in devices if not (device.is_mos and device.is_high_voltage)]
        self.checked += len(devices)
        line = f"{view:<10} {cell:<20} {role:<9} {len(devices):4d} checked, {len(failing):4d} failing"
        if failing:
            line += f" ({listing(failing)})"
        if failing and cell in self.listed:
            self.listed_failing += len(failing)
            self.listed_seen.add(cell)
            line += f", a listed miss ({LISTED}{cell} in signoff/pending)"
        else:
            self.failing += len(failing)
        say(line)

    def schematic(self, folder):
        for cell, roles in SCHEMATIC.items():
            instances = self.load(folder / f"{cell}.spice")
            if instances is None:
                continue
            for role, patterns in roles.items():
                if patterns is EVERY_MOS:
                    devices = [instance for instance in instances if instance.is_mos]
                    if not devices:
                        self.error(f"{cell}: no MOS to check as {role}")
                else:
                    devices = []
                    for pattern in patterns:
                        matched = [instance for instance in instances
                                   if fnmatch.fnmatchcase(instance.name.lower(), pattern)]
                        if not any(instance.is_mos for instance in matched):
                            self.error(f"{cell}: {role} pattern {pattern} matches no MOS")
                        devices += [instance for instance in matched if instance not in devices]
                self.report("schematic", cell, role, devices)

    def extracted(self, folder):
        for cell, role in EXTRACTED_ROLES.items():
            instances = self.load(folder / f"{cell}.spice")
            if instances is None:
                continue
            devices = [instance for instance in instances if instance.is_mos]
            if not devices:
                self.error(f"{cell}: extracted netlist holds no MOS")
            self.report("extracted", cell, role, devices)

        # Check the cores, which hold no MOS today
        for cell in EXTRACTED_OTHERS:
            instances = self.load(folder / f"{cell}.spice")
            if instances is None:
                continue
            self.report("extracted", cell, "any MOS", [instance for instance in instances if instance.is_mos])

    def verdict(self):
        # Fail on a listed cell under which nothing fails, because its entry must then go
        for cell in sorted(self.listed - self.listed_seen):
            say(f"  {LISTED}{cell} is listed in signoff/pending, but nothing fails in {cell}; remove the entry")
            self.stale += 1
        failures = f"{self.failing} of {self.checked} devices are not sg13_hv MOS"
        if self.stale:
            failures += f", and {self.stale} listed cell(s) have nothing failing"
        if self.errors:
            problems = "1 problem stops" if self.errors == 1 else f"{self.errors} problems stop"
            say(f"roles: ERROR, {problems} the check, and {failures}")
            return 2
        if self.failing or self.stale:
            say(f"roles: FAIL, {failures}")
            return 1
        if self.listed_failing:
            say(f"roles: OPEN, {self.listed_failing} of {self.checked} devices are not sg13_hv MOS, "
                f"every one in a cell that signoff/pending lists")
            return 0
        say(f"roles: PASS, all {self.checked} tail, switch and DAC devices are sg13_hv MOS")
        return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", type=Path, default=ROOT / "cells", help="folder of the cell netlists")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "signoff" / "boostif" / "netlists",
                        help="folder of the extracted netlists from signoff run")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending",
                        help="list of open items, whose roles_CELL entries list a cell's failures")
    arguments = parser.parse_args()

    try:
        listed = read_pending(arguments.pending)
    except Unreadable as problem:
        say(f"  error: {problem}")
        say("roles: ERROR, the pending list cannot be read")
        return 2
    for cell in sorted(listed):
        say(f"listed in {arguments.pending}: {LISTED}{cell}")
    check = Check(listed)
    say(f"schematic from {arguments.schematic}")
    check.schematic(arguments.schematic)
    say(f"extracted from {arguments.extracted}")
    check.extracted(arguments.extracted)
    return check.verdict()


if __name__ == "__main__":
    sys.exit(main())

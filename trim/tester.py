"""Tester hooks of the trim procedure"""

import math
import os
from pathlib import Path

from measure import ngspice
from measure.bench import leaf_netlist, named_corner_header
from measure.operating import ROOT, Macro
from trim.search import FULL_SCALE, TrimError


def check_code(sign, magnitude):
    if sign not in (0, 1) or not 0 <= magnitude <= FULL_SCALE:
        raise TrimError(f"no such trim code: sign {sign}, magnitude {magnitude}")


def reading_value(text, where):
    """A reading in volts from its text; a missing, garbled or infinite one raises TrimError."""
    if text is None or not str(text).strip():
        raise TrimError(f"no reading {where}")
    try:
        value = float(str(text).strip())
    except ValueError:
        raise TrimError(f"reading {where} is {str(text).strip()!r}, not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"reading {where} is {str(text).strip()!r}, not a finite number")
    return value


class Tester:
    """One part on the tester: apply a trim code, read the differential output DC, write the final code.

    The final code goes to code_file, which is removed first so that a run that fails leaves none.
    """

    def __init__(self, code_file=None):
        self.code_file = Path(code_file) if code_file else None
        self.sign = 0
        self.magnitude = 0
        if self.code_file:
            self.code_file.unlink(missing_ok=True)

    def apply(self, sign, magnitude):
        check_code(sign, magnitude)
        self.sign, self.magnitude = sign, magnitude

    def read(self):
        raise NotImplementedError

    def write(self, sign, magnitude):
        check_code(sign, magnitude)
        if not self.code_file:
            return

        # Write beside the file and rename, so that the code file is never seen half written
        self.code_file.parent.mkdir(parents=True, exist_ok=True)
        scratch = self.code_file.with_name(self.code_file.name + ".part")
        scratch.write_text(f"trim_sign = {sign}\ntrim_magnitude = {magnitude}\ntrim_code = {sign << 5 | magnitude}\n")
        os.replace(scratch, self.code_file)

    def where(self):
        return f"at sign {self.sign}, magnitude {self.magnitude}"


class TableTester(Tester):
    """Readings from a text file of lines 'sign magnitude volts', as a tester's hook would hand them over."""

    def __init__(self, path, code_file=None):
        super().__init__(code_file)
        self.path = Path(path)
        self.table = {}
        for number, line in enumerate(self.path.read_text().splitlines(), 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if len(words) > 3:
                raise TrimError(f"{self.path} line {number}: {line.strip()!r} is not 'sign magnitude volts'")
            try:
                code = int(words[0]), int(words[1])
            except (ValueError, IndexError):
                raise TrimError(f"{self.path} line {number}: {line.strip()!r} names no code") from None
            if code in self.table:
                raise TrimError(f"{self.path} line {number}: a second reading at sign {code[0]}, magnitude {code[1]}")
            self.table[code] = words[2] if len(words) == 3 else None

    def read(self):
        return reading_value(self.table.get((self.sign, self.magnitude)), self.where())


class SimulatedPart(Tester):
    """boostif_analog in ngspice: inputs shorted through the 100 ohm source at the common mode, gain code 0.

    offset is a known input offset in volts in series with inp, seed draws the kit's mismatch
    (none without it), and corner is one of signoff/boostif.limits.toml.
    """

    def __init__(self, folder, corner="tt", seed=None, offset=0.0, netlist=None, code_file=None, root=ROOT):
        super().__init__(code_file)
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.offset = offset
        self.header = named_corner_header(Path(root), self.folder, corner, seed)
        self.netlist = Path(netlist) if netlist else leaf_netlist(Path(root), self.folder)
        self.macro = Macro(root, self.folder, self.netlist)

    def read(self):
        try:
            return self.macro.output(self.header, 0, self.sign, self.magnitude, offset=self.offset)
        except ngspice.SimulationError as error:
            raise TrimError(f"no reading {self.where()}: {error}") from None

    def input_offset(self, sign, magnitude):
        """Input-referred offset in volts at one code, read with the servo, which a tester does not have."""
        check_code(sign, magnitude)
        try:
            return self.macro.offset(self.header, 0, sign, magnitude, offset=self.offset)[1]
        except ngspice.SimulationError as error:
            raise TrimError(f"no input-referred reading at sign {sign}, magnitude {magnitude}: {error}") from None

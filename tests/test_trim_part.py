"""Trim procedure on the transistor macro"""

import tempfile
import time
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from trim.procedure import trim_part
from trim.search import TrimError
from trim.tester import SimulatedPart

OFFSET = 8e-3
# Near full scale the untrimmed output sits on the stage-1 clamp, and only the sign of each reading counts
NEAR_FULL_SCALE = 23e-3
# Past magnitude 31 by 0.15 of a step at tt: the reading there keeps its sign but is well trimmed
AT_FULL_SCALE = 26.2e-3
BEYOND = 40e-3


def say(text):
    print(text, flush=True)


class DroppedReading(SimulatedPart):
    """A part whose reading at sign 1, magnitude 16 never arrives."""

    def read(self):
        return None if (self.sign, self.magnitude) == (1, 16) else super().read()


class GarbledReading(SimulatedPart):
    """A part whose reading at sign 1, magnitude 16 arrives as text."""

    def read(self):
        value = super().read()
        return f"{value:.4f} V" if (self.sign, self.magnitude) == (1, 16) else value


class KnownOffset(unittest.TestCase):
    """Known offsets in series with inp, nulled at tt with no mismatch."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="trim_part_")
        cls.parts = {}

        # The four parts are trimmed at once, each in its own folder, and their logs printed in turn
        offsets = (OFFSET, -OFFSET, NEAR_FULL_SCALE, AT_FULL_SCALE)
        with ThreadPoolExecutor(max_workers=len(offsets)) as pool:
            for offset, found, lines in pool.map(cls.trimmed, offsets):
                for line in lines:
                    say(line)
                cls.parts[offset] = found

    @classmethod
    def trimmed(cls, offset):
        """Trim one part; returns its offset, (part, result, residual, LSB) and its log lines."""
        started = time.monotonic()
        lines = [f"\n  trim of {offset * 1e3:+g} mV"]
        folder = Path(cls.folder.name) / f"part{offset * 1e3:+g}"
        part = SimulatedPart(folder, offset=offset, code_file=folder / "code.txt")
        result = trim_part(part, lines.append)

        # Read the input-referred residual and one LSB around the code with the servo
        other = result.magnitude + 1 if result.magnitude < 31 else result.magnitude - 1
        residual = part.input_offset(result.sign, result.magnitude)
        lsb = abs(residual - part.input_offset(result.sign, other))
        lines.append(f"  code {result.code}, input-referred residual {residual * 1e3:+.4f} mV, "
                     f"LSB {lsb * 1e3:.4f} mV, {time.monotonic() - started:.0f} s")
        return offset, (part, result, residual, lsb), lines

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_positive_offset_nulled(self):
        part, result, residual, lsb = self.parts[OFFSET]
        self.assertEqual(result.sign, 1)
        self.assertTrue(0.5e-3 < lsb < 1.5e-3, lsb)
        self.assertAlmostEqual(result.magnitude * lsb, OFFSET, delta=1.5 * lsb)
        self.assertLessEqual(abs(residual), lsb / 2)
        self.assertIn(f"trim_code = {result.code}\n", part.code_file.read_text())

    def test_reversed_offset_nulled(self):
        part, result, residual, lsb = self.parts[-OFFSET]
        positive = self.parts[OFFSET][1]
        self.assertEqual(result.sign, 0)
        self.assertLessEqual(abs(result.magnitude - positive.magnitude), 1)
        self.assertLessEqual(abs(residual), lsb / 2)
        self.assertIn(f"trim_code = {result.code}\n", part.code_file.read_text())

    def test_offset_near_full_scale_nulled(self):
        part, result, residual, lsb = self.parts[NEAR_FULL_SCALE]
        self.assertEqual(result.sign, 1)
        self.assertGreaterEqual(result.magnitude, 25)
        self.assertLessEqual(abs(residual), lsb / 2)


    def test_offset_at_full_scale_accepted(self):
        part, result, residual, lsb = self.parts[AT_FULL_SCALE]
        self.assertEqual((result.sign, result.magnitude), (1, 31))
        self.assertGreater(result.residual, 0)
        self.assertLessEqual(result.residual, result.lsb / 2)
        self.assertLessEqual(abs(residual), lsb / 2)
        self.assertIn("trim_code = 63\n", part.code_file.read_text())


class FailingPart(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="trim_part_")
        self.addCleanup(self.folder.cleanup)
        self.code = Path(self.folder.name) / "code.txt"

    def test_missing_reading_fails(self):
        part = DroppedReading(self.folder.name, offset=OFFSET, code_file=self.code)
        with self.assertRaisesRegex(TrimError, "no reading at sign 1, magnitude 16"):
            trim_part(part, say)
        self.assertFalse(self.code.exists())

    def test_failed_simulation_fails(self):
        netlist = Path(self.folder.name) / "cells.spice"
        netlist.write_text("* leaf cells\n.include nokit_cells.spice\n")
        part = SimulatedPart(self.folder.name, offset=OFFSET, netlist=netlist, code_file=self.code)
        with self.assertRaisesRegex(TrimError, "no reading at sign 0, magnitude 0"):
            trim_part(part, say)
        self.assertFalse(self.code.exists())

    def test_garbled_reading_fails(self):
        part = GarbledReading(self.folder.name, offset=OFFSET, code_file=self.code)
        with self.assertRaisesRegex(TrimError, "not a number"):
            trim_part(part, say)
        self.assertFalse(self.code.exists())

    def test_beyond_full_scale_fails(self):
        part = SimulatedPart(self.folder.name, offset=BEYOND, code_file=self.code)
        with self.assertRaisesRegex(TrimError, "beyond full scale"):
            trim_part(part, say)
        self.assertFalse(self.code.exists())


if __name__ == "__main__":
    unittest.main()

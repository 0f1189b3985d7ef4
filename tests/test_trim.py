"""Trim search and procedure tests"""

import argparse
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from measure import ngspice, operating
from measure.operating import Macro, last_analysis
from trim import search as trim
from trim.__main__ import volts
from trim.procedure import trim_part
from trim.tester import TableTester, reading_value

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"


def quiet(text):
    pass


def linear_dac(offset, lsb=1e-3):
    """Offset after trim for a DAC whose sign 1 removes positive offset, one LSB a code."""
    return lambda sign, magnitude: offset - (1 if sign else -1) * magnitude * lsb


class LaggingTester(TableTester):
    """Each reading is that of the code loaded before the current one, as when the tester reads
    before load_trim acts."""

    def __init__(self, path, code_file=None):
        super().__init__(path, code_file)
        self.previous = (0, 0)

    def apply(self, sign, magnitude):
        self.previous = (self.sign, self.magnitude)
        super().apply(sign, magnitude)

    def read(self):
        return reading_value(self.table.get(self.previous), f"at sign {self.previous[0]}, magnitude {self.previous[1]}")


class TrimSearch(unittest.TestCase):
    def test_positive_offset(self):
        found = trim.search(linear_dac(15.9e-3))
        self.assertEqual((found.sign, found.magnitude), (1, 16))
        self.assertAlmostEqual(found.residual, -0.1e-3, delta=1e-9)
        self.assertEqual(found.readings[0][:2], (0, 0))
        self.assertEqual(found.code, 0b110000)

    def test_negative_offset(self):
        found = trim.search(linear_dac(-15.9e-3))
        self.assertEqual((found.sign, found.magnitude), (0, 16))
        self.assertAlmostEqual(found.residual, 0.1e-3, delta=1e-9)

    def test_keeps_lower_code(self):
        found = trim.search(linear_dac(5.3e-3))
        self.assertEqual((found.sign, found.magnitude), (1, 5))
        self.assertAlmostEqual(found.residual, 0.3e-3, delta=1e-9)

    def test_every_reading_returned(self):
        found = trim.search(linear_dac(15.9e-3))
        codes = [(sign, magnitude) for sign, magnitude, _ in found.readings]
        self.assertEqual(codes, [(0, 0), (1, 16), (1, 8), (1, 12), (1, 14), (1, 15)])
        for sign, magnitude, value in found.readings:
            self.assertAlmostEqual(value, linear_dac(15.9e-3)(sign, magnitude), delta=1e-12)

    def test_full_scale(self):
        found = trim.search(linear_dac(40e-3))
        self.assertEqual((found.sign, found.magnitude), (1, 31))
        self.assertAlmostEqual(found.residual, 9e-3, delta=1e-9)
        self.assertTrue(found.beyond_full_scale)

    def test_beyond_full_scale_either_sign(self):
        self.assertTrue(trim.search(linear_dac(-31.4e-3)).beyond_full_scale)
        self.assertTrue(trim.search(linear_dac(31.4e-3)).beyond_full_scale)
        inside = trim.search(linear_dac(-30.6e-3))
        self.assertEqual((inside.sign, inside.magnitude, inside.beyond_full_scale), (0, 31, False))
        self.assertFalse(trim.search(linear_dac(30.4e-3)).beyond_full_scale)

    def test_full_scale_judged_on_measured_step(self):
        inside = trim.search(linear_dac(31.3e-3))
        self.assertTrue(inside.beyond_full_scale)
        verdict = trim.judge(inside)
        self.assertTrue(verdict.accepted, verdict.reason)
        self.assertEqual(verdict.neighbour, 30)
        self.assertAlmostEqual(verdict.step, 1e-3, delta=1e-12)
        for offset in (31.6e-3, -31.6e-3, 32.9e-3):
            with self.subTest(offset=offset):
                verdict = trim.judge(trim.search(linear_dac(offset)))
                self.assertFalse(verdict.accepted)
                self.assertIn("beyond full scale", verdict.reason)

    def test_mid_scale_judged_on_measured_step(self):
        found = trim.search(linear_dac(5.3e-3))
        verdict = trim.judge(found)
        self.assertTrue(verdict.accepted)
        self.assertEqual(verdict.neighbour, 6)
        self.assertAlmostEqual(verdict.step, 1e-3, delta=1e-12)

        # A code whose neighbour barely moves leaves more than half a step
        stuck = trim.Trim(1, 9, 0.4e-3, [(0, 0, 9.4e-3), (1, 9, 0.4e-3), (1, 10, -0.2e-3)], 10)
        self.assertFalse(trim.judge(stuck).accepted)
        self.assertTrue(trim.judge(stuck, noise=0.2e-3).accepted)
        still = trim.Trim(1, 9, 0.4e-3, [(0, 0, 9.4e-3), (1, 9, 0.4e-3), (1, 10, 0.4e-3)], 10)
        self.assertIn("does not act", trim.judge(still).reason)

    def test_out_of_range_reading_fails(self):
        with self.assertRaisesRegex(trim.TrimError, "wrong unit"):
            trim.checked(140.0, 0, 0, limit=1.0)
        self.assertEqual(trim.checked(-0.6, 0, 0, limit=1.0), -0.6)

    def test_bad_reading_fails(self):
        for bad in (None, "1e-3", math.nan, math.inf, True):
            with self.subTest(bad=bad), self.assertRaises(trim.TrimError):
                trim.search(lambda sign, magnitude: bad if magnitude == 8 else linear_dac(15.9e-3)(sign, magnitude))


class TableProcedure(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="trim_")
        self.addCleanup(self.folder.cleanup)
        self.code = Path(self.folder.name) / "code.txt"

    def trim(self, case):
        return trim_part(TableTester(case, self.code), quiet)

    def variant(self, value):
        """The positive case with its reading at sign 1, magnitude 12 replaced."""
        path = Path(self.folder.name) / "variant.txt"
        path.write_text((CASES / "trim_positive.txt").read_text().replace("1 12 -0.040", f"1 12 {value}"))
        return path

    def test_positive_part(self):
        result = self.trim(CASES / "trim_positive.txt")
        self.assertEqual((result.sign, result.magnitude, result.code), (1, 9, 41))
        self.assertAlmostEqual(result.residual, 5e-3, delta=1e-12)
        self.assertAlmostEqual(result.lsb, 15e-3, delta=1e-12)
        self.assertEqual(self.code.read_text(), "trim_sign = 1\ntrim_magnitude = 9\ntrim_code = 41\n")

    def test_negative_part(self):
        result = self.trim(CASES / "trim_negative.txt")
        self.assertEqual((result.sign, result.magnitude, result.code), (0, 9, 9))
        self.assertAlmostEqual(result.residual, -5e-3, delta=1e-12)
        self.assertIn("trim_code = 9\n", self.code.read_text())

    def test_beyond_full_scale_fails(self):
        with self.assertRaisesRegex(trim.TrimError, "beyond full scale"):
            self.trim(CASES / "trim_beyond.txt")
        self.assertFalse(self.code.exists())

    def test_missing_reading_fails(self):
        with self.assertRaisesRegex(trim.TrimError, "no reading at sign 1, magnitude 12"):
            self.trim(CASES / "trim_missing.txt")
        self.assertFalse(self.code.exists())

    def test_garbled_reading_fails(self):
        with self.assertRaisesRegex(trim.TrimError, "not a number"):
            self.trim(CASES / "trim_garbled.txt")
        for value in ("nan", "inf", "-inf", "1e-3V", ""):
            with self.subTest(value=value), self.assertRaises(trim.TrimError):
                self.trim(self.variant(value))
        self.assertFalse(self.code.exists())

    def test_garbled_line_fails(self):
        for line in ("1 x 0.1", "1", "1 12 0.1 0.2"):
            with self.subTest(line=line), self.assertRaises(trim.TrimError):
                self.trim(self.variant(f"-0.040\n{line}"))

    def test_lagging_tester_fails(self):
        # The search alone takes magnitude 16 with 10.7 LSB left; the re-read shows the lag
        with self.assertRaisesRegex(trim.TrimError, "re-read at sign 1, magnitude 16"):
            trim_part(LaggingTester(CASES / "trim_lagging.txt", self.code), quiet)
        self.assertFalse(self.code.exists())

    def test_prompt_tester_trims_lagging_case(self):
        result = self.trim(CASES / "trim_lagging.txt")
        self.assertEqual((result.sign, result.magnitude), (1, 5))
        self.assertAlmostEqual(result.residual, 0.0045, delta=1e-12)
        self.assertIn("trim_code = 37\n", self.code.read_text())

    def test_millivolt_readings_fail(self):
        with self.assertRaisesRegex(trim.TrimError, "sign 0, magnitude 0 is 140 V.*wrong unit"):
            self.trim(CASES / "trim_millivolts.txt")
        self.assertFalse(self.code.exists())

    def test_full_scale_within_half_step_accepted(self):
        result = self.trim(CASES / "trim_full_scale_inside.txt")
        self.assertEqual((result.sign, result.magnitude, result.code), (1, 31, 63))
        self.assertAlmostEqual(result.residual, 4.5e-3, delta=1e-12)
        self.assertAlmostEqual(result.lsb, 15e-3, delta=1e-12)
        self.assertIn("trim_code = 63\n", self.code.read_text())

    def test_full_scale_beyond_half_step_fails(self):
        with self.assertRaisesRegex(trim.TrimError, "beyond full scale"):
            self.trim(CASES / "trim_full_scale_beyond.txt")
        self.assertFalse(self.code.exists())

    def test_stale_code_removed(self):
        self.code.write_text("trim_code = 63\n")
        with self.assertRaises(trim.TrimError):
            self.trim(CASES / "trim_missing.txt")
        self.assertFalse(self.code.exists())


class Command(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="trim_")
        self.addCleanup(self.folder.cleanup)
        self.code = Path(self.folder.name) / "code.txt"

    def run_trim(self, *words):
        return subprocess.run([sys.executable, "-m", "trim", "--code", str(self.code), *words], cwd=ROOT,
                              capture_output=True, text=True)

    def test_positive_part(self):
        done = self.run_trim("--readings", str(CASES / "trim_positive.txt"))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("trim code 41: sign 1, magnitude 9", done.stdout)
        self.assertIn("residual +5.000 mV at the output, +0.33 LSB", done.stdout)
        self.assertIn("trim_code = 41", self.code.read_text())

    def test_failures_exit_non_zero(self):
        for case, message in (("trim_missing.txt", "no reading"), ("trim_garbled.txt", "not a number"),
                              ("trim_beyond.txt", "beyond full scale"), ("trim_absent.txt", "No such file"),
                              ("trim_millivolts.txt", "wrong unit"),
                              ("trim_full_scale_beyond.txt", "beyond full scale")):
            with self.subTest(case=case):
                done = self.run_trim("--readings", str(CASES / case))
                self.assertEqual(done.returncode, 1)
                self.assertIn(message, done.stderr)
                self.assertIn("no code written", done.stderr)
                self.assertFalse(self.code.exists())

    def test_full_scale_part(self):
        done = self.run_trim("--readings", str(CASES / "trim_full_scale_inside.txt"))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("trim code 63: sign 1, magnitude 31", done.stdout)
        self.assertIn("re-read at sign 1 magnitude 31", done.stdout)
        self.assertIn("+0.30 LSB", done.stdout)

    def test_unknown_corner_fails(self):
        done = self.run_trim("--corner", "nokit", "--folder", self.folder.name)
        self.assertEqual(done.returncode, 1)
        self.assertIn("no corner nokit", done.stderr)
        self.assertFalse(self.code.exists())


class Voltages(unittest.TestCase):
    def test_known_values(self):
        for text, value in (("8m", 8e-3), ("-8mV", -8e-3), ("0.008", 8e-3), ("1.5e-3", 1.5e-3), ("250u", 250e-6),
                            ("+.5m", 0.5e-3)):
            with self.subTest(text=text):
                self.assertAlmostEqual(volts(text), value, delta=1e-15)

    def test_garbled_fails(self):
        for text in ("eight", "8x", "nan", "", "8 m", "1e999"):
            with self.subTest(text=text), self.assertRaises(argparse.ArgumentTypeError):
                volts(text)


class OffsetSource(unittest.TestCase):
    def test_source_in_series_with_inp(self):
        macro = Macro(ROOT, tempfile.gettempdir(), "cells.spice")
        plain = macro.deck("header.spice", servo=False)
        self.assertIn("\nrsp sp inp 50\n", plain)
        self.assertNotIn("voffset", plain)
        shifted = macro.deck("header.spice", servo=False, offset=-8e-3)
        self.assertIn("\nvoffset so sp -0.008\nrsp so inp 50\n", shifted)
        self.assertNotIn("rsp sp inp", shifted)
        with self.assertRaises(ValueError):
            macro.deck("header.spice", offset=math.nan)


class Series(unittest.TestCase):
    """Several readings in one run, the sources altered between them."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="trim_")
        self.addCleanup(self.folder.cleanup)
        self.header = Path(self.folder.name) / "header.spice"
        self.header.write_text(".temp -40\n.param vdd=2.25\n.param vddd=1.08\n")
        self.macro = Macro(ROOT, self.folder.name, "cells.spice")

    def fake(self, values):
        def run(header, gain, sign, magnitude, servo, names, analysis, vcm, slopes, loose):
            self.asked = dict(code=(gain, sign, magnitude), servo=servo, analysis=analysis, vcm=vcm, slopes=slopes,
                              loose=loose)
            return {name: values.get(name, 0.0) for name in names}
        self.macro.run = run

    def test_alters_only_what_changes(self):
        self.fake({"low_vcm": 1.7, "low": -2e-4, "out15_vcm": 1.8, "out15": 3e-3, "out15_first": 2e-3,
                   "high_vcm": 1.8})
        cases = [("high", "dc temp 27 -40 -6.7", 0, 1, 5, 1.8), ("low", "dc temp 27 -40 -6.7", 0, 1, 5, 1.7),
                 ("out15", "op", 15, 1, 5, 1.8)]
        found = self.macro.series(self.header, cases)
        lines = self.asked["analysis"].splitlines()
        self.assertEqual(self.asked["code"], (0, 1, 5))
        self.assertEqual(lines[0], "dc temp 27 -40 -6.7")
        self.assertIn("alter vcmset dc = 1.7", lines)
        self.assertIn("alter vsel0 dc = 0", lines)
        self.assertIn("alter vsel15 dc = 0", lines)
        self.assertFalse([line for line in lines if line.startswith("alter vmag") or line.startswith("alter vsign")])
        self.assertEqual(last_analysis(self.asked["analysis"]), "op")
        self.assertEqual(found["low"][:3], (-0.0, 2e-4, 1.7))
        self.assertEqual(found["out15"][:2], (-2e-3, -3e-3))

    def test_crossing_slopes_set_and_cleared(self):
        self.fake({"held_vcm": 1.8, "cold_vcm": 1.7, "cold_vdd": 2.75})
        cases = [("held", "op", 0, 0, 4, 1.8), ("cold", "dc temp 27 -40 -6.7", 0, 0, 4, 1.8, (0.4, -0.0037)),
                 ("again", "op", 0, 0, 4, 1.8)]
        with self.assertRaisesRegex(ngspice.SimulationError, "case again ended"):
            self.macro.series(self.header, cases)
        lines = self.asked["analysis"].splitlines()
        self.assertEqual(self.asked["slopes"], (0.0, 0.0))
        self.assertIn("alter vcmslope dc = 0.4", lines)
        self.assertIn("alter vvddslope dc = -0.0037", lines)
        self.assertIn("alter vcmslope dc = 0", lines)
        self.fake({"held_vcm": 1.8, "again_vcm": 1.8, "cold_vcm": 1.7, "cold_vdd": 2.75})
        self.assertEqual(self.macro.series(self.header, cases)["cold"].vdd, 2.75)

    def test_direct_point_read_as_scalar_and_swept_when_it_fails(self):
        asked = []

        def run(header, gain, sign, magnitude, servo, names, analysis, vcm, slopes, loose):
            asked.append(analysis)
            if len(asked) == 1:
                raise ngspice.SimulationError("no start converged")
            return {name: (1.8 if name.endswith("_vcm") else 0.0) for name in names}
        self.macro.run = run
        cases = [("cold", operating.temperature_point(-40), 0, 0, 4, 1.8)]
        self.macro.series(self.header, cases)
        direct, slow = (analysis.splitlines() for analysis in asked)
        self.assertEqual(direct[0], "dc temp -40 -40 1")
        self.assertIn("let cold = v(null)", direct)
        self.assertEqual(slow[0], operating.temperature_sweep(-40))
        self.assertIn("let cold = v(null)[last]", slow)

    def test_code_nodes_left_out_only_when_the_code_changes(self):
        self.fake({"low_vcm": 1.7, "high_vcm": 1.8, "out15_vcm": 1.8})
        self.macro.series(self.header, [("high", "op", 0, 1, 5, 1.8), ("low", "op", 0, 1, 5, 1.7)])
        self.assertFalse(self.asked["loose"])
        self.macro.series(self.header, [("high", "op", 0, 1, 5, 1.8), ("out15", "op", 15, 1, 5, 1.8)])
        self.assertTrue(self.asked["loose"])

    def test_loosened_start(self):
        nodeset = Path(self.folder.name) / "op001_nodeset.spice"
        kept = [".nodeset v(xdut.s1p)=1.77", ".nodeset v(outp)=2.04", ".nodeset v(xdut.xatten.tapp8)=1.77",
                ".nodeset v(xdut.xdac.sum)=0.97"]
        dropped = [".nodeset v(sel0)=1.08", ".nodeset v(dsel15)=1.08", ".nodeset v(xdut.d0)=2.2",
                   ".nodeset v(xdut.dx15)=2.2", ".nodeset v(xdut.xls3.inb)=1.08", ".nodeset v(xdut.g0)=0.62",
                   ".nodeset v(xdut.t4)=2.2", ".nodeset v(xdut.tsignb)=2.25", ".nodeset v(xdut.xdac.c4)=0.78",
                   ".nodeset v(mag4)=1.08", ".nodeset v(dsign)=0"]
        nodeset.write_text("* node voltages of step 1\n" + "\n".join(kept + dropped) + "\n")
        start = self.macro.loosened(f".include {nodeset}")
        loose = Path(start.split()[1])
        self.assertEqual(loose.name, "op001_nodeset_loose.spice")
        self.assertEqual(loose.read_text().splitlines(), ["* node voltages of step 1"] + kept)

    def test_start_between_trim_codes(self):
        folder = Path(self.folder.name)
        low, high = folder / "op001_nodeset.spice", folder / "op002_nodeset.spice"
        low.write_text(".nodeset v(xdut.s1p)=1.70\n.nodeset v(xdut.t4)=0\n.nodeset v(null)=-0.010\n")
        high.write_text(".nodeset v(xdut.s1p)=1.80\n.nodeset v(xdut.t4)=2.2\n.nodeset v(null)=0.010\n")
        self.macro.solved[self.header, 0, True, 0.0] = {0: low, 16: high}
        self.assertIsNone(self.macro.between((0, 1, 20), self.header, True, 0.0))
        self.assertIsNone(self.macro.between((0, 1, 8), self.header, False, 0.0))
        path = self.macro.between((0, 1, 4), self.header, True, 0.0)
        self.assertEqual(operating.node_voltages(path), {"xdut.s1p": 1.725, "null": -0.005})
        self.assertIn(f".include {path}", self.macro.starts((0, 1, 4), self.header, True, 0.0))
        self.assertEqual(operating.signed(0, 4), -4)

    def test_false_null_and_wrong_common_mode_fail(self):
        cases = [("held", "op", 0, 0, 4, 1.8)]
        self.fake({"held_vcm": 1.8, "held": 0.3})
        with self.assertRaisesRegex(ngspice.SimulationError, "false null"):
            self.macro.series(self.header, cases)
        self.fake({"held_vcm": 1.7})
        with self.assertRaisesRegex(ngspice.SimulationError, "not 1.8 V"):
            self.macro.series(self.header, cases)

    def test_deck_sets_common_mode(self):
        deck = self.macro.deck("header.spice", vcm=1.7)
        self.assertIn("\nvcmset cmset 0 1.7\n", deck)
        self.assertIn("let vin = v(null)\n", self.macro.deck("header.spice", analysis="dc temp 27 -40 -6.7\nop"))


if __name__ == "__main__":
    unittest.main()

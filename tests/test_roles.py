"""Device role check tests"""

import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases" / "roles"
SCRIPT = TESTS / "roles.py"


def say(text):
    print(text, flush=True)


class Roles(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="roles_")
        self.addCleanup(self.folder.cleanup)
        self.cells = Path(self.folder.name) / "cells"
        self.netlists = Path(self.folder.name) / "netlists"
        shutil.copytree(CASES / "cells", self.cells)
        shutil.copytree(CASES / "netlists", self.netlists)

        self.pending = Path(self.folder.name) / "pending"
        self.pending.write_text("ngspice_ac_electrothermal  tool: an entry of another kind\n")

    def run_check(self):
        result = subprocess.run([sys.executable, str(SCRIPT), "--schematic", str(self.cells),
                                 "--extracted", str(self.netlists), "--pending", str(self.pending)],
                                capture_output=True, text=True)
        say("  " + (result.stdout.strip().splitlines() or ["(no output)"])[-1])
        return result

    def test_clean_passes(self):
        say("roles: every tail, switch and DAC cell is sg13_hv")
        result = self.run_check()
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("roles: PASS", result.stdout)

    def test_lv_switch_fails(self):
        say("roles: one attenuator switch is sg13_lv_pmos")
        shutil.copy(CASES / "lv_switch.spice", self.cells / "boostif_atten.spice")
        result = self.run_check()
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("1 failing (sg13_lv_pmos: xswitchn1)", result.stdout)

    def test_lv_tail_fails(self):
        say("roles: one loop tail is sg13_lv_nmos")
        shutil.copy(CASES / "lv_tail.spice", self.cells / "boostif_cmloop.spice")
        result = self.run_check()
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("1 failing (sg13_lv_nmos: xmsteerb)", result.stdout)

    def test_missing_extraction_fails(self):
        say("roles: the DAC units were never extracted")
        (self.netlists / "boostif_dac_units.spice").unlink()
        result = self.run_check()
        self.assertEqual(result.returncode, 2, result.stdout)
        self.assertIn("missing", result.stdout)

    def test_unmatched_pattern_fails(self):
        say("roles: the tap drive sink is renamed")
        shutil.copy(CASES / "renamed_tail.spice", self.cells / "boostif_tapdrive.spice")
        result = self.run_check()
        self.assertEqual(result.returncode, 2, result.stdout)
        self.assertIn("pattern xsink matches no MOS", result.stdout)

    def test_garbled_line_fails(self):
        say("roles: an attenuator switch has lost its model")
        shutil.copy(CASES / "garbled_switch.spice", self.cells / "boostif_atten.spice")
        result = self.run_check()
        self.assertEqual(result.returncode, 2, result.stdout)
        self.assertIn("xswitchp1 has no model", result.stdout)

    def test_listed_switch_is_open(self):
        say("roles: one attenuator switch is sg13_lv_pmos, and the attenuator is listed")
        shutil.copy(CASES / "lv_switch.spice", self.cells / "boostif_atten.spice")
        shutil.copy(CASES / "pending_atten", self.pending)
        result = self.run_check()
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("roles: OPEN, 1 of 33", result.stdout)

    def test_listed_tail_elsewhere_fails(self):
        say("roles: one loop tail is sg13_lv_nmos, and only the attenuator is listed")
        shutil.copy(CASES / "lv_tail.spice", self.cells / "boostif_cmloop.spice")
        shutil.copy(CASES / "lv_switch.spice", self.cells / "boostif_atten.spice")
        shutil.copy(CASES / "pending_atten", self.pending)
        result = self.run_check()
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("roles: FAIL, 1 of 33", result.stdout)

    def test_listed_but_clean_fails(self):
        say("roles: the attenuator is listed, but its switches are all sg13_hv")
        shutil.copy(CASES / "pending_atten", self.pending)
        result = self.run_check()
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("remove the entry", result.stdout)

    def test_missing_pending_fails(self):
        say("roles: the pending list is missing")
        self.pending.unlink()
        result = self.run_check()
        self.assertEqual(result.returncode, 2, result.stdout)
        self.assertIn("missing", result.stdout)


if __name__ == "__main__":
    unittest.main()

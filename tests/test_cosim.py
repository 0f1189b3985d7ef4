"""Logic and model cosimulation bench tests"""

import re
import subprocess
import tempfile
import unittest
from pathlib import Path

from measure import ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cosim.sp"
INSTANCE = "vos={bench_vos} trim_lsb={bench_lsb} gain0_db={bench_gain0}"


def run_deck(text):
    """Run a copy of the deck outside signoff at 2.5 V and 1.2 V; return its log."""
    text = text.replace("$ROOT", str(ROOT))
    text = re.sub(r"^\.include (\S+)", lambda match: f".include {ROOT / match.group(1)}", text, flags=re.M)
    title, body = text.split("\n", 1)
    text = f"{title}\n.param vdd=2.5 vddd=1.2\n{body}"
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "cosim.sp"
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                                env=ngspice.environment(folder))
    return result.stdout + result.stderr


def failures(log):
    counts = re.findall(r"^failures = (\S+)$", log, re.M)
    if len(counts) != 1:
        raise ValueError("the bench printed no single failure count")
    return float(counts[0])


def failed_slots(log):
    return sorted({int(slot) for slot in re.findall(r"^FAIL slot (\d+):", log, re.M)})


class CosimBench(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("building the logic image and the model", flush=True)
        subprocess.run(["make", "-s", "rtl", "model"], cwd=ROOT, check=True)
        cls.deck = DECK.read_text()
        if INSTANCE not in cls.deck:
            raise AssertionError("the deck's model instance is not in the form these tests edit")

    def test_clean(self):
        print("cosim deck as committed", flush=True)
        log = run_deck(self.deck)
        self.assertEqual(failures(log), 0, failed_slots(log))
        self.assertEqual(len(re.findall(r"^slot \d+:", log, re.M)), 21)

    def test_offset_doubled(self):
        print("model offset twice what the checks expect", flush=True)
        log = run_deck(self.deck.replace(INSTANCE, INSTANCE.replace("vos={bench_vos}", "vos={2*bench_vos}")))
        self.assertEqual(failed_slots(log), list(range(21)))

    def test_trim_sign_swapped(self):
        print("checks with the trim sign swapped", flush=True)
        log = run_deck(self.deck.replace("(2 * sign[k] - 1)", "(1 - 2 * sign[k])"))
        self.assertEqual(failed_slots(log), [k for k in range(21) if k not in (0, 19)])

    def test_gain_doubled(self):
        print("model gain twice what the checks expect", flush=True)
        log = run_deck(self.deck.replace(INSTANCE, INSTANCE.replace("gain0_db={bench_gain0}", "gain0_db={bench_gain0+6.0206}")))
        self.assertEqual(failed_slots(log), list(range(21)))

    def test_one_step_slipped(self):
        print("code 5 attenuating 6 dB", flush=True)
        log = run_deck(self.deck.replace("att5_db=5 ", "att5_db=6 "))
        self.assertEqual(failed_slots(log), [7])

    def test_strobes_held_low(self):
        print("load strobes held low", flush=True)
        deck = re.sub(r"^(vload|vloadt) (\S+) 0 pwl\(.*?\)$", r"\1 \2 0 0", self.deck, flags=re.M | re.S)
        self.assertEqual(len(re.findall(r"^vload", deck, re.M)), 2)
        log = run_deck(deck)
        self.assertEqual(failed_slots(log), [k for k in range(21) if k not in (0, 19)])

    def test_no_count_fails(self):
        with self.assertRaises(ValueError):
            failures("slot 0: code 15\n")
        with self.assertRaises(ValueError):
            failures("failures = 0.000000e+00\nfailures = 0.000000e+00\n")


if __name__ == "__main__":
    unittest.main()

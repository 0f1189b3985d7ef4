"""Measurement code tests"""

import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from benches import density, trim as trim_bench
from measure import bench, ft, ngspice, operating, p1db, steps, tones


def parabola_ft(currents, peak_current=2.7e-3, peak_ghz=350.0, curvature=60.0):
    return peak_ghz - curvature * np.log(np.asarray(currents) / peak_current) ** 2


class Tones(unittest.TestCase):
    time = np.arange(0, 150e-9, 25e-12)

    def test_three_tones_read_back(self):
        print("tones: three tones, an offset and a drift read back", flush=True)
        vin = sum(1e-3 * np.sin(2 * np.pi * f * self.time) for f in (20e6, 100e6, 300e6))
        vout = 0.3 + 1e3 * self.time + sum(g * 1e-3 * np.sin(2 * np.pi * f * self.time - phase)
                                           for f, g, phase in ((20e6, 20.0, 0.1), (100e6, 17.0, 0.5), (300e6, 18.0, 1.2)))
        found = tones.gains(self.time, vin, vout, (20e6, 100e6, 300e6), start=100e-9)
        for value, gain, phase in zip(found, (20.0, 17.0, 18.0), (0.1, 0.5, 1.2)):
            self.assertAlmostEqual(abs(value), gain, places=6)
            self.assertAlmostEqual(-np.angle(value), phase, places=6)

    def test_short_window_fails(self):
        print("tones: a window shorter than a period of the lowest tone fails", flush=True)
        with self.assertRaises(ValueError):
            tones.phasors(self.time, np.sin(2 * np.pi * 20e6 * self.time), (20e6,), start=130e-9)


class DcNetlist(unittest.TestCase):
    def test_capacitors_dropped_and_the_rest_kept(self):
        print("dc netlist: capacitor cards and their continuations dropped, devices kept")
        text = ("* cells\n.subckt cell a b vss\nX0 a b vss rppd l=0.5u\n+ w=10u\nCw0 a b 4.5e-16\n"
                "c1 a vss\n+ 2e-15\nRfloat0 n 0 1e15\nxcw a vss cparasitic c=20f\n.ends\n")
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "cells.spice"
            source.write_text(text)
            lines = bench.dc_netlist(source, folder).read_text().splitlines()
        self.assertEqual(lines, ["* cells", ".subckt cell a b vss", "X0 a b vss rppd l=0.5u", "+ w=10u",
                                 "Rfloat0 n 0 1e15", "xcw a vss cparasitic c=20f", ".ends"])

    def test_missing_netlist_fails(self):
        print("dc netlist: a missing netlist fails")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                bench.dc_netlist(Path(folder) / "none.spice", folder)


class DbmHelpers(unittest.TestCase):
    def test_dbm_and_fundamental(self):
        print("p1db helpers: 0.1 V peak into 100 ohm is 16.99 dBm under 1 W, and a 1 GHz tone reads back", flush=True)
        self.assertAlmostEqual(float(p1db.dbm(0.1)), 10 * math.log10(0.1 ** 2 / 200 / 1e-3), places=9)
        time = np.arange(0, 8e-9, 10e-12)
        self.assertAlmostEqual(p1db.fundamental(time, 0.25 * np.sin(2 * np.pi * 1e9 * time + 0.3)), 0.25, places=3)


class PeakFt(unittest.TestCase):
    currents = np.geomspace(0.5e-3, 5e-3, 21)

    def test_peak_between_points(self):
        current, peak = ft.peak(self.currents, parabola_ft(self.currents))
        self.assertAlmostEqual(current / 2.7e-3, 1.0, places=9)
        self.assertAlmostEqual(peak, 350.0, places=6)

    def test_peak_in_either_order(self):
        low = ft.peak([1e-3, 2e-3, 3e-3, 4e-3, 5e-3], [100, 300, 200, 250, 100])
        high = ft.peak([1e-3, 2e-3, 3e-3, 4e-3, 5e-3], [100, 250, 200, 300, 100])
        self.assertTrue(1.5e-3 < low[0] < 2.5e-3, low)
        self.assertTrue(3.5e-3 < high[0] < 4.5e-3, high)
        self.assertGreater(low[1], 300)
        self.assertGreater(high[1], 300)

    def test_unsorted_sweep(self):
        backwards = self.currents[::-1]
        current, peak = ft.peak(backwards, parabola_ft(backwards))
        self.assertAlmostEqual(current / 2.7e-3, 1.0, places=9)

    def test_fraction_off_peak(self):
        current = 2.7e-3 * math.exp(0.5)
        self.assertAlmostEqual(ft.at(self.currents, parabola_ft(self.currents), current), 335.0, places=6)
        self.assertAlmostEqual(ft.fraction(self.currents, parabola_ft(self.currents), current), 335.0 / 350.0, places=9)
        low = 2.7e-3 * math.exp(-0.8)
        self.assertAlmostEqual(ft.fraction(self.currents, parabola_ft(self.currents), low), (350 - 60 * 0.64) / 350, places=9)

    def test_peak_at_edge_fails(self):
        with self.assertRaises(ValueError):
            ft.peak(self.currents, parabola_ft(self.currents, peak_current=10e-3))

    def test_outside_sweep_fails(self):
        with self.assertRaises(ValueError):
            ft.at(self.currents, parabola_ft(self.currents), 6e-3)

    def test_missing_or_garbled_fails(self):
        values = parabola_ft(self.currents)
        for bad in ([*values[:-1], None], [*values[:-1], math.nan], list(values[:-1])):
            with self.subTest(bad=bad[-1]), self.assertRaises(ValueError):
                ft.peak(self.currents, bad)
        with self.assertRaises(ValueError):
            ft.peak(self.currents, [*values[:-1], "garbage"])


class Compression(unittest.TestCase):
    pin = np.arange(-40.0, -9.0, 1.0)

    def compressed(self, gain=20.0):
        # Flat to -30 dBm, then 0.1 dB/dB to -25 dBm, then 0.5 dB/dB
        drop = np.where(self.pin <= -30, 0.0, np.where(self.pin <= -25, 0.1 * (self.pin + 30), 0.5 + 0.5 * (self.pin + 25)))
        return self.pin + gain - drop

    def test_known_point(self):
        gain, op1db = p1db.compression(self.pin, self.compressed())
        self.assertAlmostEqual(gain, 20.0, places=9)
        self.assertAlmostEqual(op1db, -24.0 + 19.0, places=9)

    def test_between_steps(self):
        pin = self.pin[::3]
        pout = self.compressed()[::3]
        gain, op1db = p1db.compression(pin, pout)
        self.assertAlmostEqual(op1db, -5.0, places=9)

    def test_expansion_first(self):
        pout = self.compressed() + np.where((self.pin > -32) & (self.pin < -27), 0.3, 0.0)
        gain, op1db = p1db.compression(self.pin, pout)
        self.assertAlmostEqual(op1db, -5.0, places=9)

    def test_never_compresses_fails(self):
        with self.assertRaises(ValueError):
            p1db.compression(self.pin, self.pin + 20.0 - 0.02 * (self.pin + 40))

    def test_missing_or_garbled_fails(self):
        pout = list(self.compressed())
        for bad in (pout[:-1], [*pout[:-1], None], [*pout[:-1], math.inf]):
            with self.subTest(bad=bad[-1]), self.assertRaises(ValueError):
                p1db.compression(self.pin, bad)


class StepError(unittest.TestCase):
    frequencies = [10e6, 100e6, 1e9]

    def ideal(self):
        return np.array([[20.0 - code] * 3 for code in range(16)])

    def test_ideal(self):
        error, code, frequency = steps.step_error(self.ideal(), self.frequencies)
        self.assertAlmostEqual(error, 0.0, places=12)

    def test_worst_in_either_order(self):
        gain = self.ideal()
        gain[7:, 2] -= 0.3
        gain[3:, 0] -= 0.1
        self.assertEqual(steps.step_error(gain, self.frequencies)[1:], (7, 1e9))
        self.assertAlmostEqual(steps.step_error(gain, self.frequencies)[0], 0.3, places=12)

        gain = self.ideal()
        gain[7:, 2] -= 0.1
        gain[3:, 0] -= 0.3
        self.assertEqual(steps.step_error(gain, self.frequencies)[1:], (3, 10e6))

    def test_short_step_counts(self):
        gain = self.ideal()
        gain[12:, 1] += 0.2
        self.assertEqual(steps.step_error(gain, self.frequencies), (steps.step_error(gain, self.frequencies)[0], 12, 100e6))
        self.assertAlmostEqual(steps.step_error(gain, self.frequencies)[0], 0.2, places=12)

    def test_rising_gain_fails_the_step(self):
        gain = self.ideal()[::-1]
        self.assertAlmostEqual(steps.step_error(gain, self.frequencies)[0], 2.0, places=12)

    def test_missing_or_garbled_fails(self):
        gain = self.ideal()
        bad = gain.copy()
        bad[5, 1] = math.nan
        for case in (gain[:15], bad, [[1.0, "x", 2.0]] * 16):
            with self.assertRaises(ValueError):
                steps.step_error(case, self.frequencies)
        with self.assertRaises(ValueError):
            steps.step_error(gain, self.frequencies[:2])


DIVIDER = """* divider
v1 top 0 1.0
r1 top mid 1k
r2 mid 0 3k
{extra}
.control
op
let mid = v(mid)
print mid
{more}
echo "step = {printed}"
.endc
.end
"""


class NgspiceRun(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="ngspice_")
        self.addCleanup(self.folder.cleanup)

    def run_deck(self, step=1, printed=1, names=("mid",), extra="", more=""):
        deck = DIVIDER.format(extra=extra, more=more, printed=printed)
        return ngspice.run(deck, self.folder.name, step, names)

    def test_known_value(self):
        self.assertAlmostEqual(self.run_deck()["mid"], 0.75, places=9)

    def test_stale_step_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "stale"):
            self.run_deck(step=2, printed=1)

    def test_missing_value_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "other"):
            self.run_deck(names=("mid", "other"))

    def test_garbled_value_fails(self):
        with self.assertRaises(ngspice.SimulationError):
            self.run_deck(names=("mid", "other"), more='echo "other = 1.0x"')

    def test_error_fails(self):
        with self.assertRaises(ngspice.SimulationError):
            self.run_deck(extra="x1 mid 0 nokit_device")

    def test_transient_fallback_fails(self):
        with self.assertRaises(ngspice.SimulationError):
            self.run_deck(extra="e1 loop 0 loop 0 1\nr3 mid loop 1k")

    def test_header_to_typical(self):
        slow = ngspice.kit_header("ss", 2.25, -40, "wcs", "wcs", "wcs", {"vddd": 1.08}, seed=12, options="reltol=1e-4")
        typical = ngspice.retarget(slow, process="tt", res="typ", cap="typ", hbt="typ", temp=27, vdd=2.5, params={"vddd": 1.2})
        self.assertEqual(typical, ngspice.kit_header("tt", 2.5, 27, params={"vddd": 1.2}, seed=12, options="reltol=1e-4"))
        plain = ngspice.retarget(ngspice.kit_header("ff", 2.75, 125, "bcs", "bcs", "bcs"), process="tt", res="typ", cap="typ", hbt="typ")
        self.assertIn("cornerHBT.lib hbt_typ\n", plain)
        self.assertIn("cornerDIO.lib dio_tt\n", plain)
        self.assertNotIn("mismatch", plain)


class HeaderTemperature(unittest.TestCase):
    def test_known_temperatures(self):
        cold = ngspice.kit_header("ss", 2.25, -40, "wcs", "wcs", "wcs", {"vddd": 1.08}, seed=3)
        self.assertEqual(ngspice.header_temperature(cold), -40.0)
        self.assertEqual(ngspice.header_temperature(ngspice.retarget(cold, temp=125)), 125.0)

    def test_missing_or_garbled_fails(self):
        header = ngspice.kit_header()
        for bad in (header.replace(".temp 27\n", ""), header + ".temp 125\n", header.replace(".temp 27", ".temp hot")):
            with self.subTest(bad=bad[-30:]), self.assertRaises(ngspice.SimulationError):
                ngspice.header_temperature(bad)


class TrimSweeps(unittest.TestCase):
    def steps(self, analysis):
        words = analysis.split()
        self.assertEqual(words[:2], ["dc", "temp"])
        start, end, step = map(float, words[2:])
        return start, end, step, round((end - start) / step)

    def test_cold_and_hot_ends(self):
        start, end, step, count = self.steps(operating.temperature_sweep(-40))
        self.assertEqual((start, end, count), (27.0, -40.0, 10))
        self.assertAlmostEqual(start + count * step, -40.0, places=4)
        start, end, step, count = self.steps(operating.temperature_sweep(125))
        self.assertEqual((start, end, count), (27.0, 125.0, 14))
        self.assertAlmostEqual(step, 7.0)

    def test_no_sweep_at_27(self):
        self.assertEqual(operating.temperature_sweep(27.0), "op")
        self.assertEqual(operating.temperature_point(27.0), "op")

    def test_points_cold_directly_and_hot_by_coarse_sweep(self):
        cold = operating.temperature_point(-40)
        self.assertEqual(cold, "dc temp -40 -40 1")
        self.assertTrue(operating.single(cold))
        start, end, step, count = self.steps(operating.temperature_point(125))
        self.assertEqual((start, end, count), (27.0, 125.0, 4))
        self.assertLessEqual(step, operating.WARMING_STEP)
        self.assertFalse(operating.single(operating.temperature_point(125)))
        self.assertTrue(operating.single("op"))

    def test_fallback_is_the_fine_sweep(self):
        self.assertEqual(operating.swept(operating.temperature_point(-40)), operating.temperature_sweep(-40))
        self.assertEqual(operating.swept(operating.temperature_point(125)), operating.temperature_sweep(125))
        self.assertIsNone(operating.swept(operating.temperature_sweep(125)))
        for other in ("op", "alter vcmset dc = 1.7", "dc vcmset 1.7 1.9 0.1"):
            self.assertIsNone(operating.swept(other))

    def test_search_header_recognised(self):
        typical = ngspice.kit_header("tt", 2.5, 27, params={"vddd": 1.2}, seed=4)
        slow = ngspice.kit_header("ss", 2.25, -40, "wcs", "wcs", "wcs", {"vddd": 1.08}, seed=4)
        self.assertTrue(trim_bench.same_lines(ngspice.retarget(typical, **operating.SEARCH_CORNER), "* tt\n" + typical))
        self.assertFalse(trim_bench.same_lines(ngspice.retarget(slow, **operating.SEARCH_CORNER), slow))


# The drawn input pair as Magic extracts it, units renamed and listed side b first
DRAWN_CORE = """* boostif_inpair_core, extracted
.subckt boostif_inpair_core ca cb ba bb ea eb vss
X0 eb ea vss rppd l=0.5u w=10u b=0
X5 cb bb eb vss npn13g2 nx=1
X6 cb bb eb vss npn13g2 nx=1
X7 ca ba ea vss npn13g2 nx=1
X8 ca ba ea vss npn13g2 nx=1
.ends boostif_inpair_core
"""

DRAWN_GAIN2_CORE = """* boostif_gain2_core, extracted
.subckt boostif_gain2_core vdd outp outn inp inn ea eb vss
X8 outp inn eb vss npn13g2 nx=1
X9 outp inn eb vss npn13g2 nx=1
X10 outn inp ea vss npn13g2 nx=1
X11 outn inp ea vss npn13g2 nx=1
.ends boostif_gain2_core
"""

DRAWN_OUTBUF_CORE = """* boostif_outbuf_core, extracted
.subckt boostif_outbuf_core vdd outp outn inp inn ka kb ea eb vss
X14 ka inp ea vss npn13g2 nx=1
X15 ka inp ea vss npn13g2 nx=1
X16 ka inp ea vss npn13g2 nx=1
X17 kb inn eb vss npn13g2 nx=1
X18 kb inn eb vss npn13g2 nx=1
X19 kb inn eb vss npn13g2 nx=1
.ends boostif_outbuf_core
"""


class DensityUnits(unittest.TestCase):
    root = Path(__file__).resolve().parent.parent

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="density_")
        self.addCleanup(self.folder.cleanup)

    def netlist(self, core, gain2=None, outbuf=None):
        """A leaf netlist that includes a core file holding core, and the gain and output pair cores (the
        schematics' by default)."""
        folder = Path(self.folder.name)
        (folder / "core.spice").write_text(core)
        (folder / "gain2.spice").write_text(gain2 or (self.root / "cells/boostif_gain2_core.spice").read_text())
        (folder / "outbuf.spice").write_text(outbuf or (self.root / "cells/boostif_outbuf_core.spice").read_text())
        path = folder / "cells.spice"
        path.write_text(f"* leaf cells\n.include {self.root / 'cells/boostif_bias.spice'}\n.include core.spice\n"
                        ".include gain2.spice\n.include outbuf.spice\n")
        return path

    def units(self, devices, pair):
        return [device[1:] for device in devices if device[0] == pair]

    def test_schematic_core(self):
        devices = density.pair_devices(self.netlist((self.root / "cells/boostif_inpair_core.spice").read_text()))
        self.assertEqual([device[0] for device in devices], ["xinpair"] * 4 + ["xgain2"] * 4 + ["xoutbuf"] * 6)
        inpair = self.units(devices, "xinpair")
        self.assertEqual(inpair[0], ("xdut.xinpair.xcore.xq1", "xdut.xinpair.ca", "xdut.xinpair.ea"))
        self.assertEqual(inpair[1], ("xdut.xinpair.xcore.xq2", "xdut.xinpair.cb", "xdut.xinpair.eb"))
        outbuf = self.units(devices, "xoutbuf")
        self.assertEqual(outbuf[0], ("xdut.xoutbuf.xcore.xq1", "xdut.xoutbuf.ka", "xdut.xoutbuf.ea"))
        self.assertEqual(outbuf[1], ("xdut.xoutbuf.xcore.xq2", "xdut.xoutbuf.kb", "xdut.xoutbuf.eb"))

    def test_drawn_core(self):
        inpair = self.units(density.pair_devices(self.netlist(DRAWN_CORE)), "xinpair")
        self.assertEqual([unit[0] for unit in inpair], [f"xdut.xinpair.xcore.x{index}" for index in (5, 6, 7, 8)])
        self.assertEqual({unit[1:] for unit in inpair[:2]}, {("xdut.xinpair.cb", "xdut.xinpair.eb")})
        self.assertEqual({unit[1:] for unit in inpair[2:]}, {("xdut.xinpair.ca", "xdut.xinpair.ea")})

    def test_drawn_gain2_core(self):
        gain2 = self.units(density.pair_devices(self.netlist(DRAWN_CORE, DRAWN_GAIN2_CORE)), "xgain2")
        self.assertEqual([unit[0] for unit in gain2], [f"xdut.xgain2.xcore.x{index}" for index in (8, 9, 10, 11)])
        self.assertEqual({unit[1:] for unit in gain2[:2]}, {("xdut.s2p", "xdut.xgain2.eb")})
        self.assertEqual({unit[1:] for unit in gain2[2:]}, {("xdut.s2n", "xdut.xgain2.ea")})

    def test_drawn_outbuf_core(self):
        outbuf = self.units(density.pair_devices(self.netlist(DRAWN_CORE, outbuf=DRAWN_OUTBUF_CORE)), "xoutbuf")
        self.assertEqual([unit[0] for unit in outbuf], [f"xdut.xoutbuf.xcore.x{index}" for index in range(14, 20)])
        self.assertEqual({unit[1:] for unit in outbuf[:3]}, {("xdut.xoutbuf.ka", "xdut.xoutbuf.ea")})
        self.assertEqual({unit[1:] for unit in outbuf[3:]}, {("xdut.xoutbuf.kb", "xdut.xoutbuf.eb")})

    def test_unknown_or_missing_core_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "neither"):
            density.pair_devices(self.netlist(DRAWN_CORE.replace("X8 ", "X9 ")))
        with self.assertRaisesRegex(ngspice.SimulationError, "no boostif_inpair_core"):
            density.pair_devices(self.netlist("* empty\n"))
        with self.assertRaisesRegex(ngspice.SimulationError, "no boostif_gain2_core"):
            density.pair_devices(self.netlist(DRAWN_CORE, "* empty\n"))
        with self.assertRaisesRegex(ngspice.SimulationError, "no boostif_outbuf_core"):
            density.pair_devices(self.netlist(DRAWN_CORE, outbuf="* empty\n"))
        with self.assertRaises(OSError):
            density.pair_devices(Path(self.folder.name) / "absent.spice")


if __name__ == "__main__":
    unittest.main()

"""Model fit and comparison tests"""

import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from benches import model as model_bench
from measure import model
from measure.p1db import dbm

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCIES = np.geomspace(1e3, 5e9, 135)


def say(text):
    print(text, flush=True)


class Fits(unittest.TestCase):
    def test_known_response(self):
        say("fit: a known gain, zero and two poles")
        data = model.response(FREQUENCIES, 3.2, (0.6e9,), (1.4e9, 3e9))
        found = model.fit_response(FREQUENCIES, data, (1e9,), (2e9, 5e9))
        self.assertAlmostEqual(found["gain"], 3.2, places=6)
        self.assertAlmostEqual(found["zeros"][0] / 0.6e9, 1, places=5)
        self.assertEqual(sorted(round(pole / 1e6) for pole in found["poles"]), [1400, 3000])
        self.assertLess(found["worst_db"], 1e-6)

    def test_gain_doubled_and_inverted(self):
        say("fit: a doubled and an inverted gain")
        once = model.fit_response(FREQUENCIES, model.response(FREQUENCIES, 2.0, (), (2e9,)), (), (3e9,))
        twice = model.fit_response(FREQUENCIES, model.response(FREQUENCIES, 4.0, (), (2e9,)), (), (3e9,))
        inverted = model.fit_response(FREQUENCIES, model.response(FREQUENCIES, -2.0, (), (2e9,)), (), (3e9,))
        self.assertAlmostEqual(twice["gain"] / once["gain"], 2.0, places=6)
        self.assertAlmostEqual(inverted["gain"], -2.0, places=6)

    def test_stage_with_shelf(self):
        say("fit: a stage with a 0.7 dB shelf at 14 MHz")
        data = model.response(FREQUENCIES, 4.0, (13.0e6, 2.4e9), (14.1e6, 1.5e9, 6e9))
        found = model.fit_stage(FREQUENCIES, data, (3e9,), (1e9, 8e9))
        rise = 20 * math.log10(found["poles"][0] / found["zeros"][0])
        self.assertAlmostEqual(rise, 20 * math.log10(14.1 / 13.0), places=4)
        self.assertLess(found["worst_db"], 1e-4)

    def test_garbled_response_fails(self):
        say("fit: missing, garbled and unsorted responses")
        data = model.response(FREQUENCIES, 2.0, (), (2e9,))
        broken = data.copy()
        broken[10] = np.nan
        for frequencies, values in ((FREQUENCIES, broken), (FREQUENCIES[:-1], data), (FREQUENCIES[::-1], data),
                                    (FREQUENCIES[:5], data[:5])):
            with self.assertRaises(model.FitError):
                model.fit_response(frequencies, values, (), (3e9,))

    def test_combined_shelves(self):
        say("shelf: two shelves make one with their rises added")
        rise, pole = model.combine_shelves([(10e6, 11e6), (12e6, 13e6)])
        self.assertAlmostEqual(rise, 20 * math.log10(1.1 * 13 / 12), places=2)
        self.assertTrue(10e6 < pole < 14e6, pole)
        alone, alone_pole = model.combine_shelves([(10e6, 12e6)])
        self.assertAlmostEqual(alone, 20 * math.log10(1.2), places=4)
        self.assertAlmostEqual(alone_pole / 12e6, 1, places=3)
        with self.assertRaises(model.FitError):
            model.combine_shelves([])


class Figures(unittest.TestCase):
    def test_least_gain(self):
        say("least gain: under the shelf, and a curve that stops short")
        gain = 20 * np.log10(np.abs(model.response(FREQUENCIES, 10.0, (10e6,), (20e6, 2e9))))
        self.assertAlmostEqual(model.least_gain(FREQUENCIES, gain), 20.0, places=6)
        with self.assertRaises(model.FitError):
            model.least_gain(FREQUENCIES[FREQUENCIES > 1e4], gain[FREQUENCIES > 1e4])
        broken = gain.copy()
        broken[3] = np.nan
        with self.assertRaises(model.FitError):
            model.least_gain(FREQUENCIES, broken)

    def test_bandwidth_of_one_pole(self):
        say("bandwidth: one pole at 1 GHz")
        frequencies = np.geomspace(1e3, 5e9, 2000)
        gain = 20 * np.log10(np.abs(model.response(frequencies, 10.0, (), (1e9,))))
        self.assertAlmostEqual(model.bandwidth(frequencies, gain) / 1e9, 0.99763, places=3)
        half = 20 * np.log10(np.abs(model.response(frequencies, 10.0, (), (0.5e9,))))
        self.assertAlmostEqual(model.bandwidth(frequencies, gain) / model.bandwidth(frequencies, half), 2.0, places=2)

    def test_bandwidth_from_the_peak(self):
        say("bandwidth: 3 dB under a peak, not under the DC gain")
        frequencies = np.geomspace(1e3, 10e9, 2000)
        peaked = 20 * np.log10(np.abs(model.response(frequencies, 1.0, (0.5e9,), (0.7e9, 2e9))))
        found = model.bandwidth(frequencies, peaked)
        under_dc = frequencies[np.nonzero(peaked >= -3.0)[0][-1]]
        self.assertLess(found, 0.95 * under_dc)
        at = 20 * np.log10(abs(model.response(found, 1.0, (0.5e9,), (0.7e9, 2e9))))
        self.assertAlmostEqual(float(at), float(np.max(peaked)) - 3.0, places=3)

    def test_bandwidth_needs_a_fall(self):
        say("bandwidth: a flat curve fails")
        with self.assertRaises(model.FitError):
            model.bandwidth(FREQUENCIES, np.full(len(FREQUENCIES), 20.0))

    def test_step_difference_in_either_order(self):
        say("steps: the largest difference, wherever it lies")
        transistor = np.array([[-code] * 4 for code in range(16)], dtype=float)
        low = transistor.copy()
        low[3, 1] -= 0.1
        high = transistor.copy()
        high[12, 2] += 0.05
        both = low.copy()
        both[12, 2] += 0.05
        self.assertEqual(model.step_difference(low, transistor)[1:], (3, 1))
        self.assertEqual(model.step_difference(high, transistor)[1:], (12, 2))
        self.assertAlmostEqual(model.step_difference(both, transistor)[0], 0.1, places=9)
        self.assertAlmostEqual(model.step_difference(transistor, both)[0], 0.1, places=9)

    def test_step_difference_fails_on_bad_tables(self):
        say("steps: a missing code or a garbled gain fails")
        table = np.zeros((16, 3))
        with self.assertRaises(model.FitError):
            model.step_difference(table[:15], table[:15])
        broken = table.copy()
        broken[4, 1] = np.nan
        with self.assertRaises(model.FitError):
            model.step_difference(broken, table)


class Compression(unittest.TestCase):
    def test_undegenerated_pair_is_tanh(self):
        say("pair curve: no degeneration is the plain tanh; slope 1 and limit 1 with it")
        drive = np.linspace(-4, 4, 81)
        self.assertTrue(np.allclose(model.pair_shape(drive, 0.0), np.tanh(drive), atol=1e-12))
        self.assertAlmostEqual(float(model.pair_shape(1e-4, 4.0)) / 1e-4, 1.0, places=7)
        self.assertAlmostEqual(float(model.pair_shape(50.0, 4.0)), 1.0, places=9)
        self.assertAlmostEqual(float(model.pair_shape(-50.0, 4.0)), -1.0, places=9)

    def test_pair_keeps_a_cubic_term(self):
        say("pair curve: at equal small-signal gain the cubic term falls as 1 + b, and it stays")
        drive = 1e-2
        for b in (0.0, 1.0, 3.0):
            cubic = (drive - float(model.pair_shape(drive, b))) / drive ** 3
            self.assertAlmostEqual(cubic * (1 + b), 1 / 3, places=3)

    def test_degeneration_round_trip(self):
        say("pair curve: the degeneration that gives a compressed output is found again")
        for b in (0.4, 2.0, 6.0):
            self.assertAlmostEqual(model.fit_degeneration(model.compressed_output(b)), b, places=4)
        self.assertLess(model.compressed_output(1.0), model.compressed_output(4.0))

    def test_degeneration_out_of_reach_fails(self):
        say("pair curve: a compressed output no degeneration reaches fails")
        for share in (0.3, 2.0, math.nan, -1.0):
            with self.assertRaises(model.FitError):
                model.fit_degeneration(share)
        with self.assertRaises(model.FitError):
            model.pair_shape(1.0, 30.0)

    def test_tone_compression_of_tanh(self):
        say("tones: a tanh limiter of known limit compresses where the model says")
        limit = 1.0
        amplitudes = model_bench.TONES
        with tempfile.TemporaryDirectory() as folder:
            time = np.arange(0, 8e-9 + 1e-15, 5e-12)
            for amplitude in amplitudes:
                vin = amplitude * np.sin(2 * np.pi * 1e9 * time)
                vout = limit * np.tanh(vin / 0.5)
                np.savetxt(Path(folder) / f"model_tone_{amplitude:.2f}", np.column_stack((time, vout, time, vin)))
            gain, output = model_bench.tone_compression(folder, amplitudes)
        self.assertAlmostEqual(gain, 20 * math.log10(2.0), delta=0.05)
        expected = dbm(limit * model.compressed_output(0.0))
        self.assertAlmostEqual(output, expected, delta=0.2)

    def test_missing_tone_fails(self):
        say("tones: a missing tone file fails")
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(OSError):
            model_bench.tone_compression(folder, model_bench.TONES)


class Offsets(unittest.TestCase):
    temperatures = np.arange(-40.0, 126.0, 7.0)

    def test_line(self):
        say("offset line: value at 27 C and relative slope")
        values = 2e-3 * (1 + 1.4e-3 * (self.temperatures - 27))
        value, slope = model.offset_line(self.temperatures, values)
        self.assertAlmostEqual(value, 2e-3, places=12)
        self.assertAlmostEqual(slope, 1.4e-3, places=9)
        negative, negative_slope = model.offset_line(self.temperatures, -values)
        self.assertAlmostEqual(negative, -2e-3, places=12)
        self.assertAlmostEqual(negative_slope, 1.4e-3, places=9)

    def test_tiny_offset_has_no_slope(self):
        say("offset line: no slope from a null offset")
        self.assertIsNone(model.offset_line(self.temperatures, np.full(len(self.temperatures), 3e-9))[1])

    def test_bad_readings_fail(self):
        say("offset line: one temperature, a missing or garbled reading")
        with self.assertRaises(model.FitError):
            model.offset_line([27.0, 27.0], [1e-3, 1e-3])
        with self.assertRaises(model.FitError):
            model.offset_line([27.0, 50.0], [1e-3, math.nan])
        with self.assertRaises(model.FitError):
            model.offset_line([27.0, 50.0, 80.0], [1e-3, 2e-3])


class Droop(unittest.TestCase):
    tones = np.array([20e6, 100e6, 300e6])

    def shape(self, frequencies):
        return model.response(frequencies, 1.0, (0.6e9,), (1.2e9, 4e9))

    def test_known_droop(self):
        say("droop: 1.5 dB through 11.5 MHz read back from three tones")
        data = 4.0 * model.droop_response(self.tones, 1.5, 11.5e6) * self.shape(self.tones)
        droop, pole, worst = model.fit_droop(4.0, self.tones, data, self.shape)
        self.assertAlmostEqual(droop, 1.5, places=2)
        self.assertAlmostEqual(pole / 11.5e6, 1.0, places=2)
        self.assertLess(worst, 0.005)

    def test_rise_keeps_its_sign(self):
        say("droop: a gain that rises above DC gives a negative droop")
        data = -4.0 * model.droop_response(self.tones, -0.8, 20e6) * self.shape(self.tones)
        droop, pole, _ = model.fit_droop(-4.0, self.tones, data, self.shape)
        self.assertAlmostEqual(droop, -0.8, places=2)
        self.assertAlmostEqual(pole / 20e6, 1.0, places=1)

    def test_flat_stage_has_no_droop(self):
        say("droop: a stage without self-heating has none")
        data = 4.0 * self.shape(self.tones)
        self.assertEqual(model.fit_droop(4.0, self.tones, data, self.shape)[0], 0.0)

    def test_small_droop_is_kept(self):
        say("droop: droops of 0.02 dB are fitted without failing on their loose poles")
        data = 4.0 * model.droop_response(self.tones, 0.02, 12e6) * self.shape(self.tones)
        droop, _, worst = model.fit_droop(4.0, self.tones, data, self.shape)
        self.assertAlmostEqual(droop, 0.02, delta=0.01)
        self.assertLess(worst, 0.005)
        data = 4.0 * model.droop_response(self.tones, 0.02, 3e6) * self.shape(self.tones)
        self.assertLess(model.fit_droop(4.0, self.tones, data, self.shape)[2], 0.005)

    def test_scatter_without_pole_is_no_droop(self):
        say("droop: tones scattered by hundredths of a dB with no pole to fit are no droop")
        data = 4.0 * 10 ** (np.array([0.016, 0.016, -0.009]) / 20) * self.shape(self.tones)
        self.assertEqual(model.fit_droop(4.0, self.tones, data, self.shape)[0], 0.0)

    def test_shape_misfit_widens_the_bar(self):
        say("droop: a 0.053 dB fall at the top tone is no droop behind a shape fitted within 0.013 dB, and fails behind an exact one")
        data = 4.0 * 10 ** (np.array([0.013, 0.004, -0.053]) / 20) * self.shape(self.tones)
        self.assertEqual(model.fit_droop(4.0, self.tones, data, self.shape, shape_misfit_db=0.013)[0], 0.0)
        with self.assertRaises(model.FitError):
            model.fit_droop(4.0, self.tones, data, self.shape)
        data = 4.0 * 10 ** (np.array([0.0, 0.0, -0.3]) / 20) * self.shape(self.tones)
        with self.assertRaises(model.FitError):
            model.fit_droop(4.0, self.tones, data, self.shape, shape_misfit_db=0.013)

    def test_edge_droop_over_the_bar_fails(self):
        say("droop: a 0.3 dB fall at the top tone alone runs to the grid's edge and fails")
        data = 4.0 * 10 ** (np.array([0.0, 0.0, -0.3]) / 20) * self.shape(self.tones)
        with self.assertRaises(model.FitError):
            model.fit_droop(4.0, self.tones, data, self.shape)

    def test_bad_tones_fail(self):
        say("droop: a missing tone or a zero gain fails")
        with self.assertRaises(model.FitError):
            model.fit_droop(4.0, self.tones[:1], [4.0], self.shape)
        with self.assertRaises(model.FitError):
            model.fit_droop(0.0, self.tones, [4.0, 4.0, 4.0], self.shape)

    def test_condition_terms(self):
        say("terms: slopes in temperature, supply and common mode read back")
        rows = [(0, 0, 0), (-67, 0, 0), (98, 0, 0), (0, -0.25, 0), (0, 0.25, 0), (0, 0, -0.1), (0, 0, 0.1)]
        values = [0.01 * t + 2e-5 * t * t + 0.8 * v - 1.1 * c for t, v, c in rows]
        tc1, tc2, per_vdd, per_vcm = model.condition_terms(rows, values)
        self.assertAlmostEqual(tc1, 0.01, places=9)
        self.assertAlmostEqual(tc2, 2e-5, places=12)
        self.assertAlmostEqual(per_vdd, 0.8, places=9)
        self.assertAlmostEqual(per_vcm, -1.1, places=9)

    def test_one_sided_supply(self):
        say("terms: one supply step and two temperatures still fit, without a square term")
        rows = [(0, 0, 0), (67, 0, 0), (0, 0.25, 0), (0, 0, -0.1), (0, 0, 0.1)]
        tc1, tc2, per_vdd, _ = model.condition_terms(rows, [0.02 * t + 0.5 * v for t, v, _ in rows])
        self.assertAlmostEqual(tc1, 0.02, places=9)
        self.assertEqual(tc2, 0.0)
        self.assertAlmostEqual(per_vdd, 0.5, places=9)

    def test_pole_scale(self):
        say("terms: a band 10 % wider reads as a corner scale of 1.1")
        frequencies = 200e6 * 10 ** (np.arange(7) / 5)
        wide, base = np.abs(self.shape(frequencies / 1.1)), np.abs(self.shape(frequencies))
        self.assertAlmostEqual(model.pole_scale(frequencies, (wide / wide[0]) / (base / base[0]), self.shape), 1.1,
                               places=3)

    def test_band_edge_from_a_given_peak(self):
        say("band edge: 3 dB under a peak that lies outside the curve")
        frequencies = np.geomspace(5e8, 5e9, 41)
        gain = 20 * np.log10(np.abs(model.response(frequencies, 10.0, (), (2e9,))))
        self.assertGreater(model.band_edge(frequencies, gain), model.band_edge(frequencies, gain, 21.0))
        with self.assertRaises(model.FitError):
            model.band_edge(frequencies, gain, 30.0)


class StageOne(unittest.TestCase):
    """The offset and the trim step referred to the input from the sweeps' files."""

    class Files:
        def __init__(self, folder):
            self.folder = Path(folder)

        def path(self, name):
            return self.folder / name

    def write(self, folder, vos, lsb, first_gain=3.9, second_gain=13.0, trim_sign=-1):
        """Sweep files of a stage pair with a known offset and trim step at every temperature."""
        cold = np.arange(27.0, -40.1, -6.7)
        hot = np.arange(27.0, 125.1, 7.0)
        for side, temperatures in (("cold", cold), ("hot", hot)):
            scale = 1 + 1e-3 * (temperatures - 27)
            settings = {
                "untrimmed": (first_gain * vos * scale, second_gain * vos * scale),
                "gain": (first_gain * (vos * scale + model_bench.GAIN_STEP), second_gain * (vos * scale + model_bench.GAIN_STEP)),
                "trimmed": (first_gain * (vos * scale + trim_sign * model_bench.TRIM_CODE * lsb * scale),
                            second_gain * (vos * scale + trim_sign * model_bench.TRIM_CODE * lsb * scale)),
            }
            for name, (first, second) in settings.items():
                np.savetxt(Path(folder) / f"model_{name}_{side}",
                           np.column_stack((temperatures, first, temperatures, second)))

    def read(self, folder):
        return model_bench.stage1_offset(self.Files(folder))

    def test_known_offset_and_step(self):
        say("stage one: a 3 mV offset and a 0.8 mV step, then the offset reversed")
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, 3e-3, 0.8e-3)
            found = self.read(folder)
            self.assertAlmostEqual(found["vos"], 3e-3, places=9)
            self.assertAlmostEqual(found["trim_lsb"], 0.8e-3, places=9)
            self.assertAlmostEqual(found["trim_tc"], 1e-3, places=6)
            self.write(folder, -3e-3, 0.8e-3)
            self.assertAlmostEqual(self.read(folder)["vos"], -3e-3, places=9)

    def test_reversed_trim_fails(self):
        say("stage one: a trim that adds to a positive offset fails")
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, 3e-3, 0.8e-3, trim_sign=1)
            with self.assertRaises(model.FitError):
                self.read(folder)

    def test_missing_sweep_fails(self):
        say("stage one: a missing sweep fails")
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, 3e-3, 0.8e-3)
            (Path(folder) / "model_trimmed_hot").unlink()
            with self.assertRaises(OSError):
                self.read(folder)


class Files(unittest.TestCase):
    def test_parameter_round_trip(self):
        say("parameters: written and read back")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "fit.params"
            model.write_parameters(path, {"gain0_db": 23.385, "trim_lsb": 8.048e-4}, "a test")
            self.assertEqual(model.read_parameters(path), {"gain0_db": 23.385, "trim_lsb": 8.048e-4})

    def test_parameter_cases(self):
        say("parameters: the cases in tests/cases")
        self.assertEqual(model.read_parameters(CASES / "model_good.params")["g1_db"], 11.8)
        for name in ("model_garbled.params", "model_repeated.params"):
            with self.subTest(name=name), self.assertRaises(model.FitError):
                model.read_parameters(CASES / name)
        with self.assertRaises(OSError):
            model.read_parameters(CASES / "model_missing.params")

    def test_complex_table_needs_its_columns(self):
        say("tables: a complex table with a column short fails")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "table"
            np.savetxt(path, np.column_stack((FREQUENCIES, FREQUENCIES, FREQUENCIES, FREQUENCIES, FREQUENCIES)))
            with self.assertRaises(model.FitError):
                model.read_complex(path, 2)
            np.savetxt(path, np.column_stack((FREQUENCIES, FREQUENCIES, FREQUENCIES,
                                              2 * FREQUENCIES, FREQUENCIES, FREQUENCIES)))
            with self.assertRaises(model.FitError):
                model.read_complex(path, 2)

    def test_template_left_over_fails(self):
        say("decks: a placeholder left over fails")
        self.assertEqual(model_bench.fill("a @X@ b", X=1), "a 1 b")
        with self.assertRaises(ValueError):
            model_bench.fill("a @X@ @Y@", X=1)

    def test_testbed_takes_the_model(self):
        say("testbed: the model replaces the macro once, and the nodesets go")
        root = Path(__file__).resolve().parent.parent
        text = model.model_testbed(root, {"gain0_db": 23.0})
        self.assertIn("boostif_model gain0_db=23", text)
        self.assertNotIn("boostif_analog", text)
        self.assertNotIn(".nodeset", text.lower())


if __name__ == "__main__":
    unittest.main()

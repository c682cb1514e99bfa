import contextlib
import io
import math
import os
import shutil
import subprocess
import tempfile
import unittest

import numpy as np

from gritta import measure
from tests.test_levels import VDD, one_row

CASES = os.path.join(os.path.dirname(__file__), "cases")
KNOWN = os.path.join(CASES, "records_known.csv")
WAVES = ("time", "col", "out", "s1", "s2", "rd1", "share")


def alternating(mean, deviation, count=64):
    """count samples of exactly this mean and population deviation."""
    return mean + deviation * np.array([1.0, -1.0] * (count // 2))

# one row of the bench timing, the DC level 0.4 mV below the column mean
NGSPICE_ROW = """row
Vs1 s1 0 PULSE(0 1.8 1u 1n 1n 1u 10u)
Vrd1 rd1 0 PULSE(0 1.8 1u 1n 1n 2.4u 10u)
Vs2 s2 0 PULSE(0 1.8 3.5u 1n 1n 1u 10u)
Vshare share 0 PULSE(0 1.8 5.5u 1n 1n 1u 10u)
Vcol col 0 PWL(0 0.45 1.9u 0.5 2.1u 0.5 2.3u 0.8)
Vout out 0 PWL(0 0.5012 3.4u 0.5012 3.401u 0.8021 5.5u 0.8021 5.501u 0.6496)
.control
tran 2n 7u
write row.raw v(col) v(out) v(s1) v(s2) v(rd1) v(share)
.endc
.end
"""


def write_raw(path, waves):
    """Binary ngspice raw file of one transient plot of the level waves."""
    names = ["time"] + [f"v({name})" for name in WAVES[1:]]
    data = np.column_stack([waves[name] for name in WAVES])
    lines = ["Title: measure test", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(data)}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
              for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(data.astype("<f8").tobytes())


class LevelNoise(unittest.TestCase):
    def test_known_signal(self):
        # ddof=1 makes the sample deviation sqrt(64/63) times the population one
        v1 = np.full(64, 0.5)
        v2 = v1 + alternating(0.2, 4e-3)
        dc = alternating(0.6, 1e-3)
        result = measure.level_noise(v1, v2, dc, 2e-15)
        scale = math.sqrt(64 / 63)
        self.assertEqual(result.samples, 64)
        self.assertAlmostEqual(result.mean_swing, 0.2, places=12)
        self.assertAlmostEqual(result.swing_snr, 0.2 / (4e-3 * scale), places=9)
        self.assertAlmostEqual(result.mean_dc, 0.6, places=12)
        self.assertAlmostEqual(result.dc_noise, 1e-3 * scale, places=12)
        self.assertEqual(result.photocurrent, 2e-15)

    def test_swapped_edges_change_the_sign_of_the_swing(self):
        v1 = np.full(64, 0.5)
        v2 = v1 + alternating(0.2, 4e-3)
        swapped = measure.level_noise(v2, v1, alternating(0.6, 1e-3))
        self.assertAlmostEqual(swapped.mean_swing, -0.2, places=12)
        self.assertAlmostEqual(swapped.swing_snr, 0.2 / (4e-3 * math.sqrt(64 / 63)), places=9)

    def test_too_few_samples_fail(self):
        with self.assertRaisesRegex(measure.MeasureError, "at least 2"):
            measure.level_noise([0.5], [0.7], [0.6])

    def test_not_a_number_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "finite"):
            measure.level_noise([0.5, 0.5], [0.7, math.nan], [0.6, 0.6])

    def test_no_spread_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "no spread"):
            measure.level_noise([0.5] * 4, [0.7] * 4, [0.6, 0.61, 0.6, 0.61])

    def test_unequal_sample_counts_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.level_noise([0.5, 0.5, 0.5], [0.7, 0.71], [0.6, 0.61])


class Records(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        with open(KNOWN) as handle:
            self.text = handle.read()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def garbled(self, text):
        path = os.path.join(self.folder, "records.csv")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_known_file(self):
        dark, lit = measure.read_records(KNOWN)
        root = math.sqrt(4 / 3)
        self.assertEqual((dark.photocurrent, lit.photocurrent), (0.0, 1e-15))
        self.assertEqual((dark.samples, lit.samples), (4, 4))
        self.assertAlmostEqual(dark.mean_swing, 3e-3, places=12)
        self.assertAlmostEqual(dark.swing_snr, 1.5 * math.sqrt(3), places=9)
        self.assertAlmostEqual(dark.mean_dc, 0.8015, places=12)
        self.assertAlmostEqual(dark.dc_noise, 0.5e-3 * root, places=12)
        self.assertAlmostEqual(lit.mean_swing, 0.1, places=12)
        self.assertAlmostEqual(lit.swing_snr, 5 * math.sqrt(3), places=9)
        self.assertAlmostEqual(lit.mean_dc, 0.55, places=12)
        self.assertAlmostEqual(lit.dc_noise, 5e-3 * root, places=12)

    def test_cut_line_fails(self):
        path = self.garbled(self.text.rstrip("\n")[:-2])
        with self.assertRaisesRegex(measure.MeasureError, "cut"):
            measure.read_records(path)

    def test_missing_column_fails(self):
        lines = self.text.splitlines(keepends=True)
        lines[3] = lines[3].replace(",0.800", "", 1)
        with self.assertRaisesRegex(measure.MeasureError, ":4: 4 fields"):
            measure.read_records(self.garbled("".join(lines)))

    def test_unreadable_number_fails(self):
        path = self.garbled(self.text.replace("0.590,0.545", "0.5q0,0.545", 1))
        with self.assertRaisesRegex(measure.MeasureError, "unreadable number"):
            measure.read_records(path)

    def test_short_level_fails(self):
        lines = self.text.splitlines(keepends=True)
        del lines[6]
        with self.assertRaisesRegex(measure.MeasureError, "level 1e-15 A has samples"):
            measure.read_records(self.garbled("".join(lines)))

    def test_wrong_header_fails(self):
        path = self.garbled(self.text.replace("v1,v2", "v2,v1", 1))
        with self.assertRaisesRegex(measure.MeasureError, "header"):
            measure.read_records(path)

    def test_repeated_sample_fails(self):
        path = self.garbled(self.text.replace("1e-15,1,", "1e-15,0,", 1))
        with self.assertRaisesRegex(measure.MeasureError, "repeated"):
            measure.read_records(path)


class Offsets(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def column(self, name, dc_offset):
        path = os.path.join(self.folder, name)
        write_raw(path, one_row(out_offset=(1.2e-3, 2.1e-3, dc_offset)))
        return path

    def test_dark_offset_keeps_its_sign(self):
        self.assertAlmostEqual(measure.dark_offset(self.column("a.raw", 0.3e-3), VDD), 0.3e-3, places=9)
        self.assertAlmostEqual(measure.dark_offset(self.column("b.raw", -0.7e-3), VDD), -0.7e-3, places=9)

    def test_unequal_columns_in_both_orders(self):
        offsets = [0.4e-3, -1.3e-3, 0.9e-3, 1.1e-3, -0.2e-3]
        mean = sum(offsets) / 5
        deviation = math.sqrt(sum((value - mean) ** 2 for value in offsets) / 4)
        for order in (offsets, offsets[::-1]):
            result = measure.spread(order)
            self.assertEqual(result.worst, -1.3e-3)
            self.assertAlmostEqual(result.mean, mean, places=12)
            self.assertAlmostEqual(result.sigma, deviation, places=12)
            self.assertEqual(result.count, 5)

    def test_equal_magnitudes_in_both_orders(self):
        for order in ([-0.8e-3, 0.1e-3, 0.8e-3], [0.8e-3, 0.1e-3, -0.8e-3]):
            self.assertEqual(measure.spread(order).worst, 0.8e-3)

    def test_columns_from_raw_files_in_both_orders(self):
        paths = [self.column(f"{index}.raw", value)
                 for index, value in enumerate((0.3e-3, -0.9e-3, 0.6e-3))]
        for order in (paths, paths[::-1]):
            result = measure.spread([measure.dark_offset(path, VDD) for path in order])
            self.assertAlmostEqual(result.worst, -0.9e-3, places=9)

    def test_one_column_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "at least 2"):
            measure.spread([0.5e-3])

    def test_truncated_raw_fails_naming_the_file(self):
        path = self.column("cut.raw", 0.3e-3)
        size = os.path.getsize(path)
        with open(path, "r+b") as handle:
            handle.truncate(size - 100)
        with self.assertRaisesRegex(measure.MeasureError, "cut.raw.*truncated"):
            measure.dark_offset(path, VDD)

    def test_run_cut_before_the_row_ends_fails_naming_the_file(self):
        waves = one_row()
        keep = waves["time"] < waves["time"][-1] - 1.0e-6
        path = os.path.join(self.folder, "short.raw")
        write_raw(path, {name: value[keep] for name, value in waves.items()})
        with self.assertRaisesRegex(measure.MeasureError, "short.raw"):
            measure.dark_offset(path, VDD)

    def test_missing_waveform_fails_naming_the_file(self):
        path = self.column("a.raw", 0.3e-3)
        with self.assertRaisesRegex(measure.MeasureError, "a.raw: no waveform"):
            measure.dark_offset(path, VDD, prefix="xcol.")

    @unittest.skipUnless(shutil.which("ngspice"), "ngspice is not installed")
    def test_ngspice_raw_and_its_truncation(self):
        deck = os.path.join(self.folder, "row.sp")
        with open(deck, "w") as handle:
            handle.write(NGSPICE_ROW)
        subprocess.run(["ngspice", "-b", deck], cwd=self.folder, check=True, capture_output=True)
        path = os.path.join(self.folder, "row.raw")
        self.assertAlmostEqual(measure.dark_offset(path, VDD), -0.4e-3, places=7)
        with open(path, "r+b") as handle:
            handle.truncate(os.path.getsize(path) - 100)
        with self.assertRaisesRegex(measure.MeasureError, "row.raw.*truncated"):
            measure.dark_offset(path, VDD)

    def test_command_line(self):
        paths = [self.column("a.raw", 0.3e-3), self.column("b.raw", -0.7e-3)]
        cut = self.column("cut.raw", 0.3e-3)
        with open(cut, "r+b") as handle:
            handle.truncate(200)
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
            self.assertEqual(measure.main(["offsets", *paths]), 0)
            self.assertEqual(measure.main(["records", KNOWN]), 0)
            self.assertEqual(measure.main(["offsets", cut]), 1)
        self.assertIn("worst -0.7000 mV", output.getvalue())
        self.assertIn("cut.raw", output.getvalue())


class ResetMemory(unittest.TestCase):
    def simulate(self, alpha, beta, integration_sigma, reset_sigma, rows=400000, seed=3):
        generator = np.random.default_rng(seed)
        noise1 = generator.normal(0.0, integration_sigma, rows)
        noise2 = generator.normal(0.0, reset_sigma, rows)
        v1 = np.empty(rows)
        v2 = np.empty(rows)
        level = 0.0
        for row in range(rows):
            v1[row] = level
            v2[row] = alpha * level + noise2[row]
            level = beta * v2[row] + noise1[row]
        dc = 0.5 * (v1 + v2)
        return float(np.var(dc[1000:]))

    def test_loop_against_a_simulated_loop(self):
        for alpha, beta, s1, s2 in ((0.9, 0.98, 100e-6, 300e-6), (0.3, 0.95, 200e-6, 100e-6)):
            expected = self.simulate(alpha, beta, s1, s2)
            value = measure.dc_noise_loop(alpha, beta, s1 ** 2, s2 ** 2)
            self.assertAlmostEqual(value / expected, 1.0, delta=0.03)

    def test_known_values(self):
        # alpha = beta = 0: each row holds its own two draws
        self.assertAlmostEqual(measure.dc_noise_loop(0.0, 0.0, 4.0, 16.0), 5.0, places=12)
        self.assertAlmostEqual(measure.dc_noise_appendix(0.0, 0.0, 4.0, 16.0), 0.0, places=12)
        # alpha = 0.5, beta = 1: alpha^2 beta^2 = 0.25, (0.25 + 0.25) 4 and (0.25 + 1) 16, over 0.75 and 4
        self.assertAlmostEqual(measure.dc_noise_appendix(0.5, 1.0, 4.0, 16.0), (2.0 + 20.0) / 0.75 / 4, places=12)

    def test_memory_raises_the_noise(self):
        near = measure.dc_noise_loop(0.99, 0.999, 1e-8, 1e-8)
        far = measure.dc_noise_loop(0.5, 0.999, 1e-8, 1e-8)
        self.assertGreater(near, 20 * far)
        self.assertGreater(measure.dc_noise_appendix(0.99, 0.999, 1e-8, 1e-8),
                           measure.dc_noise_appendix(0.5, 0.999, 1e-8, 1e-8))

    def test_unstable_or_garbled_loop_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.dc_noise_loop(1.0, 1.0, 1e-8, 1e-8)
        with self.assertRaises(measure.MeasureError):
            measure.dc_noise_appendix(float("nan"), 1.0, 1e-8, 1e-8)


class Crossing(unittest.TestCase):
    currents = [1e-15, 1e-14, 1e-13, 1e-12]

    def test_known_crossing(self):
        # the ratio falls by e per decade from e^1.5, so it crosses 1.5 decades up
        dc = [math.exp(1.5 - index) for index in range(4)]
        found = measure.snr_crossing(self.currents, dc, [1.0] * 4)
        self.assertAlmostEqual(math.log10(found), -15 + 1.5, places=9)

    def test_swapped_outputs(self):
        dc = [math.exp(1.5 - index) for index in range(4)]
        self.assertEqual(measure.snr_crossing(self.currents, [1.0] * 4, dc), 1e-15)

    def test_dc_level_wins_everywhere(self):
        self.assertIsNone(measure.snr_crossing(self.currents, [10.0] * 4, [1.0] * 4))

    def test_garbled_input_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.snr_crossing(self.currents[::-1], [1.0] * 4, [1.0] * 4)
        with self.assertRaises(measure.MeasureError):
            measure.snr_crossing(self.currents, [1.0] * 3, [1.0] * 4)
        with self.assertRaises(measure.MeasureError):
            measure.snr_crossing(self.currents, [1.0, 0.0, 1.0, 1.0], [1.0] * 4)


if __name__ == "__main__":
    unittest.main()

import math
import unittest

import numpy as np

from gritta import blocks


class ResetLawTest(unittest.TestCase):
    LAW = dict(i_spec=4e-6, v_pinch=1.04, slope0=1.37, slope1=0.03, v_mid=1.3)

    def test_known_law(self):
        voltage = np.arange(0.2, 1.7, 0.005)
        current = blocks.reset_current(voltage, temp=27, **self.LAW)
        fit = blocks.fit_reset_law(voltage, current, 27)
        self.assertLess(fit["fit_error"], 0.01)
        for level in (1.2, 1.4, 1.6):
            self.assertAlmostEqual(blocks.reset_current(level, temp=27, **{k: fit[k] for k in self.LAW}) /
                                   blocks.reset_current(level, temp=27, **self.LAW), 1.0, delta=0.01)

    def test_temperature_enters_the_slope(self):
        voltage = np.arange(0.2, 1.7, 0.005)
        current = blocks.reset_current(voltage, temp=85, **self.LAW)
        cold = blocks.fit_reset_law(voltage, current, -20)
        hot = blocks.fit_reset_law(voltage, current, 85)
        self.assertLess(hot["fit_error"], 0.01)
        self.assertGreater(cold["slope0"], 1.2 * hot["slope0"])

    def test_too_few_points_fail(self):
        voltage = np.arange(1.60, 1.65, 0.005)
        with self.assertRaises(blocks.BlockError):
            blocks.fit_reset_law(voltage, np.full(voltage.size, 1e-16), 27)


def column_rows(weight=0.5, step=-50e-6, gain=0.9998, offset=0.2e-3, trim_step=0.8e-3):
    """Rows as measure_column gives them, from a known column."""
    rows, codes = [], []
    for col1, col2, code in [(0.9, 0.9, 16), (0.7, 0.9, 16), (0.5, 0.9, 16), (0.5, 0.5, 16),
                             (0.9, 0.5, 16), (0.7, 0.8, 0), (0.7, 0.8, 31)]:
        held1 = col1 - 0.2e-3 - 1e-3 * col1
        held2 = col2 - 0.4e-3 - 0.5e-3 * col2
        shared = held2 + weight * (held1 - held2) + step

        def out(level):
            return gain * level + offset + trim_step * (code - 15.5)
        rows.append(dict(col1=col1, held1=held1, col2=col2, held2=held2, before1=held1, before2=held2,
                         shared=shared, reads=[(held1, out(held1)), (held2, out(held2)), (shared, out(shared))]))
        codes.append(code)
    return rows, codes


class ColumnFitTest(unittest.TestCase):
    def test_known_column(self):
        fit = blocks.fit_column(*column_rows())
        self.assertAlmostEqual(fit["pedestal1"], -0.2e-3, places=9)
        self.assertAlmostEqual(fit["pedestal1_slope"], -1e-3, places=9)
        self.assertAlmostEqual(fit["pedestal2"], -0.4e-3, places=9)
        self.assertAlmostEqual(fit["pedestal2_slope"], -0.5e-3, places=9)
        self.assertAlmostEqual(fit["c_in"], 0.0, places=20)
        self.assertAlmostEqual(fit["share_step"], -50e-6, places=9)
        self.assertAlmostEqual(fit["gain"], 0.9998, places=9)
        self.assertAlmostEqual(fit["trim_step"], 0.8e-3, places=9)
        self.assertAlmostEqual(fit["offset"], 0.2e-3, places=9)

    def test_input_capacitance_from_the_weight(self):
        # C1 / (C1 + C2 + Cin) with 1 pF each and 10 fF on the C2 side
        fit = blocks.fit_column(*column_rows(weight=1 / 2.01))
        self.assertAlmostEqual(fit["c_in"] * 1e15, 10.0, places=6)

    def test_falling_trim_keeps_its_sign(self):
        fit = blocks.fit_column(*column_rows(trim_step=-0.8e-3))
        self.assertAlmostEqual(fit["trim_step"], -0.8e-3, places=9)

    def test_missing_code_fails(self):
        rows, codes = column_rows()
        with self.assertRaises(blocks.BlockError):
            blocks.fit_column(rows[:-1], codes[:-1])

    def test_no_sharing_fails(self):
        with self.assertRaises(blocks.BlockError):
            blocks.fit_column(*column_rows(weight=1.0))


class NoiseFitTest(unittest.TestCase):
    def test_known_pair(self):
        # sigma 100 uV and rho 0.5 give a difference of 100 uV rms
        fit = blocks.fit_noise(100e-6, 120e-6, 90e-6, 100e-6, 120e-6 * math.sqrt(2))
        self.assertAlmostEqual(fit["sample_rho"], 0.5, places=12)
        self.assertAlmostEqual(fit["read_rho"], 0.0, places=12)
        self.assertEqual(fit["share_sigma"], 90e-6)

    def test_correlation_is_bounded(self):
        fit = blocks.fit_noise(100e-6, 100e-6, 100e-6, 300e-6, 0.0)
        self.assertEqual(fit["sample_rho"], -1.0)
        self.assertEqual(fit["read_rho"], 1.0)


if __name__ == "__main__":
    unittest.main()

import unittest

import numpy as np

from gritta import levels, readout


def make_level(name, current_pa, out_v1=0.8, swing=1e-3, dc_error=0.0, swing_error=0.0,
               energy=476e-12, idle=83.3e-6, pd=1.5, pd_steady=1.5):
    col_v1, col_v2 = out_v1, out_v1 + swing - swing_error
    row = levels.Row(0, 0, col_v1, col_v2, out_v1, out_v1 + swing,
                     0.5 * (col_v1 + col_v2) + dc_error, out_v1 + swing)
    return readout.Level(name, current_pa, row, energy, idle, pd, pd_steady)


class Energy(unittest.TestCase):
    def test_constant_power(self):
        time = np.linspace(0, 1, 11)
        self.assertAlmostEqual(readout.energy(time, np.full(11, 2.0), 0.33, 0.71), 0.76, places=12)

    def test_ramp_between_points(self):
        time = np.linspace(0, 1, 11)
        self.assertAlmostEqual(readout.energy(time, time, 0.25, 0.65), (0.65 ** 2 - 0.25 ** 2) / 2, places=12)

    def test_window_outside_the_run_fails(self):
        time = np.linspace(0, 1, 11)
        with self.assertRaises(readout.ReadoutError):
            readout.energy(time, time, 0.5, 1.2)
        with self.assertRaises(readout.ReadoutError):
            readout.energy(time, time, 0.6, 0.5)

    def test_unequal_arrays_fail(self):
        with self.assertRaises(readout.ReadoutError):
            readout.energy(np.linspace(0, 1, 11), np.zeros(10), 0.1, 0.2)

    def test_supply_current_sign(self):
        # a source that delivers 10 uA shows -10 uA in ngspice
        power = readout.supply_power([0, 1], ([-10e-6, -10e-6], [-5e-6, -5e-6]), 1.8)
        self.assertTrue(np.allclose(power, 27e-6))


class Timing(unittest.TestCase):
    def test_windows_follow_the_row(self):
        row, idle = readout.windows(5.85e-6)
        self.assertAlmostEqual(row[0], 5.825e-6, places=15)
        self.assertAlmostEqual(row[1] - row[0], 5.6e-6, places=15)
        self.assertAlmostEqual(idle[0], row[1], places=15)
        self.assertAlmostEqual(idle[1] - idle[0], 0.5e-6, places=15)

    def test_sequence_follows_the_level_below(self):
        runs = readout.sequence()
        self.assertEqual(len(runs), 9)
        self.assertEqual(runs[0], ("dark", 0.0, 0.0))
        self.assertEqual(runs[1], ("level0", 0.005, 0.0))
        self.assertEqual(runs[-1], ("level7", 150.0, 34.4))


class Figures(unittest.TestCase):
    def test_power_of_a_row_period(self):
        level = make_level("level0", 0.005, energy=476e-12, idle=83.3e-6)
        self.assertAlmostEqual(level.power * 1e6, (476e-12 + 83.3e-6 * 15.5e-6) / 21.1e-6 * 1e6, places=9)
        self.assertAlmostEqual(level.power * 1e6, 83.751, places=2)

    def test_column_power_leaves_the_dark_level_out(self):
        found = [make_level("dark", 0.0, energy=0.0, idle=0.0), make_level("level0", 0.005, idle=80e-6),
                 make_level("level1", 0.02, idle=90e-6)]
        expected = np.mean([found[1].power, found[2].power])
        self.assertAlmostEqual(readout.column_power(found), expected, places=15)
        with self.assertRaises(readout.ReadoutError):
            readout.column_power(found[:1])

    def test_tracking_removes_the_dark_dc_error(self):
        found = [make_level("dark", 0.0, dc_error=0.5e-3, swing_error=0.1e-3),
                 make_level("level0", 0.005, dc_error=1.4e-3, swing_error=-0.2e-3),
                 make_level("level1", 0.02, dc_error=0.2e-3, swing_error=0.3e-3)]
        for order in (found, found[::-1]):
            worst, errors = readout.tracking(order)
            self.assertAlmostEqual(worst, 0.9e-3, places=9)
        _, errors = readout.tracking(found)
        self.assertAlmostEqual(errors[2][1], -0.3e-3, places=9)
        self.assertAlmostEqual(errors[1][0], -0.2e-3, places=9)

    def test_tracking_needs_a_dark_level(self):
        with self.assertRaises(readout.ReadoutError):
            readout.tracking([make_level("level0", 0.005)])

    def test_displacements_from_dark(self):
        found = [make_level("level0", 0.005, out_v1=0.79, swing=1.2e-3), make_level("dark", 0.0, out_v1=0.8, swing=1e-3)]
        moves = readout.displacements(found)
        dc_move = (0.79 + 0.6e-3) - (0.8 + 0.5e-3)
        self.assertAlmostEqual(moves["level0"][0], dc_move, places=12)
        self.assertAlmostEqual(moves["level0"][1], 0.2e-3, places=12)
        self.assertEqual(moves["dark"], (0.0, 0.0))

    def test_swing_order_in_both_orders(self):
        found = [make_level("dark", 0.0, swing=1.00e-3), make_level("level0", 0.005, swing=1.02e-3),
                 make_level("level1", 0.02, swing=1.01e-3), make_level("level2", 0.09, swing=1.10e-3)]
        self.assertEqual(readout.swing_order(found), ["level1"])
        self.assertEqual(readout.swing_order(found[::-1]), ["level1"])
        rising = [make_level("dark", 0.0, swing=1e-3), make_level("level0", 0.005, swing=1.01e-3)]
        self.assertEqual(readout.swing_order(rising), [])

    def test_equal_swings_are_not_a_rise(self):
        found = [make_level("dark", 0.0, swing=1e-3), make_level("level0", 0.005, swing=1e-3)]
        self.assertEqual(readout.swing_order(found), ["level0"])

    def test_repeated_current_fails(self):
        with self.assertRaises(readout.ReadoutError):
            readout.swing_order([make_level("dark", 0.0), make_level("level0", 0.0)])

    def test_dim_move_keeps_the_largest_in_both_orders(self):
        found = [make_level("dark", 0.0, pd=1.5001, pd_steady=1.5),
                 make_level("level0", 0.005, pd=1.4996, pd_steady=1.5),
                 make_level("level1", 0.02, pd=1.5002, pd_steady=1.5)]
        for order in (found, found[::-1]):
            self.assertAlmostEqual(readout.dim_move(order), -0.4e-3, places=9)
        with self.assertRaises(readout.ReadoutError):
            readout.dim_move([])


if __name__ == "__main__":
    unittest.main()

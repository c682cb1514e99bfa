import unittest

import numpy as np

from gritta import levels

VDD = 1.8
ROW = 1e-6


def phase(time, start, end):
    return np.where((time >= start) & (time < end), VDD, 0.0)


def one_row(start=ROW, v1=0.5, v2=0.8, out_offset=(1.2e-3, 2.1e-3, 0.3e-3)):
    """A row of the bench timing with known column and output levels."""
    time = np.arange(0, start + 6e-6, 1e-9)
    s1 = phase(time, start, start + 1.0e-6)
    rd1 = phase(time, start, start + 2.4e-6)
    s2 = phase(time, start + 2.5e-6, start + 3.5e-6)
    share = phase(time, start + 4.5e-6, start + 5.5e-6)
    # column ramps to v1 during S1, so a wrong s1 edge reads another level
    col = np.interp(time, [start, start + 0.9e-6, start + 1.1e-6, start + 1.3e-6],
                    [v1 - 0.05, v1, v1, v2])
    out = np.full_like(time, np.nan)
    out[time < start + 2.4e-6] = v1 + out_offset[0]
    out[(time >= start + 2.4e-6) & (time < start + 4.5e-6)] = v2 + out_offset[1]
    out[time >= start + 4.5e-6] = 0.5 * (v1 + v2) + out_offset[2]
    return {"time": time, "col": col, "out": out, "s1": s1, "s2": s2, "rd1": rd1, "share": share}


class Levels(unittest.TestCase):
    def test_known_row(self):
        row, = levels.rows(one_row(), VDD)
        self.assertAlmostEqual(row.col_v1, 0.5, places=6)
        self.assertAlmostEqual(row.col_v2, 0.8, places=6)
        self.assertAlmostEqual(row.swing_error, 0.9e-3, places=7)
        self.assertAlmostEqual(row.dc_error, 0.3e-3, places=7)
        self.assertAlmostEqual(row.swing_gain, (0.3 + 0.9e-3) / 0.3, places=6)

    def test_negative_errors_keep_their_sign(self):
        row, = levels.rows(one_row(out_offset=(2e-3, 1e-3, -0.7e-3)), VDD)
        self.assertAlmostEqual(row.swing_error, -1e-3, places=7)
        self.assertAlmostEqual(row.dc_error, -0.7e-3, places=7)

    def test_falling_swing(self):
        row, = levels.rows(one_row(v1=0.8, v2=0.5), VDD)
        self.assertAlmostEqual(row.col_v2 - row.col_v1, -0.3, places=6)
        self.assertAlmostEqual(row.swing_error, 0.9e-3, places=7)

    def test_crossings_direction(self):
        time = np.linspace(0, 4, 401)
        signal = np.where((time > 1) & (time < 3), 1.0, 0.0)
        self.assertTrue(np.allclose(levels.crossings(time, signal, 0.5, True), [1.005], atol=1e-9))
        self.assertTrue(np.allclose(levels.crossings(time, signal, 0.5, False), [2.995], atol=1e-9))

    def test_cut_row_fails(self):
        waves = one_row()
        keep = waves["time"] < ROW + 5.0e-6
        cut = {name: value[keep] for name, value in waves.items()}
        with self.assertRaises(levels.LevelError):
            levels.rows(cut, VDD)

    def test_missing_wave_fails(self):
        waves = one_row()
        del waves["share"]
        with self.assertRaises(levels.LevelError):
            levels.rows(waves, VDD)


class Tracking(unittest.TestCase):
    def make(self, swing_error, dc_error):
        return levels.Row(0, 0, 0.5, 0.8, 0.5, 0.8 + swing_error, 0.65 + dc_error, 0.8)

    def test_worst_in_both_orders(self):
        first = [self.make(0.1e-3, 1.0e-3), self.make(-0.9e-3, 1.2e-3), self.make(0.2e-3, 1.1e-3)]
        for rows in (first, first[::-1]):
            dark = rows.index(first[0])
            worst, errors = levels.tracking(rows, dark)
            self.assertAlmostEqual(worst, 0.9e-3, places=9)

    def test_dark_offset_removed_from_dc_only(self):
        rows = [self.make(0.0, 5e-3), self.make(0.0, 7e-3)]
        worst, errors = levels.tracking(rows, 0)
        self.assertAlmostEqual(worst, 2e-3, places=9)
        self.assertAlmostEqual(errors[1][1], 2e-3, places=9)


if __name__ == "__main__":
    unittest.main()

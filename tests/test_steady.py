import math
import unittest

from gritta import steady


def bent_map(fixed, loss=8e-3, slope=0.035, charge=1.0):
    """One-row map of a subthreshold soft reset followed by a fixed loss, with its fixed point at fixed.

    The reset takes exp((V - VP)/slope) up by charge, so a level far below the
    fixed point ends near it after one row and a level above it only loses.
    """
    pinch = fixed - slope * math.log(charge / (math.exp(loss / slope) - 1))

    def step(level):
        after_reset = pinch + slope * math.log(math.exp((level - pinch) / slope) + charge)
        return after_reset - loss, ("columns", level)
    return step


class FixedPoint(unittest.TestCase):
    def test_known_fixed_point_from_either_side(self):
        for fixed in (1.2252, 1.4761, 1.6118):
            for start in (0.9, 1.0, 1.8):
                level, extra = steady.fixed_point(bent_map(fixed), start=start)
                self.assertAlmostEqual(level, fixed, delta=0.2e-3)
                self.assertEqual(extra[0], "columns")

    def test_flat_loss_and_no_reset_fails(self):
        with self.assertRaises(steady.SteadyError):
            steady.fixed_point(lambda level: (level - 8e-3, None), iterations=16)

    def test_run_budget_is_kept(self):
        calls = []

        def step(level):
            calls.append(level)
            return bent_map(1.3)(level)
        steady.fixed_point(step, iterations=16)
        self.assertLessEqual(len(calls), 17)


if __name__ == "__main__":
    unittest.main()

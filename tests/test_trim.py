import unittest

from gritta import trim

STEP = 0.8


def linear(offset, step_15_16=STEP):
    """Offset in mV at each code of a DAC whose 15 to 16 step differs."""
    def measure(code):
        value = offset + STEP * (code - 15.5)
        if code >= 16:
            value += step_15_16 - STEP
        return value
    return measure


class Counting:
    def __init__(self, measure):
        self.measure = measure
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return self.measure(code)


def best(measure):
    return min(range(32), key=lambda code: abs(measure(code)))


class Search(unittest.TestCase):
    def check(self, measure, monotonic=True):
        counted = Counting(measure)
        result = trim.search(counted)
        self.assertLessEqual(len(counted.codes), 8)
        self.assertEqual(len(counted.codes), len(set(counted.codes)))
        self.assertTrue(result.converged)
        self.assertEqual(result.offset, measure(result.code))
        for step in (-1, 1):
            if 0 <= result.code + step <= 31:
                self.assertIsNotNone(result.neighbour(step))
                self.assertGreaterEqual(abs(result.neighbour(step)), abs(result.offset))
        if monotonic:
            self.assertEqual(result.code, best(measure))
        return result

    def test_linear_offsets(self):
        for offset in (0.0, 0.35, -0.35, 3.3, -7.1, 12.0, -12.0):
            result = self.check(linear(offset))
            self.assertLessEqual(abs(result.offset), STEP / 2 + 1e-9)

    def test_step_nonlinear_at_mid_both_orders(self):
        for step_15_16 in (0.2, 1.6, -0.4):
            for offset in (0.1, -0.1, 0.5, -0.5, 1.0, -1.0):
                self.check(linear(offset, step_15_16), monotonic=step_15_16 > 0)

    def test_beyond_both_ends(self):
        self.assertEqual(self.check(linear(20.0)).code, 0)
        self.assertEqual(self.check(linear(-20.0)).code, 31)

    def test_budget_runs_out(self):
        values = {code: 5.0 - 0.3 * code for code in range(32)}
        values.update({16: -0.1, 8: 0.2, 12: -0.2, 10: 0.15, 11: 0.12, 15: -0.05})
        result = trim.search(lambda code: values[code], budget=5)
        self.assertFalse(result.converged)
        self.assertEqual(len(result.measured), 5)
        self.assertEqual(result.offset, min(result.measured.values(), key=abs))


if __name__ == "__main__":
    unittest.main()

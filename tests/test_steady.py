import math
import os
import tempfile
import unittest

from gritta import steady

# Soft reset and integration of the Appendix of "CMOS-Based Active Pixel for
# Low-Light-Level Detection" (equations 12 to 15), with constants of our pixel's
# size: 10 fF, a 1 us reset and 20 us of integration.
C0 = 10e-15
T_RESET = 1e-6
T_INT = 20e-6
SLOPE = 0.04  # V, n UT of the reset device
PHI = 0.7


class Appendix:
    def __init__(self, current, pinch=1.0, drain=1.8, rate=1e6):
        self.current = current
        self.a = rate * math.exp(pinch / SLOPE)  # equation 13, V/s at the pinch level
        self.b = self.a * math.exp(-drain / SLOPE) + current / C0  # equation 14

    def reset(self, v):
        """F(v), equation 12."""
        decay = math.exp(-T_RESET * self.b / SLOPE)
        return -SLOPE * math.log(self.b) + SLOPE * math.log(
            self.a * (1 - decay) + self.b * decay * math.exp(v / SLOPE))

    def reset_slope(self, v):
        decay = math.exp(-T_RESET * self.b / SLOPE)
        grown = self.b * decay * math.exp(v / SLOPE)
        return grown / (self.a * (1 - decay) + grown)

    def integrate(self, v):
        """G(v), equation 15 (m = 4)."""
        base = (v + PHI) ** 0.75 - 3 * self.current / (4 * C0) * (v + PHI) ** -0.25 * T_INT
        return base ** (4 / 3) - PHI

    def integrate_linear(self, v):
        """G(v) of a constant capacitance (m infinite)."""
        return v - self.current * T_INT / C0

    def charges(self, integrate):
        """(charge in, charge out) of the reset channel and of one row, at the level before the reset."""
        def balance(v):
            after = self.reset(v)
            charge_in = C0 * (after - v) + self.current * T_RESET
            charge_out = C0 * (after - integrate(after)) + self.current * T_RESET
            return charge_in, charge_out
        return balance

    def linear_fixed_point(self):
        """Closed form of F(u) = u + i T_INT / C0."""
        decay = math.exp(-T_RESET * self.b / SLOPE)
        lift = self.current * T_INT / C0
        return SLOPE * math.log(self.a * (1 - decay) / (self.b * (math.exp(lift / SLOPE) - decay)))

    def iterated_fixed_point(self, start=1.0, rows=200000):
        """Fixed point of G(F(v)) by plain iteration, for a check that shares nothing with the solver."""
        level = start
        for _ in range(rows):
            following = self.integrate(self.reset(level))
            if abs(following - level) < 1e-13:
                return following
            level = following
        raise AssertionError("the iteration did not settle")


def solve(balance, start=1.2, **options):
    return steady.solve(balance, start, 1.6 * 0.0259, 0.2, 1.8, **options)


class Solver(unittest.TestCase):
    def test_dim_and_bright_against_closed_form(self):
        for current in (5e-15, 150e-12):
            pixel = Appendix(current)
            expected = pixel.linear_fixed_point()
            for start in (0.9, 1.2, 1.7):
                level, runs = solve(pixel.charges(pixel.integrate_linear), start)
                self.assertAlmostEqual(level, expected, delta=1e-6, msg=f"{current} A from {start} V")
                self.assertLessEqual(runs, 16)

    def test_dim_and_bright_against_iterated_map(self):
        for current in (5e-15, 150e-12):
            pixel = Appendix(current)
            expected = pixel.iterated_fixed_point()
            level, _ = solve(pixel.charges(pixel.integrate))
            self.assertAlmostEqual(level, expected, delta=1e-6)
            self.assertAlmostEqual(pixel.integrate(pixel.reset(level)), level, delta=1e-6)

    def test_dim_level_sits_above_bright_level(self):
        dim, _ = solve(Appendix(5e-15).charges(Appendix(5e-15).integrate))
        bright, _ = solve(Appendix(150e-12).charges(Appendix(150e-12).integrate))
        self.assertGreater(dim - bright, 0.1)

    def test_doubled_loss_moves_the_level_by_its_log(self):
        pixel = Appendix(5e-15)
        balance = pixel.charges(pixel.integrate_linear)
        level, _ = solve(balance)
        doubled, _ = solve(lambda v: (balance(v)[0], 2 * balance(v)[1]))
        self.assertAlmostEqual(level - doubled, SLOPE * math.log(2), delta=2e-3)

    def test_reset_that_never_balances_raises(self):
        with self.assertRaises(steady.SteadyError):
            solve(lambda v: (1e-30, 1e-15))
        with self.assertRaises(steady.SteadyError):
            solve(lambda v: (1e-12, 1e-15))

    def test_reset_that_gives_no_charge_is_above(self):
        pixel = Appendix(5e-15)
        balance = pixel.charges(pixel.integrate_linear)

        def clipped(v):
            charge_in, charge_out = balance(v)
            return (charge_in if v < 1.6 else -1e-18), charge_out
        level, _ = solve(clipped, start=1.75)
        self.assertAlmostEqual(level, pixel.linear_fixed_point(), delta=1e-6)

    def test_no_loss_raises(self):
        with self.assertRaises(steady.SteadyError):
            solve(lambda v: (1e-15, 0.0))

    def test_run_limit(self):
        pixel = Appendix(5e-15)
        calls = []

        def counted(v):
            calls.append(v)
            return pixel.charges(pixel.integrate)(v)
        with self.assertRaises(steady.SteadyError):
            solve(counted, limit=3)
        self.assertEqual(len(calls), 3)


class Slopes(unittest.TestCase):
    def test_alpha_from_charges_is_the_reset_map_slope(self):
        for current in (5e-15, 1e-12, 150e-12):
            pixel = Appendix(current)
            balance = pixel.charges(pixel.integrate_linear)
            level = pixel.linear_fixed_point()
            step = 1e-4
            charge_slope = (balance(level + step)[0] - balance(level - step)[0]) / (2 * step)
            alpha = steady.alpha_from_charges(charge_slope, C0, C0)
            self.assertAlmostEqual(alpha, pixel.reset_slope(level), delta=1e-4)
            self.assertTrue(0 < alpha < 1)

    def test_alpha_falls_with_light(self):
        alphas = []
        for current in (5e-15, 1e-12, 150e-12):
            pixel = Appendix(current)
            alphas.append(pixel.reset_slope(pixel.linear_fixed_point()))
        self.assertGreater(alphas[0], alphas[1])
        self.assertGreater(alphas[1], alphas[2])

    def test_beta_of_the_photodiode_law(self):
        def charge(v):
            return 1.5 * C0 * (1 + PHI) ** (1 / 3) * (v + PHI) ** (2 / 3)

        def capacitance(v):
            return C0 * ((1 + PHI) / (v + PHI)) ** (1 / 3)

        def integrate(v, lost=3e-15):
            return ((charge(v) - lost) / (1.5 * C0 * (1 + PHI) ** (1 / 3))) ** 1.5 - PHI

        level = 1.3
        step = 1e-5
        expected = (integrate(level + step) - integrate(level - step)) / (2 * step)
        beta = steady.beta_from_charges(0.0, capacitance(level), capacitance(integrate(level)))
        self.assertAlmostEqual(beta, expected, delta=1e-6)
        self.assertLess(beta, 1)
        leaky = steady.beta_from_charges(0.1 * capacitance(level), capacitance(level), capacitance(integrate(level)))
        self.assertAlmostEqual(leaky, 0.9 * beta, delta=1e-9)


class Files(unittest.TestCase):
    def test_follower_source_of_the_bench_pixel(self):
        self.assertEqual(steady.follower_source(), "xread.src")

    def test_follower_source_on_the_column(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "pixel.spice")
            with open(path, "w") as handle:
                handle.write(".subckt pixel_readout col sel pd vdd vss\n"
                             "XMSEL drain sel vdd vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15\n"
                             "XMSF drain pd col vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15\n"
                             ".ends pixel_readout\n")
            self.assertEqual(steady.follower_source(path), "col")

    def test_pixel_without_follower_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "pixel.spice")
            with open(path, "w") as handle:
                handle.write(".subckt pixel_readout col sel pd vdd vss\n.ends pixel_readout\n")
            with self.assertRaises(steady.SteadyError):
                steady.follower_source(path)

    def test_header_values(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "header.spice")
            with open(path, "w") as handle:
                handle.write("* ss\n.option seed=1 gmin=1e-18\n.temp -20\n.param vdd=1.71\n")
            self.assertEqual(steady.header_values(path), (1.71, -20.0))
            with open(path, "w") as handle:
                handle.write("* ss\n.temp -20\n")
            with self.assertRaises(steady.SteadyError):
                steady.header_values(path)


if __name__ == "__main__":
    unittest.main()

import math
import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ripplemeas  # noqa: E402

PS, FS = 1e-12, 1e-15
F0 = 5.0e9
T0 = 1 / F0
N = 16


def fm_edges(a, fm, count, phase0=0.25):
    """Exact rising edges of a ring whose frequency is f0 (1 + a cos(2 pi fm t)): the times where its
    phase f0 t + f0 a sin(2 pi fm t) / (2 pi fm) + phase0 is a whole number (Newton's method)."""
    target = np.arange(1, count + 1, dtype=float)
    t = (target - phase0) * T0
    for _ in range(20):
        phase = F0 * t + F0 * a * np.sin(2 * math.pi * fm * t) / (2 * math.pi * fm) + phase0
        t -= (phase - target) / (F0 * (1 + a * np.cos(2 * math.pi * fm * t)))
    return t


def fm_wave(a, fm, tstop, step):
    """The same ring's differential output, sin(2 pi phase), sampled every `step`."""
    t = np.arange(0, tstop, step)
    phase = F0 * t + F0 * a * np.sin(2 * math.pi * fm * t) / (2 * math.pi * fm) + 0.25
    return t, 0.5 * np.sin(2 * math.pi * phase)


class Periods(unittest.TestCase):
    """A sinusoidally frequency-modulated ring: a = 1e-4 (20 fs of period), fm = f0 / 1024 (64 reference
    cycles at N = 16). To first order in a, period j is T0 (1 - a sinc(fm T0) cos(2 pi fm t_j)), t_j its
    middle: an rms deviation of a T0 sinc(fm T0) / sqrt 2 over whole modulation cycles."""

    a, fm = 1e-4, F0 / 1024

    def setUp(self):
        # 4096 periods: 256 blocks of 16, 4 whole cycles of the modulation
        self.exact = fm_edges(self.a, self.fm, 4 * 1024 + 1)
        self.t, self.v = fm_wave(self.a, self.fm, self.exact[-1] + 0.5 * T0, 0.5 * PS)

    def test_edges_match_the_phase(self):
        edges, _ = ripplemeas.periods(self.t, self.v)
        self.assertEqual(len(edges), len(self.exact))
        np.testing.assert_allclose(edges, self.exact, rtol=0, atol=0.05 * FS)

    def test_period_deviation_rms(self):
        _, p = ripplemeas.periods(self.t, self.v)
        want = self.a * T0 * np.sinc(self.fm * T0) / math.sqrt(2)
        self.assertAlmostEqual(np.std(p) / want, 1.0, delta=0.01)

    def test_realigned_figure(self):
        """Realigned every 16 periods: the own periods keep their rms A / sqrt 2 (A = a T0 sinc(fm T0)),
        the replaced one is minus the sum of 15 consecutive own deviations, whose rms is
        A |sin(15 theta / 2) / sin(theta / 2)| / sqrt 2 (theta = 2 pi fm T0): the whole figure is
        A / sqrt 2 * sqrt((15 + R^2) / 16)."""
        p = np.diff(self.exact)
        dev = ripplemeas.realigned(p - p.mean(), N)
        found = ripplemeas.deviation_stats(dev)
        a_pk = self.a * T0 * np.sinc(self.fm * T0)
        theta = 2 * math.pi * self.fm * T0
        r = abs(math.sin(15 * theta / 2) / math.sin(theta / 2))
        self.assertAlmostEqual(found["own_rms"] / (a_pk / math.sqrt(2)), 1.0, delta=0.002)
        self.assertAlmostEqual(found["rep_rms"] / (r * a_pk / math.sqrt(2)), 1.0, delta=0.002)
        want = a_pk / math.sqrt(2) * math.sqrt((15 + r * r) / 16)
        self.assertAlmostEqual(found["rms"] / want, 1.0, delta=0.002)
        # the replaced periods' peak: R A, reached where the modulation peaks at a block's middle
        self.assertAlmostEqual(found["rep_peak"] / (r * a_pk), 1.0, delta=0.01)


class Realigned(unittest.TestCase):
    def test_step_in_one_block(self):
        d = 0.01 * PS
        own = np.zeros((4, N))
        own[2, :] = d  # one reference cycle whose own periods are all d long
        dev = ripplemeas.realigned(own, N)
        np.testing.assert_allclose(dev[2, :-1], d)
        self.assertAlmostEqual(dev[2, -1] / d, -15.0, places=12)
        np.testing.assert_allclose(dev.sum(axis=1) / d, 0.0, atol=1e-12)
        found = ripplemeas.deviation_stats(dev[2:3])
        self.assertAlmostEqual(found["rms"] / d, math.sqrt(15), places=10)  # sqrt((15 + 225) / 16)
        self.assertAlmostEqual(found["peak"] / d, 15.0, places=10)
        self.assertAlmostEqual(found["own_rms"] / d, 1.0, places=10)
        self.assertAlmostEqual(found["rep_rms"] / d, 15.0, places=10)

    def test_flat_input_and_blocks(self):
        dev = ripplemeas.realigned(np.arange(32.0), N)
        self.assertEqual(dev.shape, (2, N))
        self.assertEqual(dev[0, -1], -sum(range(15)))
        with self.assertRaises(ValueError):
            ripplemeas.realigned(np.zeros(33), N)


class QuasiStatic(unittest.TestCase):
    def test_interval_means_of_a_sine(self):
        """v = 0.3 + 1e-3 sin(w t): its mean over [x, y] is 0.3 - 1e-3 (cos wy - cos wx) / (w (y - x))."""
        w = 2 * math.pi * 40e6
        t = np.arange(0, 20e-9, 1 * PS)
        v = 0.3 + 1e-3 * np.sin(w * t)
        edges = 0.37e-9 + np.arange(80) * 201.3 * PS
        want = 0.3 - 1e-3 * (np.cos(w * edges[1:]) - np.cos(w * edges[:-1])) / (w * np.diff(edges))
        np.testing.assert_allclose(ripplemeas.interval_means(t, v, edges), want, rtol=0, atol=1e-9)

    def test_interval_means_exact_for_piecewise_linear(self):
        t = np.array([0.0, 1.0, 2.0, 4.0])
        v = np.array([0.0, 2.0, 0.0, 4.0])
        # [0.5, 1.5]: 1 up to 2 at 1 and down to 1, mean 1.5; [1.5, 3.5]: 1 down to 0 at 2, up to 3 at
        # 3.5, an integral of 0.25 + 2.25 over 2
        got = ripplemeas.interval_means(t, v, np.array([0.5, 1.5, 3.5]))
        np.testing.assert_allclose(got, [1.5, (0.25 + 2.25) / 2.0], rtol=0, atol=1e-12)
        with self.assertRaises(ValueError):
            ripplemeas.interval_means(t, v, np.array([0.5, 4.5]))

    def test_fm_tuning_voltage(self):
        """vti = V0 + Vm cos(2 pi fm t) on a line of sensitivity k: the quasi-static deviation of the
        period from t_j to t_j + T is k Vm sinc(fm T) cos(2 pi fm (t_j + T / 2))."""
        k, vm, fm = 0.09 * PS / 1e-3, 0.2e-3, 9.765625e6  # 0.09 ps/mV, 0.2 mV, 2 reference cycles
        t = np.arange(0, 210e-9, 2 * PS)
        v = 0.3 + vm * np.cos(2 * math.pi * fm * t)
        edges = 1e-9 + np.arange(1025) * T0  # 1024 periods: whole cycles of the modulation
        got = ripplemeas.quasi_static(t, v, edges, k)
        want = k * vm * np.sinc(fm * T0) * np.cos(2 * math.pi * fm * (edges[:-1] + T0 / 2))
        np.testing.assert_allclose(got, want, rtol=0, atol=1e-5 * k * vm)


class Step(unittest.TestCase):
    def test_mean_period(self):
        edges = 0.1e-9 + np.arange(40) * 199.7 * PS
        self.assertAlmostEqual(ripplemeas.mean_period(edges, 1e-9, 6e-9) / PS, 199.7, places=9)
        with self.assertRaises(ValueError):
            ripplemeas.mean_period(edges, 1e-9, 1.3e-9)

    def test_step_charge(self):
        """A source feeding a running load: 1 nA of leakage, a current that repeats every period (two
        harmonics, zero mean over a period) and, at the step, a pulse carrying 0.37 fC."""
        t = np.arange(0, 6e-9, 0.5 * PS)
        edges = 0.13e-9 + np.arange(30) * T0
        q, leak = 0.37e-15, -1e-9
        pulse = q * np.exp(-0.5 * ((t - 3.1e-9) / 40e-12) ** 2) / (40e-12 * math.sqrt(2 * math.pi))
        ripple = 20e-6 * np.sin(2 * math.pi * F0 * (t - 0.13e-9)) + 7e-6 * np.cos(4 * math.pi * F0 * (t - 0.13e-9))
        i = leak + ripple + pulse
        got, before, after = ripplemeas.step_charge(t, i, edges, (1.0e-9, 2.8e-9), (3.5e-9, 5.8e-9))
        self.assertAlmostEqual(got / q, 1.0, delta=1e-3)
        self.assertAlmostEqual(before / leak, 1.0, delta=1e-3)
        self.assertAlmostEqual(after / leak, 1.0, delta=1e-3)


class Detrend(unittest.TestCase):
    def test_line_and_square(self):
        np.testing.assert_allclose(ripplemeas.detrend(3.0 + 0.5 * np.arange(7)), 0.0, atol=1e-12)
        # j^2 over j = 0..4: least-squares line 4 j - 2, residual 2, -1, -2, -1, 2
        np.testing.assert_allclose(ripplemeas.detrend(np.arange(5.0) ** 2), [2, -1, -2, -1, 2], atol=1e-12)


class Compare(unittest.TestCase):
    def test_compare(self):
        model = np.array([[1.0, -1.0], [2.0, -2.0]])
        found = ripplemeas.compare(1.1 * model, model)
        self.assertAlmostEqual(found["ratio"], 1.1, places=12)
        self.assertAlmostEqual(found["max_diff"], 0.2, places=12)
        self.assertAlmostEqual(found["model_rms"], math.sqrt(2.5), places=12)
        with self.assertRaises(ValueError):
            ripplemeas.compare(model[:1], model)


if __name__ == "__main__":
    unittest.main()

import math
import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import linetune  # noqa: E402

PS = 1e-12


def write_wave(folder, t, v, name="w_0.dat"):
    """A two-column file as ngspice's wrdata writes it."""
    path = pathlib.Path(folder) / name
    np.savetxt(path, np.column_stack([t, v]))
    return str(path)


def grid(tstop, step):
    """Samples every step, the last at tstop (as a run that reached its stop time)."""
    return np.append(np.arange(0.0, tstop - step / 2, step), tstop)


def sine(f, tstop, step=2.5 * PS, phase=0.1):
    t = grid(tstop, step)
    return t, 0.4 * np.sin(2 * math.pi * (f * t + phase))


class Rising(unittest.TestCase):
    def test_line_crossings(self):
        # a ramp through zero between samples: the crossing read by linear interpolation
        t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        v = np.array([-1.0, -0.5, 1.5, -1.0, 3.0])
        self.assertTrue(np.allclose(linetune.rising(t, v), [1.25, 3.25]))

    def test_sine_edges(self):
        # rising crossings of sin(2 pi (f t + 0.1)): t = (k - 0.1) / f, within 1 fs at a 0.5 ps step
        f = 5e9
        t, v = sine(f, 2e-9, step=0.5 * PS)
        c = linetune.rising(t, v)
        want = (np.arange(1, len(c) + 1) - 0.1) / f
        self.assertEqual(len(c), 10)
        self.assertLess(np.max(np.abs(c - want)), 1e-15)


class Measure(unittest.TestCase):
    def test_frequency(self):
        # 5 GHz sampled at 2.5 ps: the settled window's frequency within 1 ppm
        with tempfile.TemporaryDirectory() as d:
            tstop = linetune.tstop_for(0.85 * 5.0)
            t, v = sine(5e9, tstop)
            self.assertLess(abs(linetune.measure(write_wave(d, t, v), tstop) - 5.0), 5e-6)

    def test_start_left_out(self):
        # a wave at 3 GHz until SETTLE, 5 GHz after (phase continuous): only the 5 GHz part is read
        with tempfile.TemporaryDirectory() as d:
            tstop = linetune.tstop_for(4.0)
            t = grid(tstop, 1 * PS)
            phase = np.where(t < linetune.SETTLE, 3e9 * t,
                             3e9 * linetune.SETTLE + 5e9 * (t - linetune.SETTLE)) + 0.1
            self.assertLess(abs(linetune.measure(write_wave(d, t, np.sin(2 * math.pi * phase)), tstop) - 5.0), 5e-6)

    def test_not_settled(self):
        # the frequency rising 4 % over the window: the halves differ by more than 1 %
        with tempfile.TemporaryDirectory() as d:
            tstop = 3.0e-9
            t = grid(tstop, 1 * PS)
            phase = 5e9 * t + 0.5 * 0.04 * 5e9 * t ** 2 / tstop
            with self.assertRaisesRegex(RuntimeError, "not settled"):
                linetune.measure(write_wave(d, t, np.sin(2 * math.pi * phase)), tstop)

    def test_stopped_early(self):
        # a run that ended 100 ps before its stop time (a collapsed step)
        with tempfile.TemporaryDirectory() as d:
            t, v = sine(5e9, 1.1e-9)
            with self.assertRaises(linetune.Stopped):
                linetune.measure(write_wave(d, t, v), 1.2e-9)

    def test_no_data(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(linetune.Stopped):
                linetune.measure(str(pathlib.Path(d) / "missing.dat"), 1e-9)

    def test_too_slow(self):
        # 1.5 GHz over a 3 GHz stop time: two rising edges after SETTLE; the bound is above 1.5 GHz
        with tempfile.TemporaryDirectory() as d:
            tstop = linetune.tstop_for(3.0)
            t, v = sine(1.5e9, tstop, phase=0.0)
            with self.assertRaises(linetune.TooSlow) as caught:
                linetune.measure(write_wave(d, t, v), tstop)
            self.assertGreater(caught.exception.bound_ghz, 1.5)


class StopTime(unittest.TestCase):
    def test_stop_and_step(self):
        # SETTLE and three periods, whole picoseconds; 50 steps a period, at most TMAX
        self.assertAlmostEqual(linetune.tstop_for(2.0), round((linetune.SETTLE + 1.5e-9) / PS) * PS, delta=1e-18)
        self.assertAlmostEqual(linetune.tmax_for(10.0), 2e-12, delta=1e-20)
        self.assertEqual(linetune.tmax_for(2.0), linetune.TMAX)


class Split(unittest.TestCase):
    def test_every_point_once(self):
        # each index in one list only, every list in sweep order
        for count in range(0, 12):
            for parts in (1, 2, 3, 4):
                got = linetune.split(count, parts)
                self.assertEqual(sorted(n for part in got for n in part), list(range(count)))
                self.assertEqual(len(got), max(1, min(parts, count)))
                for part in got:
                    self.assertEqual(part, sorted(part))

    def test_back_and_forth(self):
        # 0 1 2 2 1 0 0 1 ...: the ends of each pass go to the same list
        self.assertEqual(linetune.split(8, 3), [[0, 5, 6], [1, 4, 7], [2, 3]])
        self.assertEqual(linetune.split(2, 3), [[0], [1]])
        self.assertEqual(linetune.split(5, 1), [[0, 1, 2, 3, 4]])

    def test_sweep_shared(self):
        # 16 bands of 3 taps: each list holds points of every band
        for part in linetune.split(48, 3):
            self.assertEqual({n // 3 for n in part}, set(range(16)))


if __name__ == "__main__":
    unittest.main()

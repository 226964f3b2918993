"""The loop bench's measures (benches/loopdeck.py) on synthetic edge sequences whose answers are known."""
import math
import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loopdeck  # noqa: E402

F0 = 5.0e9


class Tones(unittest.TestCase):
    def edges(self, modulation):
        k = np.arange(16 * 64)  # 64 reference cycles at N = 16
        t = k / F0
        return t + modulation(t)

    def test_sine_phase_tone(self):
        a = 0.5e-12  # 0.5 ps peak of phase modulation at f_ref: 20 log10(pi f0 A) dBc
        found, _ = loopdeck.tones(self.edges(lambda t: a * np.sin(2 * math.pi * loopdeck.F_REF * t)), F0)
        spur = max(v for f, v in found.items() if abs(f - loopdeck.F_REF) < 1e3)
        self.assertAlmostEqual(spur, 20 * math.log10(math.pi * F0 * a), delta=0.05)
        others = [v for f, v in found.items() if abs(f - loopdeck.F_REF) >= 1e3]
        self.assertLess(max(others), spur - 30)  # leakage of a window one edge short of whole cycles

    def test_sawtooth(self):
        dt = 3.5e-12  # a static offset of 3.5 ps every 16 edges: a sawtooth of 3.5 ps peak to peak, -35 dBc
        saw = lambda t: dt * ((t * loopdeck.F_REF) % 1.0)  # noqa: E731
        found, _ = loopdeck.tones(self.edges(saw), F0)
        spur = max(v for f, v in found.items() if abs(f - loopdeck.F_REF) < 1e3)
        self.assertAlmostEqual(spur, 20 * math.log10(F0 * dt), delta=0.3)


class Crossings(unittest.TestCase):
    def test_interpolated(self):
        t = np.arange(0, 1e-9, 4e-12)
        v = np.sin(2 * math.pi * 5e9 * t)
        up = loopdeck.crossings(t, v)
        np.testing.assert_allclose(np.diff(up), 200e-12, atol=0.2e-12)

    def test_figures_period_and_lock(self):
        # a clean 5 GHz output with one period 2 ps short every 16: worst deviation about 2 ps, flag up
        n = 16 * 40
        edges = np.cumsum(np.where(np.arange(n) % 16 == 0, 198e-12, 200e-12 + 2e-12 / 15))
        t = np.arange(0, edges[-1] + 1e-10, 1e-12)
        phase = np.interp(t, edges, np.arange(n))
        out = np.sin(2 * math.pi * phase)
        wave = {"time": t, "outp": out / 2, "outn": -out / 2, "x.lock": np.full_like(t, 0.7),
                "x.lol": np.zeros_like(t)}
        for name in loopdeck.METERS:
            wave[f"i(v.xana.vm_{name})"] = np.full_like(t, 1e-4)
        found = loopdeck.figures(wave, 0.7, read_cycles=32)
        self.assertEqual(found["locked"], 1)
        self.assertAlmostEqual(found["worst_period_dev_ps"], 2.0, delta=0.1)
        self.assertAlmostEqual(found["analog_power_mw"], 0.07 * len(loopdeck.METERS), delta=1e-6)


if __name__ == "__main__":
    unittest.main()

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


class RunB(unittest.TestCase):
    def test_reference_step(self):
        # the reference of run B, simulated: rising edges every 3.2 ns, then 3.2 ns + 2.5 ps from edge 3 on
        # (edge j >= 3 crosses vdd/2 (j - 2) 2.5 ps late)
        import subprocess
        import tempfile
        folder = pathlib.Path(tempfile.mkdtemp())
        (folder / "ref.sp").write_text("\n".join([
            "* run B's reference", ".param vdd=0.7", loopdeck.reference((3, 2.5e-12)), "rl refsrc 0 1k",
            ".tran 1p 20n", ".control", "run", "wrdata ref.dat v(refsrc)", ".endc", ".end", ""]))
        done = subprocess.run(["ngspice", "-b", "ref.sp"], cwd=folder, capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stdout[-300:])
        data = np.loadtxt(folder / "ref.dat")
        rises = loopdeck.crossings(data[:, 0], data[:, 1], 0.35, hysteresis=0.07)
        expect = [110e-12 + j * loopdeck.T_REF + max(0, j - 2) * 2.5e-12 for j in range(len(rises))]
        self.assertEqual(len(rises), 7)
        np.testing.assert_allclose(rises, expect, atol=1e-15)
        self.assertIn("pulse(0 {vdd} 100p", loopdeck.reference())

    def test_codes_at_edges(self):
        # a clock rising at k T (edge 0 from the first time point) and 18 code bits that take the value
        # 4096 (1 + k/8) after edge k
        t = np.arange(0, 6 * loopdeck.T_REF, 5e-12)
        rclk = np.where((t % loopdeck.T_REF) < loopdeck.T_REF / 2, 0.7, 0.0)
        rclk[0] = 0.0
        k_of_t = np.floor(t / loopdeck.T_REF - 0.01)
        value = (4096 * (1 + np.maximum(k_of_t, 0) / 8)).astype(int)
        wave = {"time": t, "rclk": rclk}
        for i in range(18):
            wave[f"code{i}"] = 0.7 * ((value >> i) & 1)
        edges, codes = loopdeck.codes_at_edges(wave, 0.7)
        np.testing.assert_allclose(edges[:3], [k * loopdeck.T_REF for k in (0, 1, 2)], atol=5e-12)
        self.assertEqual(len(codes), 6)
        np.testing.assert_allclose(codes, [1 + k / 8 for k in range(6)])


class Ladder(unittest.TestCase):
    """The runner's retries (loopdeck.run) with ngspice replaced by a stub that collapses on cue."""

    def setUp(self):
        import tempfile
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.calls = []
        self.saved = loopdeck._run_once

    def tearDown(self):
        loopdeck._run_once = self.saved

    def stub(self, collapses):
        def run_once(folder, text, name):
            self.calls.append((name, text))
            if len(self.calls) <= collapses:
                (pathlib.Path(folder) / f"{name}.log").write_text("time = 1e-08, timestep too small\n")
                raise loopdeck.Failed("ngspice failed: Timestep too small")
            return 2.5e-7
        loopdeck._run_once = run_once

    def test_other_method_then_shorter_step(self):
        self.stub(2)
        text = "* x\n.option method=gear rshunt=1e9\n.tran 2p 256.1n uic\n"
        self.assertEqual(loopdeck.run(self.folder, text, "loop"), 2.5e-7)
        self.assertEqual([n for n, _ in self.calls], ["loop", "loop_trap", "loop_short"])
        self.assertIn("method=trap", self.calls[1][1])
        self.assertIn(".tran 2p 256.1n", self.calls[1][1])
        self.assertIn(".tran 1.8p 256.1n", self.calls[2][1])

    def test_keep_method_and_remake(self):
        self.stub(1)
        made = []
        text = "* x\n.option method=gear\n.tran 1p 14.4n 0 2p uic\n"
        loopdeck.run(self.folder, text, "warm", keep_method=True,
                     remake=lambda m, s: made.append((m, s)) or f"{m} {s:.3g}")
        self.assertEqual(made, [("gear", 1.8e-12)])
        self.assertEqual(self.calls[1], ("warm_s1", "gear 1.8e-12"))

    def test_late_collapse_fails(self):
        self.stub(1)
        with self.assertRaises(loopdeck.Failed):
            loopdeck.run(self.folder, "* x\n.option method=gear\n.tran 2p 256.1n uic\n", "loop", retry_before=5e-9)


if __name__ == "__main__":
    unittest.main()

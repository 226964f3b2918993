import math
import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tb"))
import loop  # noqa: E402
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

    def wave(self, n_cycles, flag_at, drop_at=None, bump_at=None):
        """A 5 GHz output over n_cycles reference cycles, one period 2 ps short every 16; a period 6 ps long
        in the cycle bump_at; the lock flag rising at flag_at (s), falling at drop_at."""
        n = 16 * n_cycles
        k = np.arange(n)
        periods = np.where(k % 16 == 0, 198e-12, 200e-12 + 2e-12 / 15)
        if bump_at is not None:
            periods[16 * bump_at + 5] += 6e-12
        edges = np.cumsum(periods)
        t = np.arange(0, edges[-1] + 1e-10, 1e-12)
        phase = np.interp(t, edges, np.arange(n))
        out = np.sin(2 * math.pi * phase)
        lock = np.where(t >= flag_at, 0.7, 0.0)
        if drop_at is not None:
            lock[t >= drop_at] = 0.0
        wave = {"time": t, "outp": out / 2, "outn": -out / 2, "x.lock": lock, "x.lol": np.zeros_like(t)}
        for name in loopdeck.METERS:
            wave[f"i(v.xana.vm_{name})"] = np.where(t >= flag_at, 1e-4, 5e-4)
        return wave

    def test_figures_window_from_flag(self):
        # the flag rises at cycle 20.3; a 6 ps period in cycle 10 lies before the window and is not read;
        # the power is read inside the window only
        found = loopdeck.figures(self.wave(40, 20.3 * loopdeck.T_REF, bump_at=10), 0.7, read_cycles=16)
        self.assertEqual(found["locked"], 1)
        self.assertAlmostEqual(found["lock_flag_cycle"], 20.3, delta=0.01)
        self.assertAlmostEqual(found["worst_period_dev_ps"], 2.0, delta=0.1)
        self.assertAlmostEqual(found["analog_power_mw"], 0.07 * len(loopdeck.METERS), delta=1e-6)
        self.assertAlmostEqual(found["spur_dbc"], 20 * math.log10(5e9 * 2e-12), delta=1.0)  # 16 cycles
        self.assertIn("other_tone_dbc", found)

    def test_figures_bump_inside_window(self):
        found = loopdeck.figures(self.wave(40, 20.3 * loopdeck.T_REF, bump_at=30), 0.7, read_cycles=16)
        self.assertEqual(found["locked"], 0)
        self.assertGreater(found["worst_period_dev_ps"], 5.0)

    def test_figures_flag_drops(self):
        found = loopdeck.figures(self.wave(40, 20.3 * loopdeck.T_REF, drop_at=30 * loopdeck.T_REF), 0.7, 16)
        self.assertEqual(found["locked"], 0)
        self.assertNotIn("spur_dbc", found)

    def test_figures_no_flag_or_short_run(self):
        found = loopdeck.figures(self.wave(30, 1.0), 0.7, read_cycles=16)  # never rises
        self.assertEqual((found["locked"], found["lock_flag_cycle"]), (0, -1))
        self.assertNotIn("spur_dbc", found)
        found = loopdeck.figures(self.wave(30, 20 * loopdeck.T_REF), 0.7, read_cycles=16)  # ends at 30
        self.assertEqual(found["locked"], 0)
        self.assertNotIn("spur_dbc", found)

    def test_trace_tau_and_code(self):
        # rclk rising at 0.11 ns + k T; the ring's own edge (ap - an) 3 ps before each; code 5 + k/8
        t = np.arange(0, 6 * loopdeck.T_REF, 1e-12)
        rclk = 0.35 + 0.35 * np.sin(2 * math.pi * (t - loopdeck.T_EDGE0) / loopdeck.T_REF)
        rclk[t < loopdeck.T_EDGE0 - loopdeck.T_REF / 4] = 0.0
        x = np.sin(2 * math.pi * 5e9 * (t - loopdeck.T_EDGE0 + 3e-12))
        k_of_t = np.floor((t - loopdeck.T_EDGE0) / loopdeck.T_REF - 0.01)
        value = (4096 * (5 + np.maximum(k_of_t, 0) / 8)).astype(int)
        wave = {"time": t, "rclk": rclk, "outp": x / 2, "outn": -x / 2, "xana.ap": x / 2, "xana.an": -x / 2,
                "xana.vti": np.full_like(t, 0.3), "x.lock": np.zeros_like(t), "x.lol": np.zeros_like(t)}
        for i in range(18):
            wave[f"code{i}"] = 0.7 * ((value >> i) & 1)
        import tempfile
        folder = pathlib.Path(tempfile.mkdtemp())
        loopdeck.write_trace(folder, wave, 0.7)
        rows = np.genfromtxt(folder / "cycles.csv", delimiter=",", names=True)
        self.assertEqual(len(rows), 6)
        np.testing.assert_allclose(rows["tau_ps"], -3.0, atol=0.05)
        np.testing.assert_allclose(rows["code_taps"][:5], [5 + k / 8 for k in range(5)])


class RunB(unittest.TestCase):
    def run_control(self, flag_at, step=(2.5e-12, 3, 0.0)):
        """The reference and a lock flag rising at flag_at (s), run by lock_control with a cap at 40 ns and
        a read of 5 cycles; (printed values, the reference's rising edges)."""
        import subprocess
        import tempfile
        folder = pathlib.Path(tempfile.mkdtemp())
        control = loopdeck.lock_control(0.7, 40e-9, 5 * loopdeck.T_REF, step)
        (folder / "ref.sp").write_text("\n".join([
            "* lock control", ".param vdd=0.7", loopdeck.reference(), "rl refsrc 0 1k",
            f"vf lock 0 pwl(0 0 {flag_at * 1e9:.4f}n 0 {flag_at * 1e9 + 0.005:.4f}n 0.7)", "rf lock 0 1k",
            ".tran 1p 120n", ".control", *control, "wrdata ref.dat v(refsrc)",
            "let tran_end = time[length(time) - 1]", "print tran_end", ".endc", ".end", ""]))
        done = subprocess.run(["ngspice", "-b", "ref.sp"], cwd=folder, capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stdout[-300:])
        data = np.loadtxt(folder / "ref.dat", skiprows=1)
        self.times = data[:, 0]
        return loopdeck.printed_values(done.stdout), loopdeck.crossings(data[:, 0], data[:, 1], 0.35,
                                                                          hysteresis=0.07)

    def test_read_from_flag_then_step(self):
        # the flag rises at 20 ns: the run reads 5 cycles to 36 ns, then edge 12 (38.51 ns, the first to
        # start after 36 ns) comes 2.5 ps late, edge 13 5 ps, edge 14 7.5 ps, edge 15 10 ps; the run ends
        # 1.1 ns after 3 longer periods
        found, rises = self.run_control(20e-9)
        self.assertAlmostEqual(found["lock_stop"], 20e-9, delta=5e-12)
        self.assertAlmostEqual(found["read_end"], 20e-9 + 5 * loopdeck.T_REF, delta=5e-12)
        self.assertEqual(found["step_edge"], 12)
        self.assertIn("run_a_cpu_s", found)
        expect = [loopdeck.T_EDGE0 + j * loopdeck.T_REF + max(0, j - 11) * 2.5e-12 for j in range(len(rises))]
        self.assertEqual(len(rises), 16)
        np.testing.assert_allclose(rises, expect, atol=1e-15)
        start = expect[12] - loopdeck.T_EDGE / 2  # the pulse's start, 10 ps before its 50 % point
        # a time point on every corner of the late edges: the source's breakpoints survive the alter
        for j in range(3):
            for corner in (0, loopdeck.T_EDGE):
                gap = np.min(np.abs(self.times - (start + j * (loopdeck.T_REF + 2.5e-12) + corner)))
                self.assertLess(gap, 1e-15, f"no time point on late edge {j}'s corner at +{corner * 1e12:.0f} ps")
        self.assertAlmostEqual(found["tran_end"], start + 3 * (loopdeck.T_REF + 2.5e-12) + 1.1e-9, delta=5e-12)

    def test_gap_before_step(self):
        # two cycles after the read (to 42.4 ns): edge 14 (44.91 ns) is the first late one
        found, rises = self.run_control(20e-9, (2.5e-12, 1, 2 * loopdeck.T_REF))
        self.assertEqual(found["step_edge"], 14)
        expect = [loopdeck.T_EDGE0 + j * loopdeck.T_REF + max(0, j - 13) * 2.5e-12 for j in range(len(rises))]
        np.testing.assert_allclose(rises, expect, atol=1e-15)

    def test_run_a_alone(self):
        # run A alone: the run ends at the read's end, the reference unstepped
        found, rises = self.run_control(20e-9, None)
        self.assertAlmostEqual(found["read_end"], 20e-9 + 5 * loopdeck.T_REF, delta=5e-12)
        self.assertAlmostEqual(found["tran_end"], found["read_end"], delta=5e-12)
        self.assertNotIn("step_edge", found)
        np.testing.assert_allclose(rises, [loopdeck.T_EDGE0 + j * loopdeck.T_REF for j in range(len(rises))],
                                   atol=1e-15)

    def test_no_flag_stops_at_cap(self):
        found, rises = self.run_control(80e-9)
        self.assertAlmostEqual(found["tran_end"], 40e-9, delta=5e-12)
        self.assertNotIn("read_end", found)
        self.assertNotIn("step_edge", found)
        self.assertIn("run_a_cpu_s", found)
        np.testing.assert_allclose(rises, [loopdeck.T_EDGE0 + j * loopdeck.T_REF for j in range(len(rises))],
                                   atol=1e-15)

    def test_printed_values(self):
        log = ("lock_stop = 7.6e-08\nNo. of Data Rows : 12\nread_end = 1.272e-07\nrun_a_end\n"
               "Total analysis time (seconds) = 812.5\nnote = text\n")
        self.assertEqual(loopdeck.printed_values(log),
                         {"lock_stop": 7.6e-08, "read_end": 1.272e-07, "run_a_cpu_s": 812.5})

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

    def flags(self, lock_fall=None, lol_rise=None):
        """rclk rising at (k + 1) T from 0.5 T (edge k), lock high until lock_fall, lol high from lol_rise (s)."""
        t = np.arange(0, 30 * loopdeck.T_REF, 10e-12)
        rclk = np.where((t % loopdeck.T_REF) < loopdeck.T_REF / 2, 0.7, 0.0)
        wave = {"time": t, "rclk": rclk, "x.lock": np.where(t < (lock_fall or 1.0), 0.7, 0.0),
                "x.lol": np.where(t >= (lol_rise or 1.0), 0.7, 0.0)}
        for i in range(18):
            wave[f"code{i}"] = np.zeros_like(t)
        return wave

    def test_lol_over_step(self):
        # step at edge 10 (11 T): lock falls at 12.5 T (edge 12 reads it, 2 from the step), lol rises at
        # 15.5 T (edge 15, 5 from the step)
        found = loop.lol_over_step(self.flags(12.5 * loopdeck.T_REF, 15.5 * loopdeck.T_REF), 0.7, 10)
        self.assertEqual(found, {"step_lol_before": 0, "step_lol_change_edge": 5, "step_lol_end": 1,
                                 "step_lock_before": 1, "step_lock_change_edge": 2, "step_lock_end": 0})

    def test_lol_over_step_quiet_and_short(self):
        found = loop.lol_over_step(self.flags(), 0.7, 10)
        self.assertEqual((found["step_lol_change_edge"], found["step_lock_change_edge"]), (-1, -1))
        self.assertEqual((found["step_lol_end"], found["step_lock_end"]), (0, 1))
        with self.assertRaises(loopdeck.Failed):
            loop.lol_over_step(self.flags(), 0.7, 40)

    def test_step_size(self):
        # the step against the sampler's range (+-T/2 of 200 ps), step_error's tenth over the code's wander
        # of 3 tracking steps (0.035 tap) at 13.3 ps a tap, and the read against the slew at one step a cycle
        change = loop.STEP_DT / 13.3e-12
        self.assertLess(loop.STEP_DT, 0.1 * 100e-12)
        self.assertGreater(0.1 * change, 3 * 48 / 4096)
        self.assertGreaterEqual(loop.STEP_CYCLES, change / (48 / 4096) + 16)


class WarmSearch(unittest.TestCase):
    """The warm estimate's steps (loop.search) on a ring whose 16th edge moves slope a tap, balanced at
    tap t0 in band 4 (readings rounded to 0.4 ps, the modulator's pattern), with a sampler balanced at
    tau = balance whose inner differential is 0.56 tanh((tau - balance) / 0.8 ps) V; each reading adds
    three edges about its own at +-0.3 ps."""

    SCALE = 0.56

    def ring(self, t0, slope=-17.5e-12, band=4, other=None, balance=-1.0e-12):
        def tau(b, t):
            if b != band and other is None:
                raise AssertionError(f"read in band {b}")
            centre = t0 if b == band else other
            value = balance + slope * (t - centre)
            self.found[(b, t)] = round(value / 0.4e-12) * 0.4e-12
            for x in (value - 0.3e-12, value, value + 0.3e-12):
                self.pairs.append((x, self.SCALE * math.tanh((x - balance) / 0.8e-12)))
            return self.found[(b, t)]
        self.found, self.pairs = {}, []
        return tau

    def search(self, tau, band, tap, **kw):
        return loop.search(tau, band, tap, self.found, self.pairs, self.SCALE, **kw)

    def test_balance_and_slope(self):
        band, tap = self.search(self.ring(30.53), 4, 30.0)
        self.assertEqual(band, 4)
        self.assertAlmostEqual(tap, 30.53, delta=0.03)
        self.assertLessEqual(len(self.found), 3)
        self.assertAlmostEqual(loop.tau_slope(self.found, 4, tap), -17.5e-12, delta=2e-12)

    def test_own_balance_of_the_deck(self):
        # the doubled wire's balances: -0.10 ps at tt, +0.9 ps at ss, which no constant aim would meet
        for balance in (-0.10e-12, 0.9e-12):
            band, tap = self.search(self.ring(30.53, balance=balance), 4, 29.0)
            self.assertAlmostEqual(tap, 30.53, delta=0.03)
            self.assertAlmostEqual(loop.own_balance(self.pairs, self.SCALE), balance, delta=0.05e-12)

    def test_start_at_balance_takes_a_second_reading(self):
        band, tap = self.search(self.ring(30.0), 4, 30.0)
        self.assertEqual(len(self.found), 2)
        self.assertGreaterEqual(abs(max(t for _, t in self.found) - min(t for _, t in self.found)), 0.149)
        self.assertAlmostEqual(tap, 30.0, delta=0.03)

    def test_late_side_and_far_start(self):
        band, tap = self.search(self.ring(27.8, slope=-15e-12), 4, 30.0)
        self.assertAlmostEqual(tap, 27.8, delta=0.04)

    def test_next_band(self):
        # beyond the band's lowest tap: the next band (slower line) holds it at tap 40
        band, tap = self.search(self.ring(-3.0, other=40.0), 4, 2.0)
        self.assertEqual(band, 5)
        self.assertAlmostEqual(tap, 40.0, delta=0.05)

    def test_runs_spent(self):
        band, tap = self.search(self.ring(20.0, slope=-4e-12), 4, 30.0, most_runs=3)
        self.assertIsNone(tap)
        self.assertEqual(len(self.found), 3)

    def test_balance_unknown_on_one_side(self):
        self.assertIsNone(loop.own_balance([(1e-12, 0.3), (2e-12, 0.5)], self.SCALE))
        self.assertIsNone(loop.own_balance([], self.SCALE))
        # unknown while the nearest early and late edges lie more than 3 ps apart
        far = [(-3e-12, -0.56), (-2e-12, -0.55), (2e-12, 0.55), (4e-12, 0.56)]
        self.assertIsNone(loop.own_balance(far, self.SCALE))
        self.assertEqual(loop.bracket(far), (-2e-12, 2e-12))
        # equal straightened values either side: midway; overlapping sides: midway too
        near = [(-0.3e-12, -0.3), (0.5e-12, 0.3), (3e-12, 0.5)]
        self.assertAlmostEqual(loop.own_balance(near, self.SCALE), 0.1e-12, delta=1e-18)
        self.assertAlmostEqual(loop.own_balance([(0.2e-12, -0.1), (-0.2e-12, 0.1)], self.SCALE), 0.0, delta=1e-18)

    def test_saturated_far_side_does_not_bias(self):
        # a slow corner's sampler saturates near 0.4 V, under 0.9 of the scale: only the bracket counts
        pairs = [(6.1e-12, 0.36), (8.1e-12, 0.39), (-3.27e-12, -0.233), (-1.10e-12, -0.032), (-0.34e-12, 0.045)]
        y_lo, y_hi = math.atanh(-0.032 / 0.532), math.atanh(0.045 / 0.532)
        want = -1.10e-12 + 0.76e-12 * (0 - y_lo) / (y_hi - y_lo)
        self.assertAlmostEqual(loop.own_balance(pairs, 0.532), want, delta=1e-18)


class TapCode(unittest.TestCase):
    def test_code_and_fraction(self):
        self.assertEqual(loop.tap_code(30.75), (29, 3072))
        self.assertEqual(loop.tap_code(1.0), (0, 0))
        # a fraction that rounds to a whole tap carries into the code
        self.assertEqual(loop.tap_code(30.99999), (30, 0))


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


class OutputDelays(unittest.TestCase):
    CSV = ("# generated for this test\nport,corner,min_ps,max_ps\nosc_en,slow,150.0,390.5\nint_sel[3],slow,120.0,300.0\n"
           "osc_en,fast,40.0,138.0\nint_sel[3],fast,30.0,95.0\n")

    def write(self, text):
        import tempfile
        folder = pathlib.Path(tempfile.mkdtemp())
        (folder / "d.csv").write_text(text)
        return folder / "d.csv"

    def test_corner_and_bits(self):
        got = loopdeck.output_delays("ss", self.write(self.CSV))
        self.assertEqual(set(got), {"osc_en", "int_sel3"})
        self.assertAlmostEqual(got["osc_en"], 390.5e-12)
        self.assertAlmostEqual(loopdeck.output_delays("ff", self.write(self.CSV))["int_sel3"], 95e-12)

    def test_missing_corner_fails(self):
        with self.assertRaises(ValueError):
            loopdeck.output_delays("tt", self.write(self.CSV))

    def test_unread_port_fails(self):
        with self.assertRaises(ValueError):
            loopdeck.output_delays("ss", self.write("port,corner,min_ps,max_ps\nOSC-EN,slow,1,2\n"))

    def test_buffers_in_deck(self):
        import cosim
        text = cosim.deck_lines("/tmp/nowhere", delays={"osc_en": 391e-12})
        self.assertIn(".model dly_osc_en d_buffer rise_delay=3.9e-10 fall_delay=3.9e-10", text)
        self.assertIn("adly_osc_en d_osc_en d_osc_en_dly dly_osc_en", text)
        bridge = [line for line in text.replace("\n+ ", " ").splitlines() if line.startswith("acosim_out")][0]
        self.assertIn(" d_osc_en_dly ", bridge)
        self.assertIn(" d_ld ", bridge)
        with self.assertRaises(KeyError):
            cosim.deck_lines("/tmp/nowhere", delays={"rdata0": 1e-10})

import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import edgemeas  # noqa: E402

PS = 1e-12


def square(t, rises, falls, low, high, ramp):
    """A trapezoid wave: low, rising to high centred on each time of rises, falling on each of falls."""
    v = np.full_like(t, low)
    events = sorted([(r, +1) for r in rises] + [(f, -1) for f in falls])
    level = 0
    for k, (at, sign) in enumerate(events):
        end = events[k + 1][0] if k + 1 < len(events) else t[-1] + 1
        start_lvl, level = level, level + sign
        frac = np.clip((t - (at - ramp / 2)) / ramp, 0, 1)
        part = (t >= at - ramp / 2) & (t < end - ramp / 2 if k + 1 < len(events) else t <= t[-1])
        shape = start_lvl + (level - start_lvl) * frac
        v[part] = low + (high - low) * shape[part]
    return v


class Crossings(unittest.TestCase):
    def test_sine_crossings(self):
        t = np.arange(0, 2e-9, 0.5 * PS)
        v = np.sin(2 * np.pi * 5e9 * t + 0.3)
        up = edgemeas.crossings(t, v)
        want = (np.arange(1, 11) - 0.3 / (2 * np.pi)) / 5e9
        want = want[want < t[-1]]
        np.testing.assert_allclose(up, want[: len(up)], atol=0.01 * PS)
        self.assertEqual(len(up), len(want))

    def test_hysteresis_ignores_wobble(self):
        t = np.arange(0, 100) * PS
        v = np.where(t < 50 * PS, -1.0, 1.0)
        v[52] = -0.01  # a wobble just below zero after the edge
        self.assertEqual(len(edgemeas.crossings(t, v, hysteresis=0.05)), 1)

    def test_free_period(self):
        t = np.arange(0, 3e-9, 1 * PS)
        rises = np.arange(0.1e-9, 3e-9, 201.3 * PS)
        v = square(t, rises, rises + 100 * PS, -0.5, 0.5, 10 * PS)
        self.assertAlmostEqual(edgemeas.free_period(t, v, 0.5e-9) / PS, 201.3, places=2)


class ReplacedEdge(unittest.TestCase):
    """Nine replaced cycles with the ring's own edge at tau = -4 .. +4 ps from rclk; the sampler turns
    late above 0.5 ps; the replaced output period is (1.0 - tau) ps long; sel opens 40 ps before the
    ring's edge and closes 30 ps before its next fall."""

    def setUp(self):
        period, t_ref = 200 * PS, 3.2e-9
        self.refs = [1e-9 + k * t_ref for k in range(1, 10)]
        self.taus = np.arange(-4, 5) * PS
        t = np.arange(0, self.refs[-1] + 1.5e-9, 1 * PS)
        own = [r + tau for r, tau in zip(self.refs, self.taus)]
        x = square(t, own, [o + 100 * PS for o in own], -0.5, 0.5, 10 * PS)
        rclk = square(t, self.refs, [r + 1.6e-9 for r in self.refs], 0, 0.7, 4 * PS)
        sel = square(t, [o - 40 * PS for o in own], [o + 70 * PS for o in own], 0, 0.7, 5 * PS)
        qs = [int(tau > 0.5 * PS) for tau in self.taus]
        bb_up = [r + 50 * PS for r, q, q0 in zip(self.refs, qs, [0] + qs) if q and not q0]
        bb_dn = [r + 50 * PS for r, q, q0 in zip(self.refs, qs, [0] + qs) if q0 and not q]
        bb = square(t, bb_up, bb_dn, 0, 0.7, 5 * PS)
        outs, edge, k = [], 0.19e-9, 0
        while edge < t[-1] - 0.3e-9:
            outs.append(edge)
            nxt = edge + period
            if k < len(self.refs) and nxt >= self.refs[k] + 20 * PS:
                nxt += 1.0 * PS - self.taus[k]
                k += 1
            edge = nxt
        out = square(t, outs, [o + 100 * PS for o in outs], -0.5, 0.5, 6 * PS)
        self.w = {"time": t, "ap": x / 2, "an": -x / 2, "rclk": rclk, "sel": sel, "bb": bb, "outp": out / 2,
                  "outn": -out / 2}

    def test_cycles(self):
        recs = edgemeas.cycles(self.w, self.refs, 0.7)
        self.assertEqual(len(recs), 9)
        for rec, tau in zip(recs, self.taus):
            self.assertAlmostEqual(rec["tau"] / PS, tau / PS, places=2)
            self.assertEqual(rec["q"], int(tau > 0.5 * PS))
            self.assertAlmostEqual(rec["rep_err"] / PS, 1.0 - tau / PS, places=2)
            self.assertAlmostEqual(rec["next_err"] / PS, 0.0, places=2)

    def test_balance(self):
        found = edgemeas.balance(edgemeas.cycles(self.w, self.refs, 0.7))
        self.assertAlmostEqual(found["balance_ps"], 0.5, places=2)
        self.assertAlmostEqual(found["edge_offset_ps"], 0.5, places=2)
        self.assertAlmostEqual(found["next_err_ps"], 0.0, places=2)
        self.assertAlmostEqual(found["edge_offset_abs_ps"], 0.5, places=2)
        self.assertAlmostEqual(found["slope"], -1.0, places=3)
        self.assertEqual(found["misordered_decisions"], 0)

    def test_clock_times(self):
        recs = edgemeas.cycles(self.w, self.refs, 0.7)
        for rec, ref in zip(recs, self.refs):
            self.assertAlmostEqual(rec["t_clk"] / PS, ref / PS, places=2)

    def test_balance_at_the_inner_zero(self):
        recs = edgemeas.cycles(self.w, self.refs, 0.7)
        for rec in recs:
            rec["d"] = 0.3 * np.tanh((rec["tau"] - 0.7 * PS) / (1.2 * PS))
        found = edgemeas.balance(recs, inner="d", scale=0.3)
        self.assertAlmostEqual(found["balance_ps"], 0.7, places=6)
        self.assertAlmostEqual(found["edge_offset_ps"], 0.3, places=6)
        self.assertAlmostEqual(found["balance_step_ps"], 1.0, places=3)
        self.assertEqual(found["misordered_decisions"], 0)

    def test_inner_zero_against_the_decisions(self):
        recs = edgemeas.cycles(self.w, self.refs, 0.7)
        for rec in recs:
            rec["d"] = rec["tau"] - 2.5 * PS  # two decisions late below it
        with self.assertRaises(edgemeas.Unreadable):
            edgemeas.balance(recs, inner="d", scale=1.0)

    def test_no_turn_is_unreadable(self):
        recs = [dict(tau=k * PS, q=1, rep_err=0.0, next_err=0.0) for k in range(5)]
        with self.assertRaises(edgemeas.Unreadable):
            edgemeas.balance(recs)


class SamplerZero(unittest.TestCase):
    TAUS = np.array([-3.1, -1.9, -1.3, -0.4, 0.2, 1.6]) * PS

    def test_tanh(self):
        ds = 0.55 * np.tanh((self.TAUS + 0.83 * PS) / (1.2 * PS))
        tau0, step = edgemeas.sampler_zero(self.TAUS, ds, 0.55)
        self.assertAlmostEqual(tau0 / PS, -0.83, places=6)
        self.assertAlmostEqual(step / PS, 0.9, places=9)
        # a scale a quarter too large still straightens most of the bend
        self.assertAlmostEqual(edgemeas.sampler_zero(self.TAUS, ds, 0.7)[0] / PS, -0.83, delta=0.03)

    def test_line_any_scale_and_order(self):
        for gain in (1.0, 2.0, 1e3):
            ds = gain * (self.TAUS - 0.37 * PS)
            tau0, _ = edgemeas.sampler_zero(self.TAUS[::-1], ds[::-1], 1e6 * gain)
            self.assertAlmostEqual(tau0 / PS, 0.37, places=6)

    def test_swapped_sign(self):
        with self.assertRaises(edgemeas.Unreadable):
            edgemeas.sampler_zero(self.TAUS, -(self.TAUS - 0.37 * PS), 1.0)

    def test_garbled(self):
        ds = self.TAUS - 0.37 * PS
        for taus, d in ((self.TAUS, ds[:-1]), (self.TAUS, np.where(ds > 0, np.nan, ds)), (self.TAUS, np.abs(ds)),
                        (self.TAUS[:1], ds[:1]), (np.r_[self.TAUS[:2], self.TAUS[1]], ds[:3]),
                        (self.TAUS, np.r_[ds[:3], -ds[3:]] * np.sign(np.arange(6) - 1.5))):
            with self.assertRaises(edgemeas.Unreadable):
                edgemeas.sampler_zero(taus, d, 1.0)
        with self.assertRaises(edgemeas.Unreadable):
            edgemeas.sampler_zero(self.TAUS, ds, 0.0)


def kept_cycles(m, d0, offsets_ps, tau0, t_ref=3.2e-9):
    """Records of replaced cycles whose ring keeps m of its own error: tau_(k+1) = m tau_k + d0 - P_k, with
    the reference periods P_k = t_ref + offsets."""
    recs, tau, clk = [], tau0, 1e-9
    for e in offsets_ps:
        recs.append(dict(tau=tau, t_clk=clk))
        period = t_ref + e * PS
        tau, clk = m * tau + d0 - period, clk + period
    recs.append(dict(tau=tau, t_clk=clk))
    return recs


class Memory(unittest.TestCase):
    PLAN = [0.0, 2.0, -2.0, -2.0, 2.0, 0.0]

    def test_known_memory(self):
        found = edgemeas.memory(kept_cycles(0.2, 3.2e-9 - 0.5 * PS, self.PLAN, -4 * PS))
        self.assertAlmostEqual(found["memory"], 0.2, places=6)
        self.assertAlmostEqual((found["run_s"] - 3.2e-9) / PS, -0.5, places=4)
        self.assertLess(found["resid_s"], 1e-3 * PS)
        self.assertEqual(found["pairs"], 6)

    def test_sign(self):
        found = edgemeas.memory(kept_cycles(-0.3, 3.2e-9, self.PLAN, 3 * PS))
        self.assertAlmostEqual(found["memory"], -0.3, places=6)

    def test_no_memory(self):
        found = edgemeas.memory(kept_cycles(0.0, 3.2e-9 + 1 * PS, self.PLAN, -4 * PS))
        self.assertAlmostEqual(found["memory"], 0.0, places=6)
        self.assertAlmostEqual((found["run_s"] - 3.2e-9) / PS, 1.0, places=4)

    def test_unreadable(self):
        good = kept_cycles(0.2, 3.2e-9, self.PLAN, -4 * PS)
        with self.assertRaises(edgemeas.Unreadable):
            edgemeas.memory(good[:3])  # too few
        with self.assertRaises(edgemeas.Unreadable):
            edgemeas.memory(kept_cycles(0.2, 3.2e-9, [0.0] * 6, 0.0))  # the edge never moves
        with self.assertRaises(edgemeas.Unreadable):
            edgemeas.memory(good[::-1])  # out of order
        bad = [dict(r) for r in good]
        bad[2]["tau"] = float("nan")
        with self.assertRaises(edgemeas.Unreadable):
            edgemeas.memory(bad)
        with self.assertRaises(KeyError):
            edgemeas.memory([{"tau": r["tau"]} for r in good])


class ReplacedGain(unittest.TestCase):
    def test_known_gain(self):
        d0 = 3.2e-9
        found = edgemeas.replaced_gain(d0 + 4 * PS, d0 - 4 * PS, 0.5, 0.2, 16)
        self.assertAlmostEqual(found["run_slope_s_per_tap"] / PS, -16.0, places=6)
        self.assertAlmostEqual(found["tau_slope_s_per_tap"] / PS, -20.0, places=6)
        self.assertAlmostEqual(found["mhz_per_tap"], 16 / d0 ** 2 * 16 * PS / 1e6, places=6)
        self.assertAlmostEqual(found["mhz_per_tap"], 25.0, delta=0.1)
        self.assertAlmostEqual(found["mhz_per_tap_settled"], 25.0 / 0.8, delta=0.1)

    def test_swapped_taps_flip_the_sign(self):
        found = edgemeas.replaced_gain(3.2e-9 - 4 * PS, 3.2e-9 + 4 * PS, 0.5, 0.2, 16)
        self.assertLess(found["mhz_per_tap"], 0)

    def test_garbled(self):
        for args in ((3.2e-9, 3.19e-9, 0.0, 0.2, 16), (float("nan"), 3.19e-9, 0.5, 0.2, 16),
                     (3.2e-9, 3.19e-9, 0.5, 1.0, 16), (0.0, 3.19e-9, 0.5, 0.2, 16)):
            with self.assertRaises(edgemeas.Unreadable):
                edgemeas.replaced_gain(*args)


class OffsetSpread(unittest.TestCase):
    def test_known_spread(self):
        offsets = np.array([-1.0, 1.0, -1.0, 1.0]) * PS + 0.2 * PS
        found = edgemeas.offset_spread(offsets, -0.5 * PS)
        self.assertAlmostEqual(found["mean_s"] / PS, 0.2, places=9)
        self.assertAlmostEqual(found["sigma_s"] / PS, np.sqrt(4 / 3), places=9)
        self.assertAlmostEqual(found["spur_dbc"], 20 * np.log10(5e9 * (0.5 + 3 * np.sqrt(4 / 3)) * PS), places=9)

    def test_budget_figures(self):
        # 3.5 ps is -35 dBc at 5 GHz, 1.5 ps -42.5 dBc
        self.assertAlmostEqual(edgemeas.offset_spread([0.0, 0.0], 3.5 * PS)["spur_dbc"], -35.1, delta=0.05)
        self.assertAlmostEqual(edgemeas.offset_spread([0.5 * PS, -0.5 * PS], 0.0)["spur_dbc"],
                               20 * np.log10(5e9 * 3 * np.sqrt(0.5) * PS), places=9)

    def test_garbled(self):
        for offsets, nominal in (([1 * PS], 0.0), ([1 * PS, float("nan")], 0.0), ([1 * PS, 2 * PS], float("nan")),
                                 ([0.0, 0.0], 0.0)):
            with self.assertRaises(edgemeas.Unreadable):
                edgemeas.offset_spread(offsets, nominal)


if __name__ == "__main__":
    unittest.main()

"""The edge bench's measures (benches/edgemeas.py) on synthetic waveforms whose answers are known."""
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
            self.assertAlmostEqual(rec["rise_m"] / PS, 40, places=1)
            self.assertAlmostEqual(rec["fall_m"] / PS, 30, places=1)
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

    def test_no_turn_is_unreadable(self):
        recs = [dict(tau=k * PS, q=1, rep_err=0.0, next_err=0.0) for k in range(5)]
        with self.assertRaises(edgemeas.Unreadable):
            edgemeas.balance(recs)


if __name__ == "__main__":
    unittest.main()

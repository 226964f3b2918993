import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import windowmeas  # noqa: E402

PS = 1e-12
VDD = 0.7
PERIOD = 200 * PS


def wave(t, rises, falls, start_high=False, ramp=10 * PS):
    """0 to VDD, rising through VDD / 2 at each time of rises and falling at each of falls"""
    events = sorted([(r, 1.0) for r in rises] + [(f, 0.0) for f in falls])
    v = np.full_like(t, VDD if start_high else 0.0)
    for at, level in events:
        before = v[np.searchsorted(t, at - ramp / 2) - 1] if at - ramp / 2 > t[0] else v[0]
        frac = np.clip((t - (at - ramp / 2)) / ramp, 0, 1)
        after = t >= at - ramp / 2
        v[after] = before + (level * VDD - before) * frac[after]
    return v


class Window(unittest.TestCase):
    """Two replaced edges 3 ns apart. At each, rp rises at edge + 1 ps, the ring's own edge (ap - an) at
    edge, its fall at edge + 100 ps; seln falls 40 ps before the edge and rises 70 ps after it; xb falls
    with the reference and rises 75 ps after the edge; wb falls with sel's rise and rises with the
    reference; sel rises 45 ps before and falls 60 ps after the edge."""

    edges = [1.0e-9, 4.0e-9]

    def signals(self, xb_up=75 * PS, wb_up=1 * PS, seln_up=70 * PS):
        t = np.arange(0, 5.0e-9, 0.5 * PS)
        ring_up = np.arange(0.2e-9, 5.0e-9, PERIOD)
        ring_up = ring_up[np.abs(ring_up[:, None] - np.array(self.edges)).min(axis=1) > 1 * PS]
        ring_up = np.sort(np.concatenate([ring_up, self.edges]))
        ap = wave(t, ring_up, ring_up + 100 * PS)
        e = np.array(self.edges)
        return {"time": t, "ap": ap, "an": VDD - ap,
                "rp": wave(t, e + 1 * PS, e + 1.6e-9),
                "sel": wave(t, e - 45 * PS, e + 60 * PS),
                "seln": wave(t, e + seln_up, e - 40 * PS, start_high=True),
                "xb": wave(t, e + xb_up, e + 3 * PS, start_high=True),
                "wb": wave(t, e + wb_up, e - 44 * PS, start_high=True)}

    def test_margins(self):
        recs = windowmeas.windows(self.signals(), self.edges, VDD, PERIOD)
        self.assertEqual(len(recs), 2)
        for r, e in zip(recs, self.edges):
            self.assertAlmostEqual(r["t_own"] / PS, e / PS, places=2)
            self.assertAlmostEqual(r["tau"] / PS, -1.0, places=2)
            self.assertAlmostEqual(r["rise_m"] / PS, 40.0, places=2)
            self.assertAlmostEqual(r["fall_m"] / PS, 25.0, places=2)  # xb, the latest, at +75 ps
            self.assertEqual(r["latest"], "xb")
            self.assertAlmostEqual(r["sel_rise_m"] / PS, 45.0, places=2)
            self.assertAlmostEqual(r["sel_fall_m"] / PS, 40.0, places=2)
            self.assertAlmostEqual(r["seln_delay"] / PS, 10.0, places=2)
            self.assertAlmostEqual(r["xb_delay"] / PS, 15.0, places=2)

    def test_seln_latest(self):
        recs = windowmeas.windows(self.signals(xb_up=65 * PS, seln_up=80 * PS), self.edges, VDD, PERIOD)
        self.assertEqual(recs[0]["latest"], "seln")
        self.assertAlmostEqual(recs[0]["fall_m"] / PS, 20.0, places=2)

    def test_late_release_reads_negative(self):
        # xb let go 10 ps after the ring's fall: the b side held the line, the margin is -10 ps
        recs = windowmeas.windows(self.signals(xb_up=110 * PS), self.edges, VDD, PERIOD)
        self.assertAlmostEqual(recs[0]["fall_m"] / PS, -10.0, places=2)

    def test_wb_held_from_the_reference(self):
        # wb rose at the reference's edge and held: it does not close the window
        recs = windowmeas.windows(self.signals(), self.edges, VDD, PERIOD)
        self.assertAlmostEqual(recs[0]["t_wb"] / PS, (self.edges[0] + 1 * PS) / PS, places=2)

    def test_b_side_never_released_fails(self):
        w = self.signals()
        w["xb"] = wave(w["time"], [], np.array(self.edges) + 3 * PS, start_high=True)
        with self.assertRaises(windowmeas.Unreadable):
            windowmeas.windows(w, self.edges, VDD, PERIOD)

    def test_missing_reference_fails(self):
        w = self.signals()
        w["rp"] = np.zeros_like(w["time"])
        with self.assertRaises(windowmeas.Unreadable):
            windowmeas.windows(w, self.edges, VDD, PERIOD)

    def test_run_too_short_fails(self):
        w = {k: v[: int(len(v) * 0.82)] for k, v in self.signals().items()}  # ends at 4.1 ns
        with self.assertRaises(windowmeas.Unreadable):
            windowmeas.windows(w, self.edges, VDD, PERIOD)

    def test_no_window_fails(self):
        w = self.signals()
        w["seln"] = np.full_like(w["time"], VDD)
        w["sel"] = np.zeros_like(w["time"])
        with self.assertRaises(windowmeas.Unreadable):
            windowmeas.windows(w, self.edges, VDD, PERIOD)


if __name__ == "__main__":
    unittest.main()

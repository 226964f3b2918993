import math
import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import modelmeas as mm  # noqa: E402

VDD = 0.7


class Surface(unittest.TestCase):
    def test_fit_of_a_known_cubic_surface(self):
        # band b: f = 5e9 (1 - 0.05 b) + 2.2e9 x - 1e9 x^2 + 3e9 x^3, x = vti - vdd/2
        true = [[5e9 * (1 - 0.05 * b), 2.2e9, -1e9 + 1e7 * b, 3e9] for b in range(16)]
        pts = []
        for b in range(16):
            for tap in (0, 16, 33, 50, 66):
                v = (tap + 1) / 68 * VDD
                x = v - VDD / 2
                pts.append((b, v, true[b][0] + true[b][1] * x + true[b][2] * x * x + true[b][3] * x ** 3))
        coef, rms = mm.fit_surface(pts, VDD)
        np.testing.assert_allclose(np.array(coef)[:, :4], true, rtol=1e-6, atol=1e-3)
        np.testing.assert_allclose(np.array(coef)[:, 4:], 0.0, atol=1e2)
        self.assertLess(max(rms), 1e-3)
        self.assertAlmostEqual(mm.surface(coef, 3, 0.4, VDD), true[3][0] + 2.2e9 * 0.05 - (1e9 - 3e7) * 0.0025
                               + 3e9 * 0.05 ** 3, delta=1)
        self.assertAlmostEqual(mm.slope(coef, 0, VDD / 2, VDD), 2.2e9, delta=1)
        v = mm.vti_for(coef, 0, 5.05e9, VDD)
        self.assertAlmostEqual(mm.surface(coef, 0, v, VDD), 5.05e9, delta=1e3)
        # beyond the string's taps: no vti
        self.assertIsNone(mm.vti_for(coef, 0, 2 * mm.surface(coef, 0, 67 / 68 * VDD, VDD), VDD))
        self.assertIsNone(mm.vti_for(coef, 0, 0.5 * mm.surface(coef, 0, VDD / 68, VDD), VDD))

    def test_three_points_give_a_quadratic(self):
        pts = [(b, v, 4e9 + 1e9 * (v - 0.35) + 5e8 * (v - 0.35) ** 2) for b in range(16) for v in (0.1, 0.35, 0.6)]
        coef, rms = mm.fit_surface(pts, VDD)
        np.testing.assert_allclose(coef[5], [4e9, 1e9, 5e8, 0.0, 0.0, 0.0], rtol=1e-9, atol=1e-3)

    def test_quintic_from_seven_points(self):
        # f = 5e9 + 2e9 x + 1e9 x^3 - 4e9 x^5 rises over the taps; seven points give it back
        true = [5e9, 2e9, 0.0, 1e9, 0.0, -4e9]
        pts = [(0, (t + 1) / 68 * VDD, np.polyval(true[::-1], (t + 1) / 68 * VDD - VDD / 2))
               for t in (0, 16, 26, 33, 34, 50, 66)]
        coef, _ = mm.fit_surface(pts, VDD, bands=1)
        np.testing.assert_allclose(coef[0], true, atol=1e-2 * 1e9)
        x = 30.5 / 68 * VDD
        self.assertAlmostEqual(mm.slope(coef, 0, x, VDD) / (2e9 + 3e9 * (x - VDD / 2) ** 2
                                                             - 20e9 * (x - VDD / 2) ** 4), 1, places=6)

    def test_a_curve_that_turns_back_is_refitted_lower(self):
        # a step-like band: a quartic through its five points overshoots and turns back; the fit must rise
        taps = (0, 16, 33, 50, 66)
        f = (4.0e9, 4.1e9, 5.0e9, 5.05e9, 5.06e9)
        pts = [(0, (t + 1) / 68 * VDD, fr) for t, fr in zip(taps, f)]
        four = np.polyfit([(t + 1) / 68 * VDD - VDD / 2 for t in taps], f, 4)
        grid = (np.arange(67) + 1) / 68 * VDD - VDD / 2
        self.assertFalse(np.all(np.diff(np.polyval(four, grid)) > 0))   # the case is the one meant
        coef, _ = mm.fit_surface(pts, VDD, bands=1)
        self.assertTrue(np.all(np.diff([mm.surface(coef, 0, g + VDD / 2, VDD) for g in grid]) > 0))
        self.assertEqual(coef[0][4], 0.0)

    def test_missing_band_fails(self):
        with self.assertRaises(ValueError):
            mm.fit_surface([(0, 0.3, 5e9), (0, 0.4, 5.1e9)], VDD)


class Values(unittest.TestCase):
    def test_lpf_values_from_cells(self):
        text = """* a filter
.subckt lpf_int in out vss
R1 in mid {19.1k*rscale} $ comment
C1 mid vss {0.5p*cscale}
R2 mid out 137k
C2 out vss {0.1p*cscale}
Cw_mid mid vss {cwire}
.ends lpf_int
"""
        got = mm.lpf_values(text, "lpf_int", {"rscale": 1.15, "cscale": 0.9})
        self.assertAlmostEqual(got["r1"], 19.1e3 * 1.15, places=6)
        self.assertAlmostEqual(got["c1"], 0.5e-12 * 0.9, places=20)
        self.assertAlmostEqual(got["r2"], 137e3, places=6)
        self.assertEqual(set(got), {"r1", "c1", "r2", "c2"})

    def test_header_params(self):
        got = mm.header_params(".param vdd=0.665\n.param rscale=1.15\n.param cwire=0.15f\n")
        self.assertAlmostEqual(got["vdd"], 0.665)
        self.assertAlmostEqual(got["cwire"], 0.15e-15)


class Filter(unittest.TestCase):
    def test_single_pole_cycle_mean(self):
        # R2 C2 tiny: one pole tau = R1 C1. A unit step held from cycle 0: the output's mean over cycle j is
        # 1 - tau/T e^{-jT/tau} (1 - e^{-T/tau}), exact
        # (R2 C2 = 1e-18 s; C2 hangs on C1, so the one pole is R1 (C1 + C2))
        f = mm.filter_response(10e-9 / 1e-12, 1e-12, 1e-3, 1e-15)
        tau = 10e3 * (1e-12 + 1e-15)
        t = mm.T_REF
        x, means = np.zeros(2), []
        for j in range(6):
            means.append(f.cb @ x + f.db)
            x = f.ad @ x + f.bd
        want = [1 - tau / t * math.exp(-j * t / tau) * (1 - math.exp(-t / tau)) for j in range(6)]
        np.testing.assert_allclose(means, want, atol=2e-6)
        self.assertAlmostEqual(abs(f(np.array([1.0 + 0j]))[0]), 1.0, places=5)  # a stiff 1e9 pole ratio

    def test_two_pole_dc_gain_and_poles(self):
        # the cells' lpf_int at tt (R1 with the RDAC's 8.3 kohm): unit gain at DC; the discrete poles are
        # e^{-T/tau} of the RC ladder's two poles, the roots of s^2 R1C1R2C2 + s (R1C1 + R2C2 + R1C2) + 1
        r1, c1, r2, c2 = 27.4e3, 0.5e-12, 137e3, 0.1e-12
        f = mm.filter_response(r1, c1, r2, c2)
        self.assertAlmostEqual(abs(f(np.array([1.0 + 0j]))[0]), 1.0, places=9)
        poles = sorted(-np.log(np.linalg.eigvals(f.ad)) / mm.T_REF / (2 * math.pi))
        want = sorted(-np.roots([r1 * c1 * r2 * c2, r1 * c1 + r2 * c2 + r1 * c2, 1]).real / (2 * math.pi))
        np.testing.assert_allclose(poles, want, rtol=1e-9)


class Bandwidth(unittest.TestCase):
    def test_first_order_continuous(self):
        f0 = 5e6
        bw, pk = mm.bandwidth(lambda f: 1 / (1 + 1j * f / f0), 150e6)
        self.assertAlmostEqual(bw / f0, 1.0, places=4)
        self.assertEqual(pk, 0.0)

    def test_second_order_peaking(self):
        # H = wn^2 / (s^2 + 2 zeta wn s + wn^2): peak 1/(2 zeta sqrt(1 - zeta^2)) at wn sqrt(1 - 2 zeta^2);
        # -3 dB at wn sqrt(1 - 2 zeta^2 + sqrt(4 zeta^4 - 4 zeta^2 + 2))
        wn, zeta = 2 * math.pi * 4e6, 0.3
        h = lambda f: wn ** 2 / ((2j * math.pi * f) ** 2 + 2 * zeta * wn * 2j * math.pi * f + wn ** 2)  # noqa: E731
        bw, pk = mm.bandwidth(h, 150e6, points=20000)
        self.assertAlmostEqual(pk, 20 * math.log10(1 / (2 * zeta * math.sqrt(1 - zeta ** 2))), places=3)
        want = wn / (2 * math.pi) * math.sqrt(1 - 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 - 4 * zeta ** 2 + 2))
        self.assertAlmostEqual(bw / want, 1.0, places=4)

    def test_discrete_first_order_loop(self):
        # L(z) = a z^-1 / (1 - z^-1): H = a / (z - 1 + a); |H|^2 = 1/2 where cos w = (1 + p^2 - 2 a^2)/(2 p), p = 1 - a
        a = 0.08
        l = lambda z: a / z / (1 - 1 / z)  # noqa: E731
        bw, pk = mm.bandwidth(lambda f: mm.closed(l)(mm.z_of(f)), mm.F_REF / 2, points=20000)
        p = 1 - a
        want = math.acos((1 + p * p - 2 * a * a) / (2 * p)) / (2 * math.pi) * mm.F_REF
        self.assertAlmostEqual(bw / want, 1.0, places=4)
        self.assertLess(pk, 1e-9)

    def test_loop_gain_terms(self):
        # integral path only, no filter (F = 1), no delay beyond one cycle: the first-order loop above
        one = lambda z: np.ones_like(np.asarray(z, dtype=complex))  # noqa: E731
        l = mm.loop_gain(kbb=2.0, p_prop=0.0, p_int=0.04, ki=1.0, filt=one, d_int=1)
        z = mm.z_of(np.array([1e6, 2e7]))
        np.testing.assert_allclose(l(z), 0.08 / z / (1 - 1 / z))
        self.assertAlmostEqual(mm.kbb(1.0), math.sqrt(2 / math.pi))

    def test_memory_pole(self):
        # the replacement's memory m: L = a z^-1 / ((1 - z^-1)(1 - m z^-1)) with F = 1 and d = 1
        one = lambda z: np.ones_like(np.asarray(z, dtype=complex))  # noqa: E731
        l = mm.loop_gain(kbb=2.0, p_prop=0.0, p_int=0.04, ki=1.0, filt=one, d_int=1, memory=0.2)
        z = mm.z_of(np.array([1e6, 3e7, 1.5e8]))
        np.testing.assert_allclose(l(z), 0.08 / z / (1 - 1 / z) / (1 - 0.2 / z))
        # its step response from the difference equation y[n] = (1 + m - a) y[n-1] - m y[n-2] + a u[n-1]
        a, m = 0.08, 0.2
        got = mm.step_response(l, 40)
        y = [0.0, a]
        for n in range(2, 40):
            y.append((1 + m - a) * y[-1] - m * y[-2] + a)
        np.testing.assert_allclose(got, y, atol=1e-9)

    def test_latency_three(self):
        # the integral path's three cycles: L(z) z^3 (1 - z^-1) / F(z) is flat
        f = mm.filter_response(27.4e3, 0.25e-12, 137e3, 0.05e-12)
        l = mm.loop_gain(kbb=0.5e12, p_prop=0.0, p_int=17e-12, ki=40 / 4096, filt=f)
        z = mm.z_of(np.array([1e5, 5e6, 4e7]))
        np.testing.assert_allclose(l(z) * z ** 3 * (1 - 1 / z) / f(z), 0.5e12 * 17e-12 * 40 / 4096, rtol=1e-12)

    def test_ki_taps(self):
        self.assertAlmostEqual(mm.ki_taps(5, 3), 40 / 4096)
        self.assertAlmostEqual(mm.ki_taps(7, 7), 896 / 4096)
        self.assertEqual(mm.ki_taps(0, 4), 0.0)
        for man, exp in ((8, 3), (-1, 3), (5, -1)):
            with self.assertRaises(ValueError):
                mm.ki_taps(man, exp)

    def test_cal_mantissa(self):
        self.assertEqual(mm.cal_mantissa(7, 37), 5)     # 35 against 42
        self.assertEqual(mm.cal_mantissa(6, 37), 6)     # 36 against 30
        self.assertEqual(mm.cal_mantissa(8, 37), 5)     # 40 against 32
        self.assertEqual(mm.cal_mantissa(2, 5), 2)      # a tie, 4 and 6: the smaller
        self.assertEqual(mm.cal_mantissa(3, 100), 7)    # at the top
        self.assertEqual(mm.cal_mantissa(40, 37), 1)    # at the bottom
        with self.assertRaises(ValueError):
            mm.cal_mantissa(-1, 37)

    def test_step_response_of_first_order(self):
        a = 0.2
        l = lambda z: a / z / (1 - 1 / z)  # noqa: E731
        got = mm.step_response(l, 20)
        # H = a z^-1 / (1 - (1 - a) z^-1): step response 1 - (1 - a)^k from k = 1
        want = [0.0] + [1 - (1 - a) ** k for k in range(1, 20)]
        np.testing.assert_allclose(got, want, atol=1e-9)


class Runs(unittest.TestCase):
    def test_events(self):
        log = "noise\nMODEL lock_rise cycle=1400 t=4480000 band=9 code=31\nMODEL mon cycle=2500 t=1 count=1034 err=1 dead=0 valid=1 lock=1\n"
        evs = mm.events(log)
        self.assertEqual(evs[0], ("lock_rise", {"cycle": 1400, "t": 4480000, "band": 9, "code": 31}))
        self.assertEqual(mm.first(evs, "mon")["count"], 1034)
        self.assertIsNone(mm.first(evs, "imb_fall"))
        # ngspice's progress text may share the line
        evs = mm.events(" Reference value :  4.57834e-06MODEL hold_end cycle=1559 t=4991001 lock=1 lol=0\n")
        self.assertEqual(evs, [("hold_end", {"cycle": 1559, "t": 4991001, "lock": 1, "lol": 0})])

    def test_margin_and_give_up_events(self):
        log = ("MODEL mon_margin cycle=2611 t=8357401 count=1030 centre=1023 tol=6 dev=7 err=1 margin=1\n"
               "MODEL mon_margin cycle=2611 t=8357401 count=1028 centre=1023 tol=6 dev=5 err=0 margin=-2\n")
        self.assertEqual([f["margin"] for _, f in mm.events(log)], [1, -2])
        fail = "MODEL cal_fail cycle=3680 t=6264355 tries=3 band=0 code=62 lock=0 lol=1\n"
        ev, misses = mm.give_up(mm.events(fail))
        self.assertEqual((ev["cycle"], ev["tries"], misses), (3680, 3, 0))
        self.assertEqual(mm.give_up(mm.events(fail.replace("lol=1", "lol=0")))[1], 1)
        self.assertEqual(mm.give_up(mm.events(fail.replace("lock=0", "lock=1")))[1], 1)
        self.assertEqual(mm.give_up(mm.events("MODEL lock_rise cycle=9 t=1 band=0 code=3\n" + fail))[1], 1)
        with self.assertRaises(ValueError):
            mm.give_up(mm.events("MODEL lock_none cycle=6000 t=1\n"))
        with self.assertRaises(ValueError):
            mm.give_up(mm.events("MODEL cal_fial cycle=3680 t=6264355 tries=3\n"))

    def test_detector_sigma(self):
        rng = np.random.default_rng(3)
        e = np.concatenate([np.zeros(100), 0.5 + rng.normal(0, 0.8, 20000)])
        self.assertAlmostEqual(mm.detector_sigma(e, 100, 20000), 0.8, delta=0.01)
        with self.assertRaises(ValueError):
            mm.detector_sigma(e, 20050, 100)

    def test_monitor_cases(self):
        worst, misses = mm.monitor_cases([(0, 1023, 0), (0.01, 1034, 1), (-0.01, 1014, 1), (0, 1025, 0)])
        self.assertEqual((worst, misses), (1, 0))
        worst, misses = mm.monitor_cases([(0, 1030, 1), (0.01, 1030, 0)])
        self.assertEqual((worst, misses), (6, 2))


if __name__ == "__main__":
    unittest.main()


class StepAgreement(unittest.TestCase):
    """Run B's figure on codes of a known shape: a first-order response of the transistors' code, the
    model's the same with a known gain or lag, both on a dither of known rms."""

    @staticmethod
    def response(n, k_step, change, tau, base, dither=0.0):
        k = np.arange(n)
        rise = np.where(k >= k_step, change * (1 - np.exp(-(k - k_step + 1) / tau)), 0.0)
        return base + rise + dither * np.where(k % 2, 1.0, -1.0)

    def test_equal_responses_agree(self):
        t = self.response(100, 50, 0.1, 5.0, 30.0)
        m = self.response(100, 50, 0.1, 5.0, 29.6)  # the model settles on its own code
        found = mm.step_error(m, t, 50)
        self.assertAlmostEqual(found["err_pct"], 0.0, places=9)
        self.assertAlmostEqual(found["change_taps"], 0.1 * (1 - math.exp(-40 / 5.0)), places=4)

    def test_gain_error(self):
        t = self.response(100, 50, 0.1, 3.0, 30.0)
        m = self.response(100, 50, 0.11, 3.0, 30.0)
        # the largest difference is at the end: 0.01 (1 - e^-40/3) over a change of about 0.1
        self.assertAlmostEqual(mm.step_error(m, t, 50)["err_pct"], 10.0, places=3)

    def test_lag_of_one_edge(self):
        t = self.response(100, 50, 0.1, 4.0, 30.0)
        m = self.response(100, 51, 0.1, 4.0, 30.0)
        # at the step's first edge the transistors have moved 0.1 (1 - e^-1/4) and the model nothing; the
        # change is the mean of the last 8 of the 40 read edges (n = 33 .. 40 edges into the step)
        change = np.mean([1 - math.exp(-n / 4) for n in range(33, 41)])
        expect = 100 * (1 - math.exp(-1 / 4)) / change
        self.assertAlmostEqual(mm.step_error(m, t, 50)["err_pct"], expect, places=6)

    def test_dither_ratio(self):
        t = self.response(100, 50, 0.1, 4.0, 30.0, dither=0.004)
        found = mm.step_error(t, t, 50)
        self.assertAlmostEqual(found["dither_taps"], 0.004, places=9)
        self.assertAlmostEqual(found["change_dither"], abs(found["change_taps"]) / 0.004, places=9)

    def test_settled_and_slewing(self):
        # settled: a first-order response of 4 edges; slewing: the code still ramps 16/4096 tap an edge
        # at the 40th edge after the step (both loops' RTL slew alike, which is no agreement)
        t = self.response(100, 50, 0.1, 4.0, 30.0)
        self.assertTrue(mm.step_error(t, t, 50)["settled"])
        k = np.arange(100)
        ramp = 30.0 - np.where(k >= 50, (k - 49) * 16 / 4096, 0.0)
        self.assertFalse(mm.step_error(ramp, ramp, 50)["settled"])

    def test_too_few_codes_fail(self):
        t = self.response(80, 50, 0.1, 4.0, 30.0)
        with self.assertRaises(ValueError):
            mm.step_error(t, t, 50)


class SettleAgreement(unittest.TestCase):
    """Run A's figure on codes of a known shape: each loop settles from a preset 0.3 tap above its own
    balance (the two balances differ) as a first-order response, on a dither of known rms."""

    @staticmethod
    def settle(n, k0, preset, tau, balance, dither=0.0):
        k = np.arange(n)
        left = np.where(k >= k0, preset * np.exp(-(k - k0 + 1) / tau), preset)
        return balance + left + dither * np.where(k % 2, 1.0, -1.0)

    def test_same_path_from_other_balances(self):
        t = self.settle(80, 10, 0.3, 4.0, 30.0)
        m = self.settle(80, 10, 0.3, 4.0, 27.5)
        found = mm.settle_error(m, t, 5, 80)
        self.assertAlmostEqual(found["err_pct"], 0.0, places=6)
        self.assertAlmostEqual(found["change_taps"], 0.3, places=6)

    def test_slower_model(self):
        # long enough that both have settled to 1e-12 of the preset by the read
        t = self.settle(200, 10, 0.3, 4.0, 30.0)
        m = self.settle(200, 10, 0.3, 6.0, 30.0)
        k = np.arange(10, 184)
        expect = 100 * np.max(np.abs(np.exp(-(k - 9) / 6.0) - np.exp(-(k - 9) / 4.0)))
        self.assertAlmostEqual(mm.settle_error(m, t, 5, 200)["err_pct"], expect, places=6)

    def test_dither_and_ratio(self):
        t = self.settle(200, 10, 0.3, 4.0, 30.0, dither=0.02)
        found = mm.settle_error(t, t, 6, 200)
        self.assertAlmostEqual(found["dither_taps"], 0.02, places=9)
        self.assertAlmostEqual(found["change_taps"], 0.28, places=9)  # the preset and edge 6's dither, -0.02
        self.assertAlmostEqual(found["change_dither"], 14.0, places=6)

    def test_short_or_still_codes_fail(self):
        t = self.settle(40, 10, 0.3, 4.0, 30.0)
        with self.assertRaises(ValueError):
            mm.settle_error(t, t, 5, 60)
        flat = np.full(80, 30.0)
        with self.assertRaises(ValueError):
            mm.settle_error(flat, flat, 5, 80)

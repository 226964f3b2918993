import math
import pathlib
import struct
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import noise  # noqa: E402

PS = 1e-12
FF = 1e-15


class Netlist(unittest.TestCase):
    TEXT = """* two levels
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nn y a vss vss nmos_lvt nfin=2
+ l=20n
Cw y vss {cwire} $ wire
.ends inv
.subckt buf2 a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
Rl m vss {1k*rscale}
.ends
"""

    def test_flatten(self):
        subs = noise.read_subckts(self.TEXT)
        els = noise.flatten(subs, "buf2", ["in", "out", "vdd", "0"], "b_")
        names = [e.name for e in els]
        self.assertEqual(names, ["Nb_1_p", "Nb_1_n", "Cb_1_w", "Nb_2_p", "Nb_2_n", "Cb_2_w", "Rb_l"])
        self.assertEqual(els[0].nodes, ("b_m", "in", "vdd", "vdd"))
        self.assertEqual(els[1].nodes, ("b_m", "in", "0", "0"))
        self.assertEqual(els[1].params, ("nfin=2", "l=20n"))
        self.assertEqual(els[4].nodes, ("out", "b_m", "0", "0"))
        self.assertEqual(els[6].nodes, ("b_m", "0"))
        self.assertEqual(noise.nets_of(els), ["b_m", "in", "out", "vdd"])

    def test_line_deck_drives_the_real_cells(self):
        """The free line's sources: the line bench's loads (the cells it drives), no capacitor estimates and
        no ideal source on a net those cells drive."""
        text = "\n".join(noise.line_sources(0.7, 5, 0.31, 0.35))
        for cell in ("ref_rx", "tspc_div", "bbpd", "outbuf"):
            self.assertIn(f" {cell}", text)
        self.assertNotIn("Cl_", text)
        for net in ("rp", "rn", "sel", "dv", "rclk"):
            self.assertNotRegex(text, rf"(?m)^V\w+ {net} 0")
        self.assertRegex(text, r"(?m)^Vb0 b0 0 0\.7$")
        self.assertRegex(text, r"(?m)^Vb1 b1 0 0\.0$")

    def test_cell_value(self):
        subs = noise.read_subckts(self.TEXT)
        with tempfile.TemporaryDirectory() as d:
            h = pathlib.Path(d) / "h.spice"
            h.write_text(".temp 25\n.param rscale=0.85\n")
            self.assertAlmostEqual(noise.cell_value(subs, "buf2", "rl", h), 850.0)
            self.assertAlmostEqual(noise.header_temp(h), 298.15)


class Raw(unittest.TestCase):
    def write(self, path, names, rows, complex_=False):
        head = ["Title: t", "Date: d", "Plotname: p", "Flags: " + ("complex" if complex_ else "real"),
                f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
        head += [f"\t{k}\t{n}\tvoltage" for k, n in enumerate(names)]
        data = b"".join(struct.pack("<" + "d" * len(r), *r) for r in rows)
        pathlib.Path(path).write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data)

    def test_real_and_complex(self):
        with tempfile.TemporaryDirectory() as d:
            p = pathlib.Path(d) / "a.raw"
            self.write(p, ["time", "v(ap)", "vm_x#branch"], [(0, 1, 2), (1e-12, 3, 4)])
            r = noise.read_raw(p)
            np.testing.assert_allclose(r["ap"], [1, 3])
            np.testing.assert_allclose(r["i(vm_x)"], [2, 4])
            self.write(p, ["frequency", "v(out)"], [(1e3, 0, 2, 3)], complex_=True)
            r = noise.read_raw(p)
            self.assertEqual(r["out"][0], 2 + 3j)


class KickSteps(unittest.TestCase):
    """A synthetic oscillator: three kinds of crossing, steps after each kick that settle with a 30 ps
    transient of half the step; the least squares must give the steps and the kicks' phases."""

    def make(self, steps_of_phase, period=200 * PS, nkicks=24, transient=0.5, tau=30 * PS):
        phases_kind = np.array([0.0, 0.31, 0.55]) * period
        t0 = 2e-9
        kicks = t0 + np.arange(nkicks) * (1.5 * period + period / 24)
        offset, offs, true_steps, true_phases = 0.0, [0.0], [], []
        for tk in kicks:
            ph = ((tk - 0.1e-9 - offset) / period) % 1.0
            step = steps_of_phase(ph)
            true_phases.append(ph)
            true_steps.append(step)
            offset += step
            offs.append(offset)
        kinds = []
        for pk in phases_kind:
            c = 0.1e-9 + pk + np.arange(int((kicks[-1] + 3 * period) / period)) * period
            gap = np.searchsorted(kicks, c)
            shift = np.array(offs)[gap]
            last = np.concatenate([[-1.0], kicks])[gap]
            tr = np.where(gap > 0, -transient * np.array([0] + true_steps)[gap] * np.exp(-(c - last) / tau), 0)
            kinds.append(c + shift + tr)
        return kinds, kicks, np.array(true_steps), np.array(true_phases)

    def test_steps_and_phases(self):
        f = lambda ph: (0.3 * math.cos(2 * math.pi * ph) + 0.05) * PS
        kinds, kicks, steps, phases = self.make(f)
        got, got_ph, period, resid = noise.kick_steps(kinds, kicks)
        np.testing.assert_allclose(got / PS, steps / PS, atol=0.002)
        np.testing.assert_allclose(got_ph, phases, atol=1e-4)
        self.assertAlmostEqual(period / PS, 200.0, places=3)

    def test_isf_of_a_sinusoidal_ring(self):
        """ISF h(phi) = h0 + h1 sin(2 pi phi) (s/C), kicks of 0.1 fC: the interpolated ISF on a grid, and
        the white period noise of a constant current noise S: sigma^2 = S/2 T (h0^2 + h1^2/2)."""
        q, h0, h1, period = 0.1 * FF, 0.4 * PS / FF, 3.0 * PS / FF, 200 * PS
        h = lambda ph: h0 + h1 * math.sin(2 * math.pi * ph)
        kinds, kicks, _, _ = self.make(lambda ph: q * h(ph), period=period)
        steps, phases, _, _ = noise.kick_steps(kinds, kicks)
        grid = np.arange(64) / 64
        hg = noise.periodic_interp(phases, steps / q, grid)
        want = h0 + h1 * np.sin(2 * np.pi * grid)
        self.assertLess(np.max(np.abs(hg - want)) / h1, 0.03)
        s = 4e-24
        dev = noise.Element("N", "Nx", ("0", "g", "x", "0"), "nmos_lvt", ())
        white, fl, counted = noise.ring_period_noise([dev], {"x": hg}, {"Nx": np.full(64, s)},
                                                     {"Nx": np.full(64, 1e-14)}, period)
        self.assertEqual(counted, 1)
        self.assertAlmostEqual(white / (s / 2 * period * (h0 ** 2 + h1 ** 2 / 2)), 1.0, delta=0.02)
        self.assertAlmostEqual(math.sqrt(fl) / (h0 * 1e-7 * period), 1.0, delta=0.02)

    def test_no_settled_crossing_fails(self):
        kinds, kicks, _, _ = self.make(lambda ph: 0.1 * PS)
        with self.assertRaises(noise.Failed):
            noise.kick_steps(kinds, kicks, settle=400 * PS)


class Spectra(unittest.TestCase):
    def test_crossings(self):
        t = np.arange(0, 2e-9, 0.5 * PS)
        v = np.sin(2 * np.pi * 5e9 * t + 0.3)
        want = (np.arange(1, 11) - 0.3 / (2 * np.pi)) / 5e9
        up = noise.crossings(t, v)
        np.testing.assert_allclose(up, want[:len(up)], atol=0.01 * PS)
        self.assertEqual(len(up), 10)
        down = noise.crossings(t, v, rising=False)
        np.testing.assert_allclose(down, ((np.arange(10) + 0.5 - 0.3 / (2 * np.pi)) / 5e9)[:len(down)], atol=0.01 * PS)
        self.assertEqual(len(down), 10)

    def test_driven_noise(self):
        """A driven edge: one device from net a to ground, h_a constant over a 40 ps window, S white:
        the edge's variance is h^2 S/2 40 ps, its flicker coefficient h sqrt(A) 40 ps."""
        theta = np.linspace(0, 40 * PS, 41)
        h = np.where(theta < 40 * PS, 2 * PS / FF, 0.0)
        driven = dict(h={"o": {"a": h}}, theta=theta, dtheta=1 * PS)
        dev = noise.Element("N", "Nd", ("a", "g", "0", "0"), "nmos_lvt", ())
        cov, fl = noise.driven_noise([dev], driven, {"Nd": np.full(41, 3e-24)}, {"Nd": np.full(41, 1e-14)})
        self.assertAlmostEqual(cov[0, 0] / ((2 * PS / FF) ** 2 * 3e-24 / 2 * 40 * PS), 1, places=9)
        self.assertAlmostEqual(math.sqrt(fl[0, 0]) / (2 * PS / FF * 1e-7 * 40 * PS), 1, places=9)

    def test_fit_noise(self):
        f = np.logspace(3, 10, 8)
        sw, a = noise.fit_noise(f, 2e-24 + 3e-18 / f)
        self.assertAlmostEqual(sw / 2e-24, 1, places=6)
        self.assertAlmostEqual(a / 3e-18, 1, places=6)

    def test_rms_of_a_known_psd(self):
        f = np.logspace(3, 9, 3000)
        c = 1e-26
        want = math.sqrt(2 * c * (1 / 1e4 - 1 / 1e8))
        self.assertAlmostEqual(noise.rms_two_sided(f, c / f ** 2) / want, 1, places=3)

    def test_colored_noise_and_welch(self):
        rng = np.random.default_rng(3)
        fs, s0 = 1e9, 1e-30
        x = noise.colored_noise(lambda f: np.full(len(f), s0), 1 << 18, fs, rng)
        self.assertAlmostEqual(np.var(x) / (s0 * fs), 1, delta=0.02)
        f, p = noise.welch_two_sided(x, fs, 1 << 12)
        self.assertAlmostEqual(np.mean(p) / s0, 1, delta=0.03)
        y = noise.colored_noise(lambda f: 1e-20 / f, 1 << 18, fs, rng)
        f, p = noise.welch_two_sided(y, fs, 1 << 12)
        band = (f > 1e7) & (f < 1e8)
        self.assertAlmostEqual(np.mean(p[band] * f[band]) / 1e-20, 1, delta=0.1)
        with self.assertRaises(noise.Failed):
            noise.welch_two_sided(y[:1000], fs, 1 << 12)

    def test_phase_tone(self):
        """A 1 ps timing modulation at 10 MHz on a 5 GHz clock: beta = 2 pi f_out A, tone (beta/2)^2."""
        fo, fm, amp = 5e9, 10e6, 1 * PS
        nseg = 1 << 14
        t = np.arange(1 << 17) / fo
        f, p = noise.welch_two_sided(amp * np.sin(2 * np.pi * fm * t + 0.3), fo, nseg)
        lv = noise.l_dbc(p, fo)
        want = 20 * math.log10(math.pi * fo * amp)
        self.assertAlmostEqual(noise.tone_dbc(f, lv, fm, 4 * fo / nseg), want, delta=0.05)

    def test_mash11(self):
        frac = 0x91A
        m = noise.mash11(frac, 1 << 16)
        self.assertEqual(set(np.unique(m)) - {-1, 0, 1, 2}, set())
        self.assertAlmostEqual(np.mean(m[:4096 * 8]), (frac | 1) / 4096, delta=1 / 4096)
        f, p = noise.welch_two_sided(m - m.mean(), noise.F_REF, 1 << 10)
        z = np.exp(2j * np.pi * f / noise.F_REF)
        want = (1 / 12) / noise.F_REF * np.abs(1 - 1 / z) ** 4
        band = (f > 20e6) & (f < 150e6)
        self.assertAlmostEqual(np.mean(p[band]) / np.mean(want[band]), 1, delta=0.15)

    def test_bussgang(self):
        e = np.random.default_rng(5).standard_normal(200000) * 2 * PS
        self.assertAlmostEqual(noise.bussgang(e, np.sign(e)) * 2 * PS / math.sqrt(2 / math.pi), 1, delta=0.01)


class Filter(unittest.TestCase):
    def test_fit_poles(self):
        p1, p2 = 2 * np.pi * 7e6, 2 * np.pi * 18e6
        f = np.logspace(3, 10, 71)
        s = 2j * np.pi * f
        got = noise.fit_poles(f, 0.9 / ((1 + s / p1) * (1 + s / p2)))
        self.assertAlmostEqual(got[0] / p1, 1, places=6)
        self.assertAlmostEqual(got[1] / p2, 1, places=6)

    def test_zoh_step(self):
        p1, p2, t = 2 * np.pi * 7e6, 2 * np.pi * 18e6, 3.2e-9
        a, b, c = noise.zoh_two_pole(p1, p2, t)
        x = np.zeros(2)
        for k in range(1, 40):
            x = a @ x + b
            tk = k * t
            want = 1 - (p2 * math.exp(-p1 * tk) - p1 * math.exp(-p2 * tk)) / (p2 - p1)
            self.assertAlmostEqual(float(c @ x), want, places=9)
        z = np.exp(2j * np.pi * np.array([1.0]) / noise.F_REF)
        self.assertAlmostEqual(abs(noise.fz((a, b, c), z)[0]), 1.0, places=6)

    def test_cycle_mean(self):
        """A unit step held from step 0: the output's mean over step k is (1/t) int_kt^(k+1)t of the step
        response 1 - (p2 e^(-p1 s) - p1 e^(-p2 s))/(p2 - p1)."""
        p1, p2, t = 2 * np.pi * 14e6, 2 * np.pi * 36e6, 3.2e-9
        a, b, c, d = noise.mean_two_pole(p1, p2, t)
        x = np.zeros(2)
        for k in range(12):
            lo, hi = k * t, (k + 1) * t
            area = t - (p2 / p1 * (math.exp(-p1 * lo) - math.exp(-p1 * hi))
                        - p1 / p2 * (math.exp(-p2 * lo) - math.exp(-p2 * hi))) / (p2 - p1)
            self.assertAlmostEqual(float(c @ x + d), area / t, places=9)
            x = a @ x + b
        z = np.exp(2j * np.pi * np.array([1.0]) / noise.F_REF)
        self.assertAlmostEqual(abs(noise.fz((a, b, c, d), z)[0]), 1.0, places=6)


def quiet_sources(**kw):
    zero = lambda f: np.zeros(len(np.atleast_1d(f)))
    src = dict(ring_white=0.0, ring_fl=0.0, nb_white=0.0, nb_fl=0.0, vti_white=0.0, vti_slow=zero, vtp_white=0.0,
               vtp_slow=zero, ref_cov=np.zeros((2, 2)), ref_fl=np.zeros((2, 2)), det_var=0.0, buf_white=0.0,
               buf_fl=0.0, w_psd=zero)
    src.update(kw)
    return src


class DetectorSources(unittest.TestCase):
    def test_white_slow_and_reference(self):
        """White period noise adds over N periods; a slow per-period offset of flat two-sided PSD S between
        f_low and f_ref/2 adds N^2 2 S (f_ref/2 - f_low); the reference path's r, c and kT/C add."""
        flat = 1e-30
        src = quiet_sources(ring_white=(0.2 * PS) ** 2, nb_white=(0.1 * PS) ** 2,
                            vti_slow=lambda f: 2 * flat * np.ones(len(np.atleast_1d(f))),
                            ref_cov=np.array([[(0.07 * PS) ** 2, 1e-28], [1e-28, (0.04 * PS) ** 2]]),
                            det_var=(0.12 * PS) ** 2)
        ring, ref = noise.detector_sources(src, 16, 14, 5e6)
        want = math.sqrt(14 * (0.05 * PS ** 2) + 14 ** 2 * 2 * flat * (noise.F_REF / 2 - 5e6))
        self.assertAlmostEqual(ring / want, 1, places=4)
        self.assertAlmostEqual(ref / (math.sqrt(0.07 ** 2 + 0.04 ** 2 + 0.12 ** 2) * PS), 1, places=9)
        # a wider band keeps more of the slow part
        self.assertGreater(noise.detector_sources(src, 16, 14, 1e6)[0], ring)


class Mdll(unittest.TestCase):
    def loop(self, kbb, memory=0.0):
        filt = noise.mean_two_pole(2 * np.pi * 14e6, 2 * np.pi * 36e6, 1 / noise.F_REF)
        return noise.Loop(16, noise.F_REF, 14.5 * PS, 1.0 * PS, 40 / 4096, 3, filt, kbb, memory)

    def test_open_loop_reset_variance(self):
        """No loop: the ring's white period noise accumulates only since the last replaced edge, so the
        output's mean-square error over the N edges is sigma^2 (N - 1)/2: the spectrum's whole integral."""
        loop = self.loop(1e-30)
        fo = 16 * noise.F_REF
        f = np.linspace(1.0, fo / 2, 40001)
        sig2 = (0.3 * PS) ** 2
        s = noise.output_psd(loop, f, quiet_sources(ring_white=sig2))["ring"]
        self.assertAlmostEqual(2 * np.trapezoid(s, f) / (sig2 * 15 / 2), 1, delta=0.002)

    def test_open_loop_reference(self):
        """No loop: every output edge follows the reference edge before it: S_x -> S_r at low f."""
        loop = self.loop(1e-30)
        cov = np.diag([(0.2 * PS) ** 2, 0])
        s = noise.output_psd(loop, np.array([1e3]), quiet_sources(ref_cov=cov))["ref"]
        self.assertAlmostEqual(s[0] / (cov[0, 0] / noise.F_REF), 1, places=6)

    def test_known_point(self):
        """Closed loop, f -> 0: H -> 1, so the sampler's clock noise reaches the output as (1/N) sum p/N,
        (N - 1)/(2N), and the reference path's r as 1 - (N - 1)/(2N)."""
        loop = self.loop(0.5 / PS)
        f = np.array([1e3])
        p0, p1, _ = noise.phase_weights(loop, f)
        z, a, l_, h, _ = noise.loop_terms(loop, f)
        self.assertAlmostEqual(abs(z[0] * h[0] * p1[0]), 15 / 32, places=4)
        self.assertAlmostEqual(abs(p0[0] - h[0] * p1[0]), 17 / 32, places=4)

    def test_bang_bang_limit_cycle(self):
        """No noise and no integral gain: the decisions alternate, e = +-K_p, and the output edges ramp by
        -+(p/N) K_p in each cycle, rms K_p sqrt((N - 1)(2N - 1)/(6 N^2))."""
        loop = self.loop(1.0)._replace(g=0.0, kp=1.2 * PS)
        sim = noise.simulate(loop, quiet_sources(), cycles=4000, seed=1)
        np.testing.assert_allclose(np.abs(sim["e"]), 1.2 * PS, rtol=1e-9)
        self.assertTrue(np.all(sim["b"][1:] == -sim["b"][:-1]))
        n = 16
        want = 1.2 * PS * math.sqrt((n - 1) * (2 * n - 1) / (6 * n * n))
        self.assertAlmostEqual(np.sqrt(np.mean(sim["x"] ** 2)) / want, 1, places=9)

    def test_transfer_against_time_domain(self):
        """The linearised loop run in the time domain (b = K e) against the analytic spectra, for the ring's
        white noise, the reference and the sampler's clock: Welch averages over bands within 8 %."""
        kbb = 0.5 / PS
        loop = self.loop(kbb)
        src = quiet_sources(ring_white=(0.25 * PS) ** 2, ref_cov=np.array([[(0.3 * PS) ** 2, 0.5 * (0.3 * PS) * (0.2 * PS)],
                                                                             [0.5 * (0.3 * PS) * (0.2 * PS), (0.2 * PS) ** 2]]))
        self.check_transfer(loop, src, kbb)

    def test_transfer_with_memory(self):
        """The same with the replacement's memory 0.3 (a restart keeps 0.3 of the ring's own error): the
        ring's, the reference's and the clock's spectra against the time-domain run."""
        kbb = 0.5 / PS
        loop = self.loop(kbb, memory=0.3)
        src = quiet_sources(ring_white=(0.25 * PS) ** 2, ref_cov=np.array([[(0.3 * PS) ** 2, 0.5 * (0.3 * PS) * (0.2 * PS)],
                                                                             [0.5 * (0.3 * PS) * (0.2 * PS), (0.2 * PS) ** 2]]))
        self.check_transfer(loop, src, kbb)
        # and the memory shows: without it the same loop's spectrum differs by more than the tolerance
        a = noise.output_psd(loop, np.array([2e6, 30e6]), src)
        b = noise.output_psd(loop._replace(memory=0.0), np.array([2e6, 30e6]), src)
        self.assertGreater(np.max(np.abs((a["ring"] + a["ref"]) / (b["ring"] + b["ref"]) - 1)), 0.2)

    def check_transfer(self, loop, src, kbb):
        sim = noise.simulate(loop, src, cycles=1 << 16, seed=7, linear_kbb=kbb)
        fo = 16 * noise.F_REF
        f, p = noise.welch_two_sided(sim["x"], fo, 16 * 1024)
        curves = noise.output_psd(loop, f[f < 0.45 * noise.F_REF], src)
        want = curves["ring"] + curves["ref"]
        got = p[f < 0.45 * noise.F_REF]
        ff = f[f < 0.45 * noise.F_REF]
        for lo, hi in ((1e6, 5e6), (5e6, 20e6), (20e6, 60e6), (60e6, 140e6)):
            band = (ff >= lo) & (ff < hi)
            self.assertAlmostEqual(np.mean(got[band]) / np.mean(want[band]), 1, delta=0.08, msg=f"{lo:g}-{hi:g}")


if __name__ == "__main__":
    unittest.main()

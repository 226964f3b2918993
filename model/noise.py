import argparse
import math
import os
import pathlib
import resource
import subprocess
import sys
import time
from typing import NamedTuple

import numpy as np
from scipy import integrate, optimize, signal

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import linetune  # noqa: E402
import modelmeas  # noqa: E402

KB = 1.380649e-23

# operating point and loop defaults
N_DEFAULT = 16               # 5.0 GHz
F_REF = 312.5e6
BAND_DEFAULT = 4             # the loop bench's warm start for 5.0 GHz at tt
TAP_DEFAULT = 30.57
LATENCY = 3                  # integral path: decision, accumulate, int_sel
F_TARGET = 5.0e9
BAND_LOW, BAND_HIGH = 1e4, 1e8   # integration band

# decks
# P_KICK kicks a net. At tt with 24 phases the ring's white period jitter read 229.3, 229.8 and 230.2 fs
# with SETTLE at 100, 150 and 200 ps, and 226.7 fs from every other kick, so the figure does not rest on
# the ISF's fine detail.
P_KICK = 16
P_NOISE = 64                 # bias points a period
Q_KICK = 0.1e-15             # C
SETTLE = 150e-12             # crossings this soon after a kick are not read
T_START = 2.2e-9             # first kick: the line is settled from about 1.4 ns
TMAX_RING = "2p"             # largest step of the ring decks (the loop bench's); steps read within a few % of 1 ps
RING_PAIRS = [("ap", "an"), ("k1p", "k1n"), ("k2p", "k2n"), ("l_yp", "l_yn")]
RING_NETS = [("k1p", Q_KICK), ("k1n", Q_KICK), ("l_s1_tl", Q_KICK),
             ("k2p", Q_KICK), ("k2n", Q_KICK), ("l_s2_tl", Q_KICK),
             ("ap", Q_KICK), ("an", Q_KICK), ("l_s3_tl", Q_KICK),
             ("l_yp", Q_KICK), ("l_yn", Q_KICK), ("l_mux_xa", Q_KICK / 2), ("l_mux_wa", Q_KICK / 2)]
SERIALIZER = "20f"
REF_PERIOD = 300e-12         # the ref_rx deck's period: each edge is on its own after some 60 ps
REF_WINDOW = (-15e-12, 35e-12)   # about the source's mid-swing: rp and rclk cross some 15 ps after it at tt
# rclk's load, an estimate for the sampler's clock (18 fins) and its wire. With 1 fF the rclk output's
# sensitivity at ff stays above a tenth of its peak at both ends of the kicks' window (-15 to 45 and
# -25 to 35 ps tried), so the deck keeps the 3 fF that it was checked with
RCLK_LOAD = "3f"
LCLK_LOAD = "5f"  # the logic's clock tree and the sel flop, about as placed
REF_NETS = [("ref", 0.5e-15), ("ref_xa", 0.03e-15), ("ref_xb", 0.03e-15), ("rp", 0.03e-15),
            ("rn", 0.03e-15), ("rclk", 0.03e-15)]
P_REF = 24
BUF_WINDOW = (-25e-12, 80e-12)   # about the input's rising crossing: the output crosses some 55 ps later at tt
# kicks sized to move the output by a few hundred fs at most (the first stages' nets are small)
BUF_NETS = [("ob_p1", 0.01e-15), ("ob_p2", 0.05e-15), ("ob_p3", 0.2e-15), ("outp", 1e-15),
            ("ob_n1", 0.01e-15), ("ob_n2", 0.05e-15), ("ob_n3", 0.2e-15), ("outn", 1e-15)]
P_BUF = 28
KEEP_RAW = False             # keep the kick decks' waveforms (design work only)
NOISE_FREQS = (1e3, 1e10)    # .noise sweep, one point a decade
SIM_CYCLES = 1 << 19
SEED = 1


class Failed(Exception):
    """a deck failed or did not finish, or a measure could not be read; the bench exits non-zero"""


# netlist
class Element(NamedTuple):
    kind: str        # N (transistor), R, C
    name: str
    nodes: tuple
    model: str       # model name, or the value expression of R and C
    params: tuple


def read_subckts(text):
    """{name: (ports, [tokens of each element line])} of every .subckt in text: continuation lines
    joined, comment lines and trailing '$' comments dropped, names lower case."""
    lines = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if " $" in s:
            s = s.split(" $")[0].rstrip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:].strip()
        else:
            lines.append(s)
    subs, cur = {}, None
    for s in lines:
        tok = s.split()
        head = tok[0].lower()
        if head == ".subckt":
            cur = tok[1].lower()
            subs[cur] = ([t.lower() for t in tok[2:]], [])
        elif head == ".ends":
            cur = None
        elif cur is not None and not head.startswith("."):
            subs[cur][1].append(tok)
    return subs


def flatten(subs, cell, nets, prefix):
    """The elements of subcircuit `cell` with its ports on `nets`, internal nets and names prefixed.
    An instance Xname adds prefix + name + '_' for its own nets."""
    ports, body = subs[cell]
    if len(ports) != len(nets):
        raise Failed(f"{cell}: {len(nets)} nets for {len(ports)} ports")
    where = dict(zip(ports, nets))

    def net(n):
        n = n.lower()
        return "0" if n == "0" else where.get(n, prefix + n)

    out = []
    for tok in body:
        kind = tok[0][0].upper()
        if kind == "X":
            args = [t for t in tok[1:] if "=" not in t]
            out += flatten(subs, args[-1].lower(), [net(n) for n in args[:-1]], prefix + tok[0][1:].lower() + "_")
        elif kind == "N":
            out.append(Element("N", "N" + prefix + tok[0][1:].lower(), tuple(net(n) for n in tok[1:5]),
                               tok[5], tuple(tok[6:])))
        elif kind in "RC":
            out.append(Element(kind, kind + prefix + tok[0][1:].lower(), tuple(net(n) for n in tok[1:3]),
                               tok[3], tuple(tok[4:])))
        else:
            raise Failed(f"{cell}: element kind {tok[0]} is not read by this flattener")
    return out


def element_text(e):
    return " ".join((e.name,) + e.nodes + (e.model,) + e.params)


def nets_of(elements):
    return sorted({n for e in elements for n in e.nodes} - {"0"})


# running ngspice
def read_raw(path):
    """{vector name: array} of an ngspice binary raw file (one plot, real or complex). Voltages are
    keyed by their net (v(ap) -> ap), branch currents as i(name)."""
    data = pathlib.Path(path).read_bytes()
    cut = data.find(b"Binary:\n")
    if cut < 0:
        raise Failed(f"{path}: not a binary raw file")
    head = data[:cut].decode(errors="replace").splitlines()
    nvar = npts = None
    names, complex_ = [], False
    in_vars = False
    for line in head:
        if line.startswith("Flags:"):
            complex_ = "complex" in line
        elif line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    width = 2 if complex_ else 1
    values = np.frombuffer(data[cut + 8:cut + 8 + 8 * nvar * npts * width], dtype="<f8")
    if values.size != nvar * npts * width:
        raise Failed(f"{path}: {values.size} values for {nvar} x {npts}")
    values = values.reshape(npts, nvar, width)
    out = {}
    for k, name in enumerate(names):
        key = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if key.endswith("#branch"):
            key = "i(" + key[:-7] + ")"
        out[key] = values[:, k, 0] + 1j * values[:, k, 1] if complex_ else values[:, k, 0].copy()
    return out


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset filetype=binary\nset norefvalue\n"
                                       f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


def run_decks(folder, decks, parallel=1):
    """Run {name: text} decks in folder, at most `parallel` ngspice processes at a time. Each deck
    ends its control block with 'echo deck_done'; a run without it, with a non-zero exit, or whose
    log shows 'aborted' or 'timestep too small' fails."""
    folder = pathlib.Path(folder)
    spiceinit(folder)
    waiting = list(decks.items())
    running = []
    failed = []
    while waiting or running:
        while waiting and len(running) < parallel:
            name, text = waiting.pop(0)
            (folder / f"{name}.sp").write_text(text)
            log = open(folder / f"{name}.log", "w")
            running.append((name, log, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                                        stderr=subprocess.STDOUT)))
        name, log, proc = running.pop(0)
        code = proc.wait()
        log.close()
        text = (folder / f"{name}.log").read_text(errors="replace")
        if code or "deck_done" not in text or "aborted" in text or "timestep too small" in text.lower():
            failed.append(f"{name} (exit {code}, see {name}.log)")
    if failed:
        raise Failed("ngspice failed: " + ", ".join(failed))


def crossings(t, v, level=0.0, rising=True):
    """Times at which v crosses level (rising or falling), linearly interpolated."""
    v = np.asarray(v, float) - level
    if not rising:
        v = -v
    i = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


# measures
def kick_steps(kinds, kicks, settle=SETTLE):
    """Each kick's step and phase from the crossing times of a free-running oscillator.

    kinds: list of arrays, the crossing times of each kind (kind 0 sets phase 0); kicks: sorted kick
    times, the first after at least two periods of kind 0. Least squares over the crossings read
    (all before the first kick, and those at least `settle` after the latest kick):
        t = phi_kind + n T + a_gap,   a_0 = 0
    Returns (steps a_j - a_(j-1), phases of the kicks in [0, 1), T, rms residual)."""
    kicks = np.asarray(kicks, float)
    rows_t, rows_k = [], []
    for k, c in enumerate(kinds):
        rows_t.append(np.asarray(c, float))
        rows_k.append(np.full(len(c), k))
    c = np.concatenate(rows_t)
    kind = np.concatenate(rows_k)
    gap = np.searchsorted(kicks, c)
    last = np.concatenate([[-np.inf], kicks])[gap]
    keep = (gap == 0) | (c - last >= settle)
    c, kind, gap = c[keep], kind[keep], gap[keep]
    pre = np.sort(c[(kind == 0) & (gap == 0)])
    if len(pre) < 3:
        raise Failed("fewer than 3 crossings before the first kick")
    t_guess = np.median(np.diff(pre))
    nk = len(kinds)
    first = np.array([c[kind == k].min() for k in range(nk)])
    n = np.round((c - first[kind]) / t_guess)
    cols = 1 + nk + len(kicks)
    a = np.zeros((len(c), cols))
    a[:, 0] = n
    a[np.arange(len(c)), 1 + kind] = 1.0
    g = gap > 0
    a[np.where(g)[0], nk + gap[g]] = 1.0
    if np.any(np.bincount(gap, minlength=len(kicks) + 1)[1:] == 0):
        raise Failed("a gap between kicks holds no settled crossing")
    x, *_ = np.linalg.lstsq(a, c, rcond=None)
    resid = c - a @ x
    period, phi0 = x[0], x[1]
    offsets = np.concatenate([[0.0], x[1 + nk:]])
    steps = np.diff(offsets)
    phases = np.mod((kicks - phi0 - offsets[:-1]) / period, 1.0)
    return steps, phases, period, float(np.sqrt(np.mean(resid ** 2)))


def periodic_interp(phases, values, grid):
    """Values sampled at phases (any order, in [0, 1)) linearly interpolated onto grid, periodically."""
    order = np.argsort(phases)
    p, v = np.asarray(phases)[order], np.asarray(values)[order]
    p = np.concatenate([p[-1:] - 1.0, p, p[:1] + 1.0])
    v = np.concatenate([v[-1:], v, v[:1]])
    return np.interp(np.mod(grid, 1.0), p, v)


def fit_noise(freqs, psd):
    """(S_w, A) of S(f) = S_w + A/f fitted to psd at freqs, relative least squares, both >= 0."""
    f, s = np.asarray(freqs, float), np.asarray(psd, float)
    if np.all(s <= 0):
        return 0.0, 0.0
    w = 1.0 / np.maximum(s, s.max() * 1e-30)
    (sw, a), _ = optimize.nnls(np.stack([w, w / f], axis=1), s * w)
    return float(sw), float(a)


def rms_two_sided(f, s2, f1=BAND_LOW, f2=BAND_HIGH):
    """sqrt(2 int_{f1}^{f2} S(f) df) of a two-sided PSD given on a grid f (trapezoids in log f)."""
    f, s2 = np.asarray(f, float), np.asarray(s2, float)
    sel = (f >= f1) & (f <= f2)
    ff, ss = f[sel], s2[sel]
    return float(np.sqrt(2 * integrate.trapezoid(ss * ff, np.log(ff))))


def l_dbc(s2, f_out):
    """Phase noise L(f) in dBc/Hz of a two-sided timing PSD (s^2/Hz): (2 pi f_out)^2 S."""
    return 10 * np.log10(np.maximum((2 * np.pi * f_out) ** 2 * np.asarray(s2, float), 1e-300))


def tone_dbc(f, l_db, f_tone, df):
    """level of a phase tone in dBc, L(f) integrated over the bins within df of f_tone"""
    f = np.asarray(f, float)
    sel = np.abs(f - f_tone) <= df
    step = np.median(np.diff(f))
    return float(10 * np.log10(np.sum(10 ** (np.asarray(l_db)[sel] / 10)) * step))


def welch_two_sided(x, fs, nseg):
    """Two-sided PSD (per Hz) of x by Welch's method (Hann window, half overlap, each segment's mean
    removed), at f = k fs/nseg for k = 1 .. nseg/2."""
    x = np.asarray(x, float)
    if len(x) < nseg:
        raise Failed(f"{len(x)} samples for segments of {nseg}")
    f, p = signal.welch(x, fs, window="hann", nperseg=nseg, noverlap=nseg // 2, detrend="constant")
    # one-sided to two-sided: the Nyquist bin is not doubled (nseg even)
    p[1:-1] /= 2
    return f[1:], p[1:]


def colored_noise(s2, n, fs, rng):
    """A real sequence of n samples at rate fs whose two-sided PSD is s2(f) (per Hz; s2 takes an
    array of f in (0, fs/2]): Gaussian, shaped in frequency, no DC."""
    f = np.fft.rfftfreq(n, 1 / fs)
    amp = np.zeros(len(f))
    amp[1:] = np.sqrt(np.maximum(s2(f[1:]), 0) * fs * n)
    spec = amp * (rng.standard_normal(len(f)) + 1j * rng.standard_normal(len(f))) / np.sqrt(2)
    if n % 2 == 0:
        spec[-1] = amp[-1] * rng.standard_normal()
    return np.fft.irfft(spec, n)


def mash11(frac, cycles):
    """alom_mash11's output m (-1..+2) for a constant 12-bit fraction, as the RTL computes it."""
    x = (int(frac) & 0xFFE) | 1
    acc1 = acc2 = c2d = 0
    out = np.zeros(cycles, int)
    for k in range(cycles):
        s1 = acc1 + x
        s2 = acc2 + (s1 & 0xFFF)
        out[k] = (s1 >> 12) + (s2 >> 12) - c2d
        acc1, acc2, c2d = s1 & 0xFFF, s2 & 0xFFF, s2 >> 12
    return out


def fit_poles(freqs, response):
    """(p1, p2) in rad/s, p1 <= p2, of F(s) = g/(1 + a s + b s^2) = g/((1 + s/p1)(1 + s/p2)) fitted to
    a complex response: 1/F(jw) = c0 - c2 w^2 + j c1 w is linear in (c0, c1, c2), a = c1/c0, b = c2/c0."""
    w0 = 2 * np.pi * 1e7                     # scales the columns (w in units of w0)
    w = 2 * np.pi * np.asarray(freqs, float) / w0
    inv = 1 / np.asarray(response)
    zero = np.zeros_like(w)
    m = np.concatenate([np.stack([np.ones_like(w), zero, -w ** 2], axis=1), np.stack([zero, w, zero], axis=1)])
    rhs = np.concatenate([inv.real, inv.imag])
    scale = 1 / np.maximum(np.abs(np.concatenate([inv, inv])), 1e-30)
    (c0, c1, c2), *_ = np.linalg.lstsq(m * scale[:, None], rhs * scale, rcond=None)
    roots = np.roots([c2 / c0, c1 / c0, 1.0])
    if np.any(np.abs(roots.imag) > 1e-6 * np.abs(roots.real)) or np.any(roots.real >= 0):
        raise Failed(f"lpf_int's fitted poles are not real and stable: {roots * w0}")
    p = np.sort(-roots.real) * w0
    return float(p[0]), float(p[1])


def zoh_two_pole(p1, p2, t):
    """(A, B, C) of F(s) = p1 p2/((s + p1)(s + p2)) held over steps of t (exact zero-order hold), in
    modal form: x_i[k+1] = exp(-p_i t) x_i[k] + (1 - exp(-p_i t))/p_i u[k], output C x[k] with
    C = (p1 p2/(p2 - p1), -p1 p2/(p2 - p1))."""
    if abs(p2 - p1) < 1e-6 * p2:
        p2 = p1 * (1 + 1e-6)
    c = np.array([p1 * p2 / (p2 - p1), -p1 * p2 / (p2 - p1)])
    a, b, _, _, _ = signal.cont2discrete((np.diag([-p1, -p2]), np.ones((2, 1)), c[None, :], [[0.0]]), t, method="zoh")
    return a, b[:, 0], c


def mean_two_pole(p1, p2, t):
    """(A, B, C, D) of F(s) = p1 p2/((s + p1)(s + p2)) driven by an input held over steps of t, read as the
    output's mean over each step"""
    if abs(p2 - p1) < 1e-6 * p2:
        p2 = p1 * (1 + 1e-6)
    c = np.array([p1 * p2 / (p2 - p1), -p1 * p2 / (p2 - p1)])
    return modelmeas.held_mean(np.diag([-p1, -p2]), np.ones(2), c, t)


def fz(ss, z):
    """F(z) = C (zI - A)^-1 B (+ D) of a discrete state space, at the complex points z."""
    d = ss[3] if len(ss) > 3 else 0.0
    return modelmeas.discrete_response(ss[0], ss[1], ss[2], d)(z)


def bussgang(e, b):
    """The detector's equivalent gain E[b e]/E[e^2]."""
    e, b = np.asarray(e, float), np.asarray(b, float)
    return float(np.mean(b * e) / np.mean(e * e))


def ring_period_noise(devices, h, sw, af, period):
    """(white sigma_tau^2 a period, flicker sum c^2, devices counted) of the ring's devices; h is
    {net: ISF on a uniform phase grid}, sw and af {device: S_w and A on the same grid}"""
    white = fl = 0.0
    counted = 0
    for e in devices:
        d, _, s, _ = e.nodes
        if d not in h and s not in h:
            continue
        npts = len(next(iter(h.values())))
        zero = np.zeros(npts)
        w = h.get(s, zero) - h.get(d, zero)
        dt = period / npts
        counted += 1
        white += float(np.sum(w ** 2 * sw[e.name] / 2) * dt)
        fl += float(np.sum(w * np.sqrt(af[e.name])) * dt) ** 2
    return white, fl, counted


# the MDLL
class Loop(NamedTuple):
    n: int            # N
    f_ref: float
    g: float          # s of N-period change a tap of the integral string
    kp: float         # s of N-period change a decision (pmux between the halves)
    beta: float       # taps a decision (ki_man 2^ki / 4096)
    latency: int      # D
    filt: tuple       # lpf_int (A, B, C, D): the cycle mean of a held input
    kbb: float        # 1/s
    memory: float = 0.0   # share of the ring's own error that a replacement keeps


def loop_terms(loop, f):
    """z, A(z), L(z), H(z), F(z) at the frequencies f."""
    z = np.exp(2j * np.pi * np.asarray(f, float) / loop.f_ref)
    fzv = fz(loop.filt, z)
    a = loop.kp + loop.g * loop.beta * z ** (1 - loop.latency) * fzv / (1 - 1 / z)
    l_ = a * loop.kbb / z / (1 - loop.memory / z)
    return z, a, l_, l_ / (1 + l_), fzv


def phase_weights(loop, f):
    """P0 = (1/N) sum_p u^p, P1 = (1/N) sum_p (p/N) u^p, and Q[q] = (1/N) sum_{p>=q} u^p (q = 1..N),
    u = exp(-j 2 pi f/f_out)."""
    n = loop.n
    u = np.exp(-2j * np.pi * np.asarray(f, float)[:, None] / (n * loop.f_ref)) ** np.arange(n)[None, :]
    p0 = u.mean(axis=1)
    p1 = (u * (np.arange(n) / n)[None, :]).mean(axis=1)
    tail = np.cumsum(u[:, ::-1], axis=1)[:, ::-1] / n       # tail[:, q] = (1/N) sum_{p>=q}
    q = np.concatenate([tail[:, 1:], np.zeros((len(f), 1))], axis=1)   # q = 1..N
    return p0, p1, q


def output_psd(loop, f, src):
    """Two-sided output timing PSD of each source (s^2/Hz) at f (0 < f < f_ref/2). src: the measured
    sources (see budget()); returns {name: array}."""
    f = np.asarray(f, float)
    z, a, l_, h, fzv = loop_terms(loop, f)
    p0, p1, q = phase_weights(loop, f)
    n, fr = loop.n, loop.f_ref
    fo = n * fr
    mem = loop.memory
    # a unit change of the ring's N-period in cycle k reaches every edge of cycle k + 1 through the
    # replacement's memory: x_p += m e, e = W/((z - m)(1 + L)) for a unit W
    kept = mem * p0 / ((z - mem) * (1 + l_))
    slow_phi = n * p1 / (1 + l_) + n * kept      # alpha_p = p/(1 + L) for a per-period offset, m = 0
    out = {}
    # ring: white (each period on its own) and slow (flicker)
    phi_q = q - (h * p1)[:, None] + kept[:, None]
    white = lambda var: var / fr * np.sum(np.abs(phi_q) ** 2, axis=1)
    out["ring"] = white(src["ring_white"]) + np.abs(slow_phi) ** 2 * src["ring_fl"] / (2 * f)
    out["bias"] = white(src["nb_white"]) + np.abs(slow_phi) ** 2 * src["nb_fl"] / (2 * f)
    out["rdac"] = white(src["vti_white"]) + np.abs(slow_phi) ** 2 * src["vti_slow"](f) / 2
    out["prop"] = white(src["vtp_white"]) + np.abs(slow_phi) ** 2 * src["vtp_slow"](f) / 2
    # MASH: taps, through G F(z)
    sm = (1 / 12) / fr * np.abs(1 - 1 / z) ** 4
    out["mash"] = np.abs(loop.g * fzv * (p1 / (1 + l_) + kept)) ** 2 * sm
    # reference path: r and c with their white covariance and flicker matrix
    pr = (1 - mem) * (p0 - h * p1 + kept)
    pc = mem * h * p0 + (z - mem) * h * p1
    cov, fl = src["ref_cov"], src["ref_fl"]
    srr, scc, src_ = cov[0, 0] / fr + fl[0, 0] / (2 * f), cov[1, 1] / fr + fl[1, 1] / (2 * f), \
        cov[0, 1] / fr + fl[0, 1] / (2 * f)
    out["ref"] = np.abs(pr) ** 2 * srr + np.abs(pc) ** 2 * scc + 2 * np.real(pr * np.conj(pc)) * src_
    out["detector"] = np.abs(pc) ** 2 * src["det_var"] / fr
    out["dither"] = np.abs(a * (p1 / (1 + l_) + kept)) ** 2 * src["w_psd"](f)
    out["buffer"] = np.full(len(f), src["buf_white"] / fo) + src["buf_fl"] / (2 * f)
    return out


def simulate(loop, src, cycles=SIM_CYCLES, seed=SEED, frac=None, linear_kbb=None):
    """The loop in the time domain, one step a reference cycle, with sign() (or, given linear_kbb,
    b = K e: the linear model's check) and the real MASH 1-1. Returns e, b, the output timing error
    x at f_out (after a settling of 2000 cycles) and the per-cycle U."""
    rng = np.random.default_rng(seed)
    n, fr = loop.n, loop.f_ref
    k_all = cycles
    # noise sequences: white period noise (ring, nbias, vti, vtp) each period, slow offsets each cycle
    ring_w = rng.standard_normal((k_all, n)) * math.sqrt(src["ring_white"] + src["nb_white"] + src["vti_white"]
                                                         + src["vtp_white"])
    slow2 = lambda f: (src["ring_fl"] + src["nb_fl"]) / (2 * f) + (src["vti_slow"](f) + src["vtp_slow"](f)) / 2
    slow = colored_noise(slow2, k_all, fr, rng)                      # per-period offset, each cycle
    tau = ring_w + slow[:, None]
    cyc = np.cumsum(tau, axis=1)                                     # sum_{q<=p}, p = 1..N
    wsum = cyc[:, -1]
    partial = np.concatenate([np.zeros((k_all, 1)), cyc[:, :-1]], axis=1)   # p = 0..N-1
    chol = np.linalg.cholesky(src["ref_cov"] + 1e-60 * np.eye(2))
    rc = rng.standard_normal((k_all, 2)) @ chol.T
    if src["ref_fl"].any():
        flc = np.linalg.cholesky(src["ref_fl"] + 1e-60 * np.eye(2))
        pink = np.stack([colored_noise(lambda f: 1 / (2 * f), k_all, fr, rng) for _ in range(2)], axis=1)
        rc += pink @ flc.T
    r, c = rc[:, 0], rc[:, 1]
    nd = rng.standard_normal(k_all) * math.sqrt(src["det_var"])
    buf = rng.standard_normal((k_all, n)) * math.sqrt(src["buf_white"])
    if src["buf_fl"] > 0:
        buf += colored_noise(lambda f: src["buf_fl"] / (2 * f), k_all, fr, rng)[:, None]
    # the loop: decision k, code at k + 1, int_sel and the filter's input over cycle k + 2, the ring's
    # N-period that edge k + 3 samples
    a_f, b_f, c_f, d_f = loop.filt
    a00, a01, a10, a11 = (float(v) for v in a_f.ravel())
    b0, b1 = float(b_f[0]), float(b_f[1])
    c0, c1 = float(c_f[0]), float(c_f[1])
    mem = loop.memory
    step = int(round(loop.beta * 4096))
    frac0 = int(round(4096 * (frac if frac is not None else 0.57))) % 4096
    code = frac0                         # 1/4096 taps, about the operating tap's integer part
    tap0 = code / 4096                   # the mean tap the filter settles on
    pipe = [code] * (loop.latency - 1)
    acc1 = acc2 = c2d = 0
    x1 = x2 = 0.0                        # filter state about tap0 (the DC gain is 1: C (I-A)^-1 B = 1)
    kp, g = loop.kp, loop.g
    e_arr = np.zeros(k_all)
    b_arr = np.zeros(k_all)
    u_arr = np.zeros(k_all)
    o_arr = np.zeros(k_all)
    prev = 0.0                           # the ring's own Nth edge: r[k-1] + m o[k-1] + W[k-1] + U[k-1]
    rl, wl, cl, ndl = r.tolist(), wsum.tolist(), c.tolist(), nd.tolist()
    for k in range(k_all):
        e = prev - cl[k] + ndl[k]
        if linear_kbb is None:
            b = 1.0 if e > 0 else -1.0
        else:
            b = linear_kbb * e
        e_arr[k] = e
        b_arr[k] = b
        if linear_kbb is None:
            code += step if b > 0 else -step
            pipe.append(code)
            u = pipe.pop(0)
            xin = u & 0xFFF                      # alom_mash11 on the fraction, as mash11() (inline for speed)
            xin = (xin & 0xFFE) | 1
            s1 = acc1 + xin
            s2 = acc2 + (s1 & 0xFFF)
            m = (s1 >> 12) + (s2 >> 12) - c2d
            acc1, acc2, c2d = s1 & 0xFFF, s2 & 0xFFF, s2 >> 12
            tap = (u >> 12) + m - tap0           # taps about the mean
        else:
            code += loop.beta * b * 4096
            pipe.append(code)
            tap = pipe.pop(0) / 4096 - tap0
        v = c0 * x1 + c1 * x2 + d_f * tap
        x1, x2 = a00 * x1 + a01 * x2 + b0 * tap, a10 * x1 + a11 * x2 + b1 * tap
        uk = -kp * b - g * v
        u_arr[k] = uk
        own = prev - rl[k]                   # the ring's own error against rp, of which the restart keeps m
        o_arr[k] = own
        prev = rl[k] + mem * own + wl[k] + uk
    settle = 2000
    x = (r[:, None] + mem * o_arr[:, None] + partial + (np.arange(n)[None, :] / n) * u_arr[:, None]
         + buf)[settle:].ravel()
    return dict(e=e_arr[settle:], b=b_arr[settle:], u=u_arr[settle:], x=x)


# decks
def band_bits(band):
    return [(band >> k) & 1 for k in range(4)]


def line_circuit(subs):
    """elements of the free line (edge_mux, three stages) with the bias cell"""
    els = flatten(subs, "line", "rp rn sel en vti vtp b0 b1 b2 b3 nbias ap an k1p k1n k2p k2n vdd 0".split(), "l_")
    els += flatten(subs, "bias", ["nbias", "vdd", "0"], "b_")
    return els


def line_sources(vdd, band, vti, vtp):
    """The line's sources and the cells it drives, as the line bench loads it (reference held low)."""
    lines = [f"Vvdd vdd 0 {vdd}", f"Ven en 0 pwl(0 0 0.25n 0 0.27n {vdd})", f"Vvti vti 0 {vti:.6g}",
             f"Vvtp vtp 0 {vtp:.6g}", "Inb 0 nbias dc 0"]
    lines += [f"Vb{k} b{k} 0 {vdd * bit}" for k, bit in enumerate(band_bits(band))]
    return lines + linetune.loads(vdd, reference=False)


def deck_head(title, header, elements, cells=()):
    return [f"* {title}", f'.include "{header}"'] + [f'.include "{c}"' for c in cells] + \
        [".options method=trap rshunt=1e9"] + [element_text(e) for e in elements]


def free_deck(header, netlist, els, vdd, band, points, tag, window=(1.3e-9, 2.5e-9)):
    """The free line at several points, one ngspice process: each point a dict vti, vtp, inb (A into
    nbias), all (write every net). Writes {tag}_{i}.raw over the window."""
    lines = deck_head("Alom line running free (noise budget)", header, els, [netlist])
    lines += line_sources(vdd, band, points[0]["vti"], points[0]["vtp"])
    lines += [".control"]
    for i, p in enumerate(points):
        lines += [f"alter vvti dc={p['vti']:.6g}", f"alter vvtp dc={p['vtp']:.6g}", f"alter inb dc={p.get('inb', 0):.6g}",
                  f"tran 0.5p {window[1] * 1e9:.4f}n {window[0] * 1e9:.4f}n {TMAX_RING} uic"]
        if p.get("all"):
            lines.append(f"write {tag}_{i}.raw")
        else:
            lines.append(f"write {tag}_{i}.raw v(ap) v(an) v(nbias)")
        lines.append("destroy all")
    lines += ["echo deck_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def triangle_pwl(times, charge, width=2e-12):
    """PWL points of current triangles carrying `charge` each, centred at times."""
    peak = charge / (width / 2)
    pts = ["0 0"]
    for t in times:
        pts += [f"{(t - width / 2) * 1e12:.4f}p 0", f"{t * 1e12:.4f}p {peak:.6g}", f"{(t + width / 2) * 1e12:.4f}p 0"]
    return "pwl(" + " ".join(pts) + ")"


def isf_deck(header, netlist, els, vdd, band, vti, vtp, nets, schedule, tstop, tag):
    lines = deck_head("Alom line, charge kicks for the ISF (noise budget)", header, els, [netlist])
    lines += line_sources(vdd, band, vti, vtp)
    for (net, q), times in zip(nets, schedule):
        lines.append(f"Ik_{net} 0 {net} {triangle_pwl(times, q)}")
    vec = " ".join(f"v({a}) v({b})" for a, b in RING_PAIRS)
    lines += [".control", f"tran 0.5p {tstop * 1e9:.4f}n {(T_START - 0.8e-9) * 1e9:.4f}n {TMAX_RING} uic",
              f"write {tag}.raw {vec}", "echo deck_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def driven_deck(header, title, els, sources, nets, schedule, nominal_stop, tstop, save, tag, tmax="1p", cells=()):
    """A driven block: analysis 1 (no kicks, every net written) to nominal_stop, analysis 2 with the
    kicks to tstop (the crossing nets written)."""
    lines = deck_head(title, header, els, cells) + sources
    for (net, q), times in zip(nets, schedule):
        lines.append(f"Ik_{net} 0 {net} {triangle_pwl(times, q)}")
    lines += [".control", f"tran 0.25p {nominal_stop * 1e9:.4f}n 0 {tmax}", f"write {tag}_nom.raw", "destroy all",
              f"tran 0.25p {tstop * 1e9:.4f}n 0 {tmax}", f"write {tag}_kick.raw " + " ".join(f"v({n})" for n in save),
              "echo deck_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def replica_deck(header, els, points, gm_nets, tag):
    """Device noise at bias points: every net held at its voltage, each transistor's drain through its
    own meter, the meters summed into a 1 ohm output. Per point i: noise_{tag}_{i}.raw (per-device
    contributions, A/sqrt(Hz)) and ac_{tag}_{i}.raw (meter currents with 1 V ac on gm_nets)."""
    devs = [e for e in els if e.kind == "N"]
    nets = sorted({n for e in devs for n in e.nodes} - {"0"})
    lines = [f"* Alom noise at bias points: {tag}", f'.include "{header}"']
    for net in nets:
        lines.append(f"V_{net} {net} 0 dc 0" + (" ac 1" if net in gm_nets else ""))
    for e in devs:
        d, g, s, b = e.nodes
        lines.append(f"Vm_{e.name[1:]} {d} dm_{e.name[1:]} 0")
        lines.append(" ".join((e.name, f"dm_{e.name[1:]}", g, s, b, e.model) + e.params))
        lines.append(f"F_{e.name[1:]} 0 nsum Vm_{e.name[1:]} 1")
    lines += ["Rsum nsum 0 1 noisy=0", "Vdum ndum 0 dc 0 ac 1", "Rdum ndum 0 1 noisy=0", ".control"]
    meters = " ".join(f"i(vm_{e.name[1:]})" for e in devs if e.nodes[1] in gm_nets)
    for i, pt in enumerate(points):
        lines += [f"alter v_{net} dc={pt[net]:.6g}" for net in nets]
        lines += [f"noise v(nsum) vdum dec 1 {NOISE_FREQS[0]:g} {NOISE_FREQS[1]:g} 1", "setplot previous",
                  f"write noise_{tag}_{i}.raw"]
        if meters:
            lines += ["ac lin 1 1e3 1e3", f"write ac_{tag}_{i}.raw {meters}"]
        lines.append("destroy all")
    lines += ["echo deck_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_replica(folder, tag, els, npoints, gm_nets):
    """Per device: arrays over the bias points of S_w, A (flicker) and gm (if gated by gm_nets)."""
    devs = [e for e in els if e.kind == "N"]
    sw = {e.name: np.zeros(npoints) for e in devs}
    af = {e.name: np.zeros(npoints) for e in devs}
    gm = {e.name: np.zeros(npoints) for e in devs if e.nodes[1] in gm_nets}
    for i in range(npoints):
        raw = read_raw(folder / f"noise_{tag}_{i}.raw")
        f = np.real(raw["frequency"])
        for e in devs:
            key = "onoise_" + e.name.lower()
            if key not in raw:
                raise Failed(f"noise_{tag}_{i}.raw has no {key}")
            sw[e.name][i], af[e.name][i] = fit_noise(f, np.real(raw[key]) ** 2)
        if gm:
            ac = read_raw(folder / f"ac_{tag}_{i}.raw")
            for name in gm:
                gm[name][i] = np.real(ac[f"i(vm_{name[1:].lower()})"][0])
    return sw, af, gm


def sample_nets(raw, nets, times):
    t = raw["time"]
    out = []
    for ti in times:
        out.append({n: float(np.interp(ti, t, raw[n])) if n in raw else None for n in nets})
    return out


def fill_static(points, statics):
    for p in points:
        for n, v in statics.items():
            if p.get(n) is None:
                p[n] = v
        missing = [n for n, v in p.items() if v is None]
        if missing:
            raise Failed(f"no voltage for nets {missing[:5]}")
    return points


# the budget
def budget(header, netlist, folder, vdd, gains, band=BAND_DEFAULT, tap=TAP_DEFAULT, n=N_DEFAULT, memory=0.0,
           latency=LATENCY, tune=True, cycles=SIM_CYCLES, seed=SEED, parallel=1):
    """The noise budget at one corner, its decks at most `parallel` ngspice processes at a time. Returns a
    dict: figures (name -> number) and curves (f, {source: two-sided S_x}), and writes phase_noise.csv and
    phase_noise_sim.csv in folder."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started, cpu0 = time.time(), time.process_time()
    child0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = pathlib.Path(netlist).read_text() + (ROOT / "parents" / "line.sp").read_text()
    subs = read_subckts(text)
    for cell in ("line", "line_stage", "edge_mux", "bias", "outbuf", "ref_rx", "rdac_int", "lpf_int",
                 "rdac_prop", "lpf_prop", "pmux", "bbpd"):
        if cell not in subs:
            raise Failed(f"the netlist has no subcircuit {cell}")
    fig = {}
    els = line_circuit(subs)
    vtp0 = vdd / 2
    tapv = lambda t: (t + 1) / 68 * vdd

    def periods(tag, count):
        """(mean period, raw, ap-an rising crossings) of each point of a free deck, settled."""
        out = []
        for i in range(count):
            raw = read_raw(folder / f"{tag}_{i}.raw")
            c = crossings(raw["time"], raw["ap"] - raw["an"])
            c = c[c > 1.45e-9]
            if len(c) < 4:
                raise Failed(f"{tag}_{i}: the line gave {len(c)} periods; it does not run")
            per = np.diff(c)
            if per.std() > 1e-3 * per.mean():
                raise Failed(f"{tag}_{i}: periods not settled ({per.std() * 1e15:.1f} fs rms)")
            out.append((per.mean(), raw, c))
        return out

    # operating point: the tap for F_TARGET (secant over two free runs), then the gains
    if tune:
        lo, hi = max(0.0, tap - 2), min(66.0, tap + 2)
        run_decks(folder, {"tune": free_deck(header, netlist, els, vdd, band, [dict(vti=tapv(lo), vtp=vtp0),
                                                                       dict(vti=tapv(hi), vtp=vtp0)], "tune")})
        (t_lo, _, _), (t_hi, _, _) = periods("tune", 2)
        f_lo, f_hi = 1 / t_lo, 1 / t_hi
        tap = float(np.clip(lo + (F_TARGET - f_lo) / (f_hi - f_lo) * (hi - lo), 0, 65))
    vti0 = tapv(tap)
    d_vtp = 8 * vdd / 225
    inb = 1e-6
    pts = [dict(vti=vti0, vtp=vtp0, all=True), dict(vti=tapv(tap + 1), vtp=vtp0),
           dict(vti=vti0, vtp=vtp0 + d_vtp), dict(vti=vti0, vtp=vtp0, inb=inb)]
    refdeck, ref_meta = ref_rx_deck(header, netlist, subs, vdd)
    run_decks(folder, {"ref": refdeck, "gains": free_deck(header, netlist, els, vdd, band, pts, "gains")}, parallel)
    res = periods("gains", len(pts))
    t0, nominal, c_nom = res[0]
    k_vti = (res[1][0] - t0) / (vdd / 68)
    k_vtp = (res[2][0] - t0) / d_vtp
    dv_nb = np.mean(res[3][1]["nbias"]) - np.mean(nominal["nbias"])
    k_nb = (res[3][0] - t0) / dv_nb
    f0 = 1 / t0
    fig.update(band=band, tap=tap, f_ring_ghz=f0 / 1e9, kvti_ps_per_mv=k_vti * 1e12 / 1e3,
               kvtp_ps_per_mv=k_vtp * 1e12 / 1e3, knb_ps_per_mv=k_nb * 1e12 / 1e3)

    # the ring's ISF: kicks in two decks side by side
    period = t0
    spacing = 1.5 * period + period / P_KICK
    halves = [RING_NETS[:7], RING_NETS[7:]]
    decks, sched = {}, {}
    for h, nets in enumerate(halves):
        times = T_START + spacing * np.arange(len(nets) * P_KICK)
        schedule = [times[i * P_KICK:(i + 1) * P_KICK] for i in range(len(nets))]
        tstop = times[-1] + 2.5 * period
        decks[f"isf{h}"] = isf_deck(header, netlist, els, vdd, band, vti0, vtp0, nets, schedule, tstop, f"isf{h}")
        sched[h] = (nets, times)
    run_decks(folder, decks, parallel)
    grid = np.arange(P_NOISE) / P_NOISE
    h_ring = {}
    worst_resid = worst_step = 0.0
    for h, (nets, times) in sched.items():
        raw = read_raw(folder / f"isf{h}.raw")
        t = raw["time"]
        kinds = []
        for a, b in RING_PAIRS:
            d = raw[a] - raw[b]
            kinds += [crossings(t, d), crossings(t, d, rising=False)]
        kinds = [k[k > T_START - 0.6e-9] for k in kinds]
        steps, phases, per_fit, resid = kick_steps(kinds, times)
        if t[-1] < times[-1] + 2 * period:
            raise Failed(f"isf{h} stopped at {t[-1] * 1e9:.3f} ns")
        worst_resid = max(worst_resid, resid)
        worst_step = max(worst_step, float(np.abs(steps).max()))
        for i, (net, q) in enumerate(nets):
            sl = slice(i * P_KICK, (i + 1) * P_KICK)
            h_ring[net] = periodic_interp(phases[sl], steps[sl] / q, grid)
        if not KEEP_RAW:
            (folder / f"isf{h}.raw").unlink()
    fig.update(isf_fit_resid_fs=worst_resid * 1e15, isf_max_step_ps=worst_step * 1e12)
    with open(folder / "isf.csv", "w") as out:
        out.write("phase," + ",".join(f"{net}_ps_per_fc" for net, _ in RING_NETS) + "\n")
        for i, ph in enumerate(grid):
            out.write(f"{ph:.5f}," + ",".join(f"{h_ring[net][i] * 1e-3:.5g}" for net, _ in RING_NETS) + "\n")

    # bias points of the ring (the nominal free run), the buffer's and ref_rx's decks
    tc = c_nom[1]
    ring_nets = nets_of([e for e in els if e.kind == "N"])
    statics = {"vdd": vdd, "vti": vti0, "vtp": vtp0, "rp": 0.0, "rn": vdd, "sel": 0.0,
               "en": vdd} | {f"b{k}": vdd * bit for k, bit in enumerate(band_bits(band))}
    ring_pts = fill_static(sample_nets(nominal, ring_nets, tc + grid * period), statics)
    bufdeck, buf_meta = outbuf_deck(header, subs, vdd, nominal, c_nom, period)
    line_only = [e for e in els if e.name.startswith("Nl_") and e.kind == "N"]
    run_decks(folder, {"buf": bufdeck,
                       "rep_ring": replica_deck(header, line_only, ring_pts, ["nbias"], "ring")}, parallel)
    sw, af, gm = read_replica(folder, "ring", line_only, P_NOISE, ["nbias"])

    # ring period noise: white and flicker, device by device
    dt = period / P_NOISE
    white, fl, covered = ring_period_noise(line_only, h_ring, sw, af, period)
    h_nb = np.zeros(P_NOISE)
    for name, g_ in gm.items():
        e = next(x for x in line_only if x.name == name)
        d, _, s, _ = e.nodes
        w = h_ring.get(s, np.zeros(P_NOISE)) - h_ring.get(d, np.zeros(P_NOISE))
        h_nb += w * g_
    k_nb_isf = float(np.sum(h_nb) * dt)
    fig.update(ring_devices_counted=covered, ring_devices=len(line_only),
               ring_period_jitter_fs=math.sqrt(white) * 1e15, knb_isf_ratio=k_nb_isf / k_nb if k_nb else float("nan"),
               isf_k2p_dc_ps_per_fc=float(np.mean(h_ring["k2p"])) * 1e-3)

    # reference path, buffer, DC decks (bias, rdac_int + lpf_int, rdac_prop + lpf_prop + pmux)
    ref = read_driven(folder, "ref", ref_meta)
    buf = read_driven(folder, "buf", buf_meta)
    ref_pts = fill_static(ref["points"], {"vdd": vdd})
    buf_pts = fill_static(buf["points"], {"vdd": vdd})
    dcdecks = dc_noise_decks(header, subs, vdd, tap, gains[2], els, ring_pts)
    run_decks(folder, {"rep_ref": replica_deck(header, ref_meta["els"], ref_pts, [], "ref"),
                       "rep_buf": replica_deck(header, buf_meta["els"], buf_pts, [], "buf"), **dcdecks}, parallel)
    ref_sw, ref_af, _ = read_replica(folder, "ref", ref_meta["els"], len(ref_pts), [])
    buf_sw, buf_af, _ = read_replica(folder, "buf", buf_meta["els"], len(buf_pts), [])
    cov, flm = driven_noise(ref_meta["els"], ref, ref_sw, ref_af)
    # the 50 ohm source: its current 4kT/R into net ref
    temp = header_temp(header)
    s50 = 4 * KB * temp / 50.0
    hw = np.stack([ref["h"]["r"].get("ref", 0 * ref["theta"]), ref["h"]["c"].get("ref", 0 * ref["theta"])])
    cov = cov + (hw @ hw.T) * s50 / 2 * ref["dtheta"]
    bcov, bfl = driven_noise(buf_meta["els"], buf, buf_sw, buf_af)
    fig.update(ref_r_fs=math.sqrt(cov[0, 0]) * 1e15, ref_c_fs=math.sqrt(cov[1, 1]) * 1e15,
               ref_rc_corr=cov[0, 1] / math.sqrt(cov[0, 0] * cov[1, 1]), buffer_edge_fs=math.sqrt(bcov[0, 0]) * 1e15)

    dc = read_dc_noise(folder, vdd, tap)
    fig.update(lpf_int_p1_mhz=dc["p1"] / 2 / np.pi / 1e6, lpf_int_p2_mhz=dc["p2"] / 2 / np.pi / 1e6,
               vti_noise_uv=dc["vti_rms"] * 1e6, vtp_noise_uv=dc["vtp_rms"] * 1e6, nbias_noise_uv=dc["nb_rms"] * 1e6)
    # nbias: white through the ISF, flicker through the measured dT/dV
    nb_white = float(np.sum(h_nb ** 2 * dc["nb_w"] / 2) * dt)
    nb_fl = k_nb ** 2 * dc["nb_a"]
    fig["nbias_period_jitter_fs"] = math.sqrt(nb_white) * 1e15

    # detector: the bbpd's input RC, kT/C on each side, over ap-an's slope at its crossing
    cdp = cell_capacitance(subs, "bbpd", "cdp", header)
    t_nom, v_nom = nominal["time"], nominal["ap"] - nominal["an"]
    slope = float(np.interp(tc, t_nom, np.gradient(v_nom, t_nom)))
    det_var = 2 * KB * temp / cdp / slope ** 2

    fig.update(detector_fs=math.sqrt(det_var) * 1e15)
    measured = dict(n=n, vdd=vdd, tap=tap, f0=f0, k_vti=k_vti, k_vtp=k_vtp, k_nb=k_nb, ring_white=white, ring_fl=fl,
                    nb_white=nb_white, nb_fl=nb_fl, dc_f=dc["f"], s_vti=dc["s_vti"], s_vtp=dc["s_vtp"],
                    p1=dc["p1"], p2=dc["p2"], ref_cov=cov, ref_fl=flm, det_var=det_var,
                    buf_white=float(bcov[0, 0]), buf_fl=float(bfl[0, 0]))
    save_measured(measured, folder / "measured.json")
    out = propagate(measured, folder, gains, memory=memory, latency=latency, cycles=cycles, seed=seed)
    out["figures"] = fig | out["figures"]
    child = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (child.ru_utime + child.ru_stime - child0.ru_utime - child0.ru_stime) + time.process_time() - cpu0
    out["figures"]["noise_core_minutes"] = cpu / 60
    out["figures"]["noise_wall_minutes"] = (time.time() - started) / 60
    out["measured"] = measured
    return out


def save_measured(m, path):
    """the measured sources as JSON, for --measured runs at other loop gains without the decks"""
    import json
    pathlib.Path(path).write_text(json.dumps({k: np.asarray(v).tolist() if isinstance(v, np.ndarray) else v
                                              for k, v in m.items()}, indent=0))


def load_measured(path):
    import json
    m = json.loads(pathlib.Path(path).read_text())
    return {k: np.array(v) if isinstance(v, list) else v for k, v in m.items()}


def detector_sources(src, n, n_at, f_low):
    """The detector's own error sources a reference cycle, open loop, for a loop at N = n_at (the sources
    measured at N = n): the ring's N-period error, its white period noise (N periods) and its slow part
    above f_low (below it the loop follows), and the reference path's (rp and rclk, white, and the
    sampler's kT/C). Returns (sigma_ring, sigma_ref) in s. The white part scales with N, the slow part's
    per-period offset with N^2."""
    white = src["ring_white"] + src["nb_white"] + src["vti_white"] + src["vtp_white"]
    f = np.logspace(math.log10(f_low), math.log10(F_REF / 2), 400)
    slow2 = (src["ring_fl"] + src["nb_fl"]) / (2 * f) + (src["vti_slow"](f) + src["vtp_slow"](f)) / 2
    slow = 2 * float(integrate.trapezoid(slow2, f))
    ring = math.sqrt(n_at * white + n_at ** 2 * slow)
    ref = math.sqrt(src["ref_cov"][0, 0] + src["ref_cov"][1, 1] + src["det_var"])
    return ring, ref


def propagate(m, folder, gains, memory=0.0, latency=LATENCY, cycles=SIM_CYCLES, seed=SEED):
    """The measured sources (budget()'s `measured`) through the MDLL at gains (ki_man, ki, kp: the
    tracking step ki_man 2^ki LSB, the pmux's halves 2 kp + 1 taps apart): K_bb and the dither from the
    time-domain loop, each source's output spectrum, the integrated jitter, and the detector's own
    sources (detector_sources); writes phase_noise.csv and phase_noise_sim.csv in folder. Returns
    figures, f, curves (two-sided S_x by source), sim (f, S)."""
    ki_man, ki, kp = gains
    folder = pathlib.Path(folder)
    n, vdd, f0 = m["n"], m["vdd"], m["f0"]
    fig = {}

    def slow_from(s, k):
        fr_ = m["dc_f"]
        return lambda f: np.interp(np.log(f), np.log(fr_), k ** 2 * s) * (np.asarray(f) < F_REF / 2)

    def white_from(s, k):
        fr_ = m["dc_f"]
        sel = (fr_ >= F_REF / 2) & (fr_ <= f0 / 2)
        return float(k ** 2 * integrate.trapezoid(s[sel], fr_[sel])) if sel.sum() > 1 else 0.0

    src = dict(ring_white=m["ring_white"], ring_fl=m["ring_fl"], nb_white=m["nb_white"], nb_fl=m["nb_fl"],
               vti_white=white_from(m["s_vti"], m["k_vti"]), vti_slow=slow_from(m["s_vti"], m["k_vti"]),
               vtp_white=white_from(m["s_vtp"], m["k_vtp"]), vtp_slow=slow_from(m["s_vtp"], m["k_vtp"]),
               ref_cov=m["ref_cov"], ref_fl=m["ref_fl"], det_var=m["det_var"], buf_white=m["buf_white"],
               buf_fl=m["buf_fl"])
    g = n * m["k_vti"] * vdd / 68
    kpv = n * m["k_vtp"] * vdd / 225 * (2 * kp + 1) / 2
    filt = mean_two_pole(m["p1"], m["p2"], 1 / F_REF)
    loop = Loop(n, F_REF, abs(g), abs(kpv), ki_man * 2.0 ** ki / 4096, latency, filt, 1.0, memory)
    tap = m["tap"]
    sim = simulate(loop, src, cycles, seed, frac=tap - math.floor(tap))
    kbb = bussgang(sim["e"], sim["b"])
    loop = loop._replace(kbb=kbb)
    w = sim["b"] - kbb * sim["e"]
    fw, pw = welch_two_sided(w, F_REF, 1 << 12)
    src["w_psd"] = lambda f: np.interp(np.abs((np.asarray(f) + F_REF / 2) % F_REF - F_REF / 2), fw, pw)
    fig.update(line_gain_ps_per_tap=loop.g * 1e12, prop_step_ps=loop.kp * 1e12, loop_kbb_per_ps=kbb * 1e-12,
               sigma_e_ps=float(np.std(sim["e"])) * 1e12)

    f = np.logspace(3, math.log10(0.49 * F_REF), 600)
    curves = output_psd(loop, f, src)
    total = sum(curves.values())
    parts = {name: rms_two_sided(f, s) for name, s in curves.items()}
    rj_linear = rms_two_sided(f, total)
    seg = 1 << 15
    while seg > 256 and 4 * seg > len(sim["x"]) // n:
        seg //= 2
    fs, ss = welch_two_sided(sim["x"], n * F_REF, n * seg)
    sel = (fs >= BAND_LOW) & (fs <= BAND_HIGH)
    rj_sim = math.sqrt(2 * np.sum(ss[sel]) * (fs[1] - fs[0]))
    _, _, l_, h_, _ = loop_terms(loop, f)
    habs = np.abs(h_)
    bw = f[np.argmax(habs < 1 / math.sqrt(2))] if np.any(habs < 1 / math.sqrt(2)) else float("nan")
    fig.update(loop_bw_mhz=bw / 1e6, loop_peaking_db=20 * math.log10(habs.max()))
    for nn in (14, 15, 16):
        ring, ref = detector_sources(src, n, nn, bw)
        fig[f"det_ring_n{nn}_ps"] = ring * 1e12
    fig["det_ref_ps"] = ref * 1e12
    for name, value in parts.items():
        fig[f"rj_{name}_ps"] = value * 1e12
    fig["rj_mash_rdac_bias_ps"] = math.sqrt(sum(parts[k] ** 2 for k in ("mash", "rdac", "prop", "bias"))) * 1e12
    fig.update(rj_linear_ps=rj_linear * 1e12, rj_sim_ps=rj_sim * 1e12, rj_ps=max(rj_linear, rj_sim) * 1e12)

    # curves for the plot
    fo = n * F_REF
    cols = list(curves)
    with open(folder / "phase_noise.csv", "w") as out:
        out.write("f_hz," + ",".join(f"{c}_dbc" for c in cols) + ",total_dbc\n")
        for i in range(len(f)):
            out.write(f"{f[i]:.6g}," + ",".join(f"{l_dbc(curves[c][i], fo):.3f}" for c in cols)
                      + f",{l_dbc(total[i], fo):.3f}\n")
    edges = np.logspace(math.log10(fs[0]), math.log10(0.49 * F_REF), 200)
    with open(folder / "phase_noise_sim.csv", "w") as out:
        out.write("f_hz,sim_dbc\n")
        for lo_, hi_ in zip(edges[:-1], edges[1:]):
            s_ = (fs >= lo_) & (fs < hi_)
            if s_.any():
                out.write(f"{math.sqrt(lo_ * hi_):.6g},{l_dbc(np.mean(ss[s_]), fo):.3f}\n")
    return dict(figures=fig, f=f, curves=curves, sim=(fs, ss), loop=loop)


# helpers of the budget
def header_temp(header):
    for line in pathlib.Path(header).read_text().splitlines():
        if line.strip().lower().startswith(".temp"):
            return float(line.split()[1]) + 273.15
    raise Failed(f"no .temp in {header}")


def header_params(header):
    out = {}
    for line in pathlib.Path(header).read_text().splitlines():
        s = line.strip().lower()
        if s.startswith(".param"):
            for tok in s[6:].replace(",", " ").split():
                if "=" in tok:
                    k, v = tok.split("=", 1)
                    out[k] = v
    return out


def spice_number(text):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    s = text.lower()
    for u in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if s.endswith(u):
            return float(s[:-len(u)]) * units[u]
    return float(s)


def cell_value(subs, cell, name, header):
    """An R or C value of a cell, its {X*rscale} or {X*cscale} evaluated with the header's params."""
    params = header_params(header)
    for tok in subs[cell][1]:
        if tok[0].lower() == name:
            expr = tok[3].strip("{}").lower()
            val = 1.0
            for part in expr.split("*"):
                val *= spice_number(params[part]) if part in params else spice_number(part)
            return val
    raise Failed(f"{cell} has no {name}")


def cell_capacitance(subs, cell, name, header):
    return cell_value(subs, cell, name, header)


def ref_rx_deck(header, netlist, subs, vdd):
    """ref_rx from a 50 ohm source with 20 ps edges into the cells it drives (the held line's mux, the
    sampler's clock), one kick an edge on each of REF_NETS at P_REF offsets over REF_WINDOW of the
    source's mid-swing."""
    els = flatten(subs, "ref_rx", "ref rp rn rclk lclk vdd 0".split(), "ref_")
    t_first = 0.1e-9
    mid = lambda k: t_first + k * REF_PERIOD + 10e-12
    offsets = np.linspace(*REF_WINDOW, P_REF)
    e0 = 4
    schedule = [[mid(e0 + i * P_REF + j) + offsets[j] for j in range(P_REF)] for i in range(len(REF_NETS))]
    nedges = e0 + len(REF_NETS) * P_REF + 1
    src = [f"Vvdd vdd 0 {vdd}", f"Vsrc src 0 pulse(0 {vdd} {t_first * 1e9:.4f}n 20p 20p "
           f"{(REF_PERIOD / 2 - 20e-12) * 1e12:.1f}p {REF_PERIOD * 1e12:.1f}p)", "Rsrc src ref 50 noisy=0"]
    # the held mux's b inputs on rp and rn; rclk's and lclk's loads estimates: with the sampler itself on
    # rclk, rclk's sensitivity at ff did not fall off within -15 to 45 ps
    src += ["Xmux hap han rp rn 0 0 hyp hyn vdd 0 edge_mux", f"Vhap hap 0 {vdd}", "Vhan han 0 0",
            f"Cl_rclk rclk 0 {RCLK_LOAD}", f"Cl_lclk lclk 0 {LCLK_LOAD}"]
    src += [f"Cw_{n} {n} 0 {{cwire}}" for n in ("ref", "rp", "rn", "rclk", "lclk")]
    text = driven_deck(header, "Alom ref_rx, charge kicks (noise budget)", els, src, REF_NETS, schedule,
                       mid(3) + 0.1e-9, mid(nedges) + 0.1e-9, ["rp", "rn", "rclk"], "ref", cells=(netlist,))
    meta = dict(els=els, kind="ref", mid=mid, offsets=offsets, e0=e0, nets=REF_NETS, p=P_REF, vdd=vdd)
    return text, meta


def outbuf_deck(header, subs, vdd, nominal, c_nom, period):
    """outbuf driven by the ring's own k2p/k2n (one nominal period, repeated), 20 fF a side, one kick
    an edge on each of BUF_NETS at P_BUF offsets over BUF_WINDOW of the input's rising crossing."""
    els = flatten(subs, "outbuf", "k2p k2n outp outn vdd 0".split(), "ob_")
    t = nominal["time"]
    ck = crossings(t, nominal["k2p"] - nominal["k2n"])
    ck = ck[ck > c_nom[0]]
    t_in = ck[0]
    grid = t_in + np.arange(0, 50) / 50 * period      # 4 ps segments: some 9 over an edge
    pwl = lambda net: "pwl(" + " ".join(f"{(x - t_in) * 1e12:.4f}p {np.interp(x, t, nominal[net]):.6g}"
                                        for x in grid) + f" {period * 1e12:.4f}p {np.interp(t_in, t, nominal[net]):.6g}) r=0"
    mid = lambda k: k * period            # the input's rising crossing, edge k
    offsets = np.linspace(*BUF_WINDOW, P_BUF)
    e0 = 4
    schedule = [[mid(e0 + i * P_BUF + j) + offsets[j] for j in range(P_BUF)] for i in range(len(BUF_NETS))]
    nedges = e0 + len(BUF_NETS) * P_BUF + 1
    src = [f"Vvdd vdd 0 {vdd}", f"Vk2p k2p 0 {pwl('k2p')}", f"Vk2n k2n 0 {pwl('k2n')}",
           f"Cser_p outp 0 {SERIALIZER}", f"Cser_n outn 0 {SERIALIZER}", "Cw_outp outp 0 {cwire}",
           "Cw_outn outn 0 {cwire}"]
    text = driven_deck(header, "Alom outbuf, charge kicks (noise budget)", els, src, BUF_NETS, schedule,
                       mid(3) + 0.15e-9, mid(nedges) + 0.15e-9, ["k2p", "k2n", "outp", "outn"], "buf", tmax="2p")
    meta = dict(els=els, kind="buf", mid=mid, offsets=offsets, e0=e0, nets=BUF_NETS, p=P_BUF, vdd=vdd)
    return text, meta


def read_driven(folder, tag, meta):
    """h of each kicked net for the driven decks' outputs (ref: r = rp-rn, c = rclk; buf: o = outp-outn
    beyond k2p-k2n), on the offsets grid, and the bias points over the window."""
    raw = read_raw(folder / f"{tag}_kick.raw")
    if not KEEP_RAW:
        (folder / f"{tag}_kick.raw").unlink()
    t = raw["time"]
    if meta["kind"] == "ref":
        outs = {"r": crossings(t, raw["rp"] - raw["rn"]), "c": crossings(t, raw["rclk"], meta["vdd"] / 2)}
    else:
        ci = crossings(t, raw["k2p"] - raw["k2n"])
        co = crossings(t, raw["outp"] - raw["outn"])
        # the output crossing of each input crossing: the first one after it
        j = np.searchsorted(co, ci)
        ok = j < len(co)
        outs = {"o": np.full(len(ci), np.nan)}
        outs["o"][ok] = co[j[ok]] - ci[ok]
        outs["o_in"] = ci
    mid, offsets, e0, p = meta["mid"], meta["offsets"], meta["e0"], meta["p"]
    h = {k: {} for k in (("r", "c") if meta["kind"] == "ref" else ("o",))}
    for k in h:
        if meta["kind"] == "ref":
            cr = outs[k]
            times_of = lambda e: cr[np.argmin(np.abs(cr - mid(e) - 20e-12))]
            base = np.mean([times_of(e) - mid(e) for e in (1, 2, 3)])
            delay = lambda e: times_of(e) - mid(e) - base
        else:
            ci, d = outs["o_in"], outs["o"]
            idx = lambda e: int(np.argmin(np.abs(ci - mid(e))))
            base = np.mean([d[idx(e)] for e in (1, 2, 3)])
            delay = lambda e: d[idx(e)] - base
        for i, (net, q) in enumerate(meta["nets"]):
            h[k][net] = np.array([delay(e0 + i * p + j) / q for j in range(p)])
        # the window must hold the whole edge: each end's sensitivity under a tenth of the peak
        peak = max(np.abs(v).max() for v in h[k].values())
        ends = max(max(abs(v[0]), abs(v[-1])) for v in h[k].values())
        if ends > 0.1 * peak:
            raise Failed(f"{tag}: the kicks' window {meta['offsets'][0] * 1e12:.0f} to "
                         f"{meta['offsets'][-1] * 1e12:.0f} ps misses part of the edge ({k}: {ends / peak:.2f} of the peak at an end)")
    nom = read_raw(folder / f"{tag}_nom.raw")
    nets = nets_of([e for e in meta["els"] if e.kind == "N"])
    pts = sample_nets(nom, nets, mid(2) + offsets)
    return dict(h=h, theta=offsets, dtheta=offsets[1] - offsets[0], points=pts)


def driven_noise(els, driven, sw, af):
    """Per-edge white covariance and flicker matrix of the driven outputs (ordered r, c or o)."""
    keys = list(driven["h"])
    dtheta = driven["dtheta"]
    m = len(keys)
    cov, flm = np.zeros((m, m)), np.zeros((m, m))
    for e in els:
        if e.kind != "N":
            continue
        d, _, s, _ = e.nodes
        ws = []
        for k in keys:
            hk = driven["h"][k]
            ws.append(hk.get(s, 0 * driven["theta"]) - hk.get(d, 0 * driven["theta"]))
        ws = np.array(ws)
        cov += (ws * sw[e.name] / 2) @ ws.T * dtheta
        cvec = (ws * np.sqrt(af[e.name])).sum(axis=1) * dtheta
        flm += np.outer(cvec, cvec)
    return cov, flm


def gate_loads(els, net, points):
    """Copies of the devices gated by `net`, their other terminals held at their mean voltages: the
    load on a control net for its .noise."""
    lines = []
    for e in els:
        if e.kind == "N" and e.nodes[1] == net and e.name.startswith("Nl_"):
            d, g, s, b = e.nodes
            lv = []
            for k, term in (("d", d), ("s", s), ("b", b)):
                v = 0.0 if term == "0" else float(np.mean([p[term] for p in points]))
                lines.append(f"V{k}_{e.name[1:]} {k}_{e.name[1:]} 0 {v:.6g}")
                lv.append(f"{k}_{e.name[1:]}")
            lines.append(" ".join((e.name, lv[0], net, lv[1], lv[2], e.model) + e.params))
    return lines


def dc_noise_decks(header, subs, vdd, tap, kp, els, ring_pts):
    """.noise of nbias (the bias cell), of vti (rdac_int at the operating tap into lpf_int) with its .ac
    from the string's supply, and of vtp (rdac_prop at kp, lpf_prop, pmux on its upper half)."""
    decks = {}
    fr = "dec 10 1e3 1e10"
    b = flatten(subs, "bias", ["nbias", "vdd", "0"], "b_")
    lines = deck_head("Alom bias, noise at nbias", header, b) + [f"Vvdd vdd 0 {vdd}", "Vdum ndum 0 dc 0 ac 1",
                                                               "Rdum ndum 0 1 noisy=0", "Cw_nbias nbias 0 {cwire}"]
    lines += gate_loads(els, "nbias", ring_pts)
    lines += [".control", f"noise v(nbias) vdum {fr}", "setplot previous", "write dc_nb.raw onoise_spectrum",
              "echo deck_done", ".endc", ".end"]
    decks["dc_nb"] = "\n".join(lines) + "\n"
    k = int(min(66, max(0, round(tap))))
    sel = [f"s{i}" for i in range(67)]
    r = flatten(subs, "rdac_int", sel + ["rout", "vdd", "0"], "ri_") + flatten(subs, "lpf_int", ["rout", "vti", "0"], "li_")
    lines = deck_head("Alom rdac_int and lpf_int, noise and transfer at vti", header, r)
    lines += [f"Vvdd vdd 0 dc {vdd} ac 1"] + [f"V{s} {s} 0 {vdd if i == k else 0}" for i, s in enumerate(sel)]
    lines += gate_loads(els, "vti", ring_pts)
    lines += [".control", f"noise v(vti) vvdd {fr}", "setplot previous", "write dc_vti.raw onoise_spectrum",
              "destroy all", f"ac {fr}", "write dc_vti_ac.raw v(vti)", "echo deck_done", ".endc", ".end"]
    decks["dc_vti"] = "\n".join(lines) + "\n"
    ups = [f"up{i}" for i in range(16)]
    dns = [f"dn{i}" for i in range(16)]
    p = flatten(subs, "rdac_prop", ups + dns + ["oup", "odn", "vdd", "0"], "rp_")
    p += flatten(subs, "lpf_prop", ["oup", "pa", "0"], "lpa_") + flatten(subs, "lpf_prop", ["odn", "pb", "0"], "lpb_")
    p += flatten(subs, "pmux", ["pa", "pb", "s", "vtp", "vdd", "0"], "pm_")
    lines = deck_head("Alom rdac_prop, lpf_prop and pmux, noise at vtp", header, p)
    lines += [f"Vvdd vdd 0 {vdd}", f"Vs s 0 {vdd}", "Vdum ndum 0 dc 0 ac 1", "Rdum ndum 0 1 noisy=0"]
    lines += [f"V{u} {u} 0 {vdd if i == kp else 0}" for i, u in enumerate(ups)]
    lines += [f"V{u} {u} 0 {vdd if i == kp else 0}" for i, u in enumerate(dns)]
    lines += gate_loads(els, "vtp", ring_pts)
    lines += [".control", f"noise v(vtp) vdum {fr}", "setplot previous", "write dc_vtp.raw onoise_spectrum",
              "echo deck_done", ".endc", ".end"]
    decks["dc_vtp"] = "\n".join(lines) + "\n"
    return decks


def read_dc_noise(folder, vdd, tap):
    out = {}
    nb = read_raw(folder / "dc_nb.raw")
    f = np.real(nb["frequency"])
    s_nb = np.real(nb["onoise_spectrum"]) ** 2
    low = f <= 1e6
    out["nb_w"], out["nb_a"] = fit_noise(f[(f >= 1e7) & (f <= 1e9)], s_nb[(f >= 1e7) & (f <= 1e9)])[0], \
        fit_noise(f[low], s_nb[low])[1]
    out["nb_rms"] = math.sqrt(integrate.trapezoid(s_nb, f))
    vti = read_raw(folder / "dc_vti.raw")
    out["f"] = np.real(vti["frequency"])
    out["s_vti"] = np.real(vti["onoise_spectrum"]) ** 2
    out["vti_rms"] = math.sqrt(integrate.trapezoid(out["s_vti"], out["f"]))
    ac = read_raw(folder / "dc_vti_ac.raw")
    k = int(min(66, max(0, round(tap))))
    resp = ac["vti"] / ((k + 1) / 68)
    out["p1"], out["p2"] = fit_poles(np.real(ac["frequency"]), resp)
    vtp = read_raw(folder / "dc_vtp.raw")
    out["s_vtp"] = np.interp(out["f"], np.real(vtp["frequency"]), np.real(vtp["onoise_spectrum"]) ** 2)
    out["vtp_rms"] = math.sqrt(integrate.trapezoid(out["s_vtp"], out["f"]))
    return out


# main
def reset_gains():
    """(ki_man, ki_trk, kp) reset values from alom_logic's parameter defaults"""
    import re
    text = (ROOT / "rtl" / "alom_logic.sv").read_text()
    found = {m[1]: int(m[2]) for m in re.finditer(r"parameter\s+int\s+unsigned\s+(RST_\w+)\s*=\s*(\d+)", text)}
    missing = [k for k in ("RST_KI_MAN", "RST_KI_TRK", "RST_KP") if k not in found]
    if missing:
        raise Failed(f"no {', '.join(missing)} default in rtl/alom_logic.sv")
    return found["RST_KI_MAN"], found["RST_KI_TRK"], found["RST_KP"]


def main():
    parser = argparse.ArgumentParser(
        description="Alom's noise budget: random jitter from 10 kHz to 100 MHz at 5.0 GHz (row random_jitter).")
    parser.add_argument("--band", type=int, default=BAND_DEFAULT)
    parser.add_argument("--tap", type=float, default=TAP_DEFAULT)
    parser.add_argument("--no-tune", action="store_true", help="keep the tap as given (no secant for 5.0 GHz)")
    parser.add_argument("--dir", default="")
    parser.add_argument("--cycles", type=int, default=SIM_CYCLES)
    parser.add_argument("--gains", type=int, nargs=3, metavar=("KI_MAN", "KI", "KP"),
                        help="tracking gains instead of the register reset values: step ki_man 2^ki LSB, kp")
    parser.add_argument("--memory", type=float, default=0.0, help="the replacement's memory (share)")
    parser.add_argument("--measured", default="", help="measured.json of an earlier run: the loop only, no decks")
    parser.add_argument("--parallel", type=int, default=1, help="ngspice processes at a time")
    args = parser.parse_args()
    try:
        gains = tuple(args.gains) if args.gains else reset_gains()
    except Failed as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        sys.exit(1)
    if args.measured:
        folder = pathlib.Path(args.dir or pathlib.Path(args.measured).parent)
        out = propagate(load_measured(args.measured), folder, gains, memory=args.memory, cycles=args.cycles)
        report(out["figures"], folder)
        return
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not os.environ.get("SIGNOFF_VDD"):
        raise SystemExit("set SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD (and SIGNOFF_DIR), as signoff does")
    folder = pathlib.Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/noise") / "noise"
    try:
        out = budget(header, netlist, folder, float(os.environ["SIGNOFF_VDD"]), gains, band=args.band, tap=args.tap,
                     memory=args.memory, tune=not args.no_tune, cycles=args.cycles, parallel=args.parallel)
    except Failed as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        sys.exit(1)
    report(out["figures"], folder)


def report(figures, folder):
    """print the figures as `name = number` lines and keep them in folder/figures.txt"""
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    print("\n".join(lines), flush=True)
    (pathlib.Path(folder) / "figures.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

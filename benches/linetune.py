import concurrent.futures
import os
import pathlib
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LINE = os.path.join(ROOT, "parents", "line.sp")

NBANDS = 16
NTAPS = 67          # integral taps 0..66
SETTLE = 0.55e-9    # bias start-up from zero and the ring's first cycles, left out of the measurement
CYCLES = 3.0        # periods after SETTLE at the expected frequency (3 rising edges at 0.85 x it)
TMAX = 2.5e-12      # largest time step; a point's own is at most a 50th of its expected period
RETRY_TMAX = (2.0e-12, 1.6e-12, 1.2e-12)  # runs that stopped on a collapsed step
T_REF = 3.2e-9
REF_RISE = 0.1e-9   # the sampler decides once before en rises
# the parent's own nets that these decks hold (parents/alom_analog.sp's wire load)
WIRED = ("rp", "rn", "nbias", "ap", "an", "k1p", "k1n", "k2p", "k2n", "bbn", "lclk")


# both strings drive only gates, so an ideal source at a tap's level stands for the string. Integral tap k
# of 0..66 is at (k + 1) / 68 vdd and proportional tap j at vdd (97 + j) / 225.
def vti_tap(k, vdd):
    return (k + 1) / 68.0 * vdd


def vtp_tap(j, vdd):
    return vdd * (97 + j) / 225.0


def header_vdd(header):
    """vdd of the corner, from $SIGNOFF_VDD or the header's .param vdd"""
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    for line in open(header):
        low = line.strip().lower()
        if low.startswith(".param"):
            for tok in low.replace(",", " ").split():
                if tok.startswith("vdd="):
                    return float(tok[4:])
    raise RuntimeError("no vdd in %s" % header)


def loads(vdd, supply="vdd", reference=True):
    """deck lines of the blocks the line drives, wired as in alom_analog, in count mode (ring free,
    replacement paused); without reference the reference is held low"""
    if reference:
        lo, hi = REF_RISE - 10e-12, T_REF / 2 - 20e-12
        ref = "Vref refsrc 0 pulse(0 %g %.4gp 20p 20p %.4gp %.4gp)" % (vdd, lo * 1e12, hi * 1e12, T_REF * 1e12)
    else:
        ref = "Vref refsrc 0 0"
    lines = [ref, "Rref refsrc ref 50",
             "Xrx ref rp rn rclk lclk %s 0 ref_rx" % supply,
             "Xdiv k1p k1n n0 n1 rep_en ld sel dv %s 0 tspc_div" % supply,
             "Xpd rclk ap an bb bbn %s 0 bbpd" % supply,
             "Xob k2p k2n outp outn %s 0 outbuf" % supply,
             "Cser_p outp 0 20f", "Cser_n outn 0 20f",  # the serializer input
             # N = 14 + {n1,n0} = 16, the counter's en low (sel low), ld low
             "Vn0 n0 0 0", "Vn1 n1 0 %g" % vdd, "Vrep rep_en 0 0", "Vld ld 0 0"]
    lines += ["Cw_%s %s 0 {cwire}" % (net, net) for net in WIRED]
    return lines


def deck(header, netlist, vdd, points, tag, seed=None):
    """deck running the loaded free line once for each point (band, vti, vtp, tstop[, tmax]), writing
    tag_N.dat; a seed gives 12 mV mismatch"""
    lines = ["* Alom line, free-running in count mode: en = 1, sel from the counter (low), the blocks it drives"]
    if seed is not None:
        # set the seed before the header. ngspice keeps the first .option seed, and the header sets one.
        lines.append(".option seed=%d" % seed)
    lines += [".include %s" % header,
              ".include %s" % netlist,
              ".include %s" % LINE]
    if seed is not None:
        lines.append(".param vt_sigma=12m")
    lines += [
        # rshunt because at ff (-40 C) the off devices leak too little for the DC solver (NaN in the
        # held ring's operating point). 1 Gohm from every node changes nothing else.
        ".options method=trap rshunt=1e9",
        "Vvdd vdd 0 {vdd}",
        "Xbias nbias vdd 0 bias",
        "Xline rp rn sel en vti vtp b0 b1 b2 b3 nbias ap an k1p k1n k2p k2n vdd 0 line",
        # en rises after the bias starts, so the ring starts from a defined edge
        "Ven en 0 pwl(0 0 0.25n 0 0.27n {vdd})",
        # string taps
        "Vvti vti 0 0", "Vvtp vtp 0 0",
        "Vb0 b0 0 0", "Vb1 b1 0 0", "Vb2 b2 0 0", "Vb3 b3 0 0"]
    lines += loads(vdd)
    lines += [".control"]
    for n, p in enumerate(points):
        band, vti, vtp, tstop = p[:4]
        tmax = p[4] if len(p) > 4 else TMAX
        for b in range(4):
            lines.append("alter vb%d dc=%.6f" % (b, vdd if (band >> b) & 1 else 0.0))
        lines.append("alter vvti dc=%.6f" % vti)
        lines.append("alter vvtp dc=%.6f" % vtp)
        # uic, as start-up from zero is the test
        lines.append("tran 1p %dp 0 %.4g uic" % (round(tstop * 1e12), tmax))
        lines.append("wrdata %s_%d.dat v(ap,an)" % (tag, n))
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def rising(t, v):
    """rising zero crossings of v, linearly interpolated"""
    i = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def measure(path, tstop):
    """frequency (GHz) of the wave in path after SETTLE; raises Stopped, TooSlow, or RuntimeError when
    the window's halves differ by more than 1 %"""
    if not os.path.exists(path):
        raise Stopped("%s: no data (the run failed)" % os.path.basename(path))
    a = np.loadtxt(path, ndmin=2)
    t, v = a[:, 0], a[:, 1]
    if t[-1] < tstop - 0.5e-12:
        raise Stopped("%s: stopped at %.4g s of %.4g s" % (os.path.basename(path), t[-1], tstop))
    c = rising(t, v)
    c = c[c > SETTLE]
    if len(c) < 3:
        raise TooSlow("%s: %d rising edges after start-up, too few" % (os.path.basename(path), len(c)),
                      (len(c) + 1) / (tstop - SETTLE) / 1e9)
    f = (len(c) - 1) / (c[-1] - c[0])
    h = len(c) // 2
    f1 = h / (c[h] - c[0])
    f2 = (len(c) - 1 - h) / (c[-1] - c[h])
    if abs(f1 - f2) > 0.01 * f:
        raise RuntimeError("%s: not settled (%.4g vs %.4g GHz)" % (os.path.basename(path), f1 / 1e9, f2 / 1e9))
    return f / 1e9


class Stopped(RuntimeError):
    """a run with no data, or one that ended before its stop time"""


class TooSlow(RuntimeError):
    """a run with fewer than 3 periods after start-up; bound_ghz is above its frequency"""

    def __init__(self, message, bound_ghz):
        super().__init__(message)
        self.bound_ghz = bound_ghz


def tstop_for(f_ghz):
    """stop time (s, whole ps) for a run at about f_ghz or more"""
    return round((SETTLE + CYCLES / (f_ghz * 1e9)) * 1e12) * 1e-12


def tmax_for(f_ghz):
    """largest time step for a run at about f_ghz, 50 a cycle and at most TMAX"""
    return min(TMAX, 1.0 / (50 * f_ghz * 1e9))


def split(count, parts):
    """indices 0..count-1 dealt to at most parts lists, back and forth (0 1 2 2 1 0 ...), so that each
    list takes points from the whole sweep"""
    parts = max(1, min(parts, count))
    out = [[] for _ in range(parts)]
    for n in range(count):
        k, j = divmod(n, parts)
        out[j if k % 2 == 0 else parts - 1 - j].append(n)
    return out


def _spiceinit(folder):
    init = ("set num_threads=1\nset ng_nomodcheck\n"
            "osdi %s/asap7/models/osdi/bsimcmg.osdi\n" % os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = os.path.join(folder, ".spiceinit")
    # write it only when it differs, so that parallel runs in one folder never see it truncated.
    if not os.path.exists(path) or open(path).read() != init:
        with open(path, "w") as f:
            f.write(init)


def run(header, netlist, folder, points, tag, seed=None, keep=False, slow=None, retry=0, parallel=1):
    """frequencies (GHz) of the points (band, vti, vtp, tstop[, tmax]), run in one ngspice process, or
    split (split()) over up to parallel processes side by side, tagged tag_s0, tag_s1 ...; slow takes
    the indices of points too slow for their stop time (frequency None), else those raise"""
    os.makedirs(folder, exist_ok=True)
    if parallel > 1 and len(points) > 1:
        return _run_split(header, netlist, folder, points, tag, seed, keep, slow, parallel)
    vdd = header_vdd(header)
    for n in range(len(points)):
        p = os.path.join(folder, "%s_%d.dat" % (tag, n))
        if os.path.exists(p):
            os.remove(p)
    with open(os.path.join(folder, tag + ".sp"), "w") as f:
        f.write(deck(header, netlist, vdd, points, tag, seed))
    _spiceinit(folder)
    with open(os.path.join(folder, tag + ".log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", tag + ".sp"], cwd=folder, stdout=log,
                           stderr=subprocess.STDOUT)
    text = open(os.path.join(folder, tag + ".log"), errors="replace").read()
    failed = r.returncode != 0 or "aborted" in text
    out, stopped = [], []
    for n, p in enumerate(points):
        path = os.path.join(folder, "%s_%d.dat" % (tag, n))
        try:
            out.append(measure(path, p[3]))
        except Stopped:
            stopped.append(n)
            out.append(None)
        except TooSlow:
            if slow is None:
                raise
            slow.append(n)
            out.append(None)
        finally:
            if not keep and os.path.exists(path):
                os.remove(path)
    if failed and not stopped:
        raise RuntimeError("%s: ngspice failed (see %s.log)" % (tag, tag))
    if stopped:
        # collapsed time step (the loaded line's start at ff), so run those points at a shorter step
        if retry >= len(RETRY_TMAX):
            raise RuntimeError("%s: ngspice stopped early at points %s (see %s.log)" % (tag, stopped, tag))
        again = [tuple(points[n][:4]) + (min((RETRY_TMAX[retry],) + tuple(points[n][4:5])),) for n in stopped]
        more = []
        redo = run(header, netlist, folder, again, "%s_r%d" % (tag, retry + 1), seed, keep, more, retry + 1)
        for k, (n, f) in enumerate(zip(stopped, redo)):
            if k in more:
                if slow is None:
                    raise TooSlow("%s: point %d too slow for its stop time" % (tag, n), 0.0)
                slow.append(n)
            out[n] = f
    return out


def _run_split(header, netlist, folder, points, tag, seed, keep, slow, parallel):
    """run()'s points over split()'s processes side by side; each point's transient starts alone (uic)"""
    _spiceinit(folder)
    parts = split(len(points), parallel)
    slows = [[] for _ in parts]
    with concurrent.futures.ThreadPoolExecutor(len(parts)) as pool:
        jobs = [pool.submit(run, header, netlist, folder, [points[n] for n in part], "%s_s%d" % (tag, j), seed, keep,
                            None if slow is None else slows[j]) for j, part in enumerate(parts)]
        found = [job.result() for job in jobs]
    out = [None] * len(points)
    for part, f in zip(parts, found):
        for n, g in zip(part, f):
            out[n] = g
    if slow is not None:
        slow.extend(sorted(part[k] for part, s in zip(parts, slows) for k in s))
    return out


def tune(header, netlist, folder, target_ghz=5.0, f_guess_ghz=None):
    """(band, tap, f_ghz) nearest target_ghz, nominal devices and vtp at vdd/2; sets tune.bracket to
    the taps below and above (one None beyond the band) and tune.points to every frequency measured"""
    vdd = header_vdd(header)
    vtp = vdd / 2
    ts = tstop_for(0.6 * (f_guess_ghz or target_ghz))
    cache, bounds = {}, set()
    count = [0]
    # measured frequencies only, no bounds
    tune.points = {}

    def f(band, tap):
        if (band, tap) not in cache:
            count[0] += 1
            try:
                cache[(band, tap)] = run(header, netlist, folder, [(band, vti_tap(tap, vdd), vtp, ts)],
                                         "tune_%d" % count[0])[0]
            except TooSlow as slow:
                # the stop time suits 0.6 x the target, so a slow band (at ss) gives too few periods.
                # that is all the search needs, and the bound stands for its frequency.
                if slow.bound_ghz >= target_ghz:
                    raise
                cache[(band, tap)] = slow.bound_ghz
                bounds.add((band, tap))
        return cache[(band, tap)]

    # band (frequency falls with the code)
    lo, hi = 0, NBANDS - 1
    if f(hi, 33) >= target_ghz:
        band = hi
    elif f(lo, 33) < target_ghz:
        band = lo
    else:
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if f(mid, 33) >= target_ghz:
                lo = mid
            else:
                hi = mid
        band = lo if abs(f(lo, 33) - target_ghz) <= abs(f(hi, 33) - target_ghz) else hi
    # tap (frequency rises with it)
    if f(band, 0) >= target_ghz:
        tune.bracket = (None, (band, 0, f(band, 0)))
        return band, 0, f(band, 0)
    if f(band, NTAPS - 1) < target_ghz:
        tune.bracket = ((band, NTAPS - 1, f(band, NTAPS - 1)), None)
        return band, NTAPS - 1, f(band, NTAPS - 1)
    lo, hi = 0, NTAPS - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if f(band, mid) >= target_ghz:
            hi = mid
        else:
            lo = mid
    tune.bracket = ((band, lo, f(band, lo)), (band, hi, f(band, hi)))
    tune.points = {key: value for key, value in cache.items() if key not in bounds}
    best = min(tune.bracket, key=lambda x: abs(x[2] - target_ghz))
    return best


tune.bracket = None
tune.points = {}


def bench_env(bench):
    """(header, netlist, run folder) that signoff gives a command bench"""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit(f"run it through signoff (signoff sim signoff/alom.toml {bench} --corner ...)")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or f"build/{bench}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder

"""The free-running line loaded by the blocks it drives, and the band and tap for a frequency."""
import os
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
REF_RISE = 0.1e-9   # the reference's first rising edge (50 % point): the sampler decides once before en rises
# the parent's own nets that these decks hold (parents/alom_analog.sp's wire load)
WIRED = ("rp", "rn", "nbias", "ap", "an", "k1p", "k1n", "k2p", "k2n", "bbn")


# both strings are ideal resistors into gates (no DC current), so an ideal source at a tap's level is what
# the string gives: integral tap k of 0..66 at (k + 1) / 68 vdd, proportional tap j at vdd (97 + j) / 225
def vti_tap(k, vdd):
    return (k + 1) / 68.0 * vdd


def vtp_tap(j, vdd):
    return vdd * (97 + j) / 225.0


def header_vdd(header):
    """vdd of the corner: $SIGNOFF_VDD, else the header's .param vdd."""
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
    """The blocks that the line drives in the product, wired as in parents/alom_analog.sp, in count mode
    (ring free, replacement paused): ref_rx on the mux's b inputs and the sampler's clock, tspc_div
    clocked by k1p/k1n counting at N = 16 with its en (rep_en) low, bbpd on ap/an, outbuf on k2p/k2n into
    the serializer's 20 fF a side; the wire load of the parent's nets. reference: the 312.5 MHz reference
    through 50 ohm with 20 ps edges, rising first at REF_RISE; else held low (rclk low, rp/rn static)."""
    if reference:
        lo, hi = REF_RISE - 10e-12, T_REF / 2 - 20e-12
        ref = "Vref refsrc 0 pulse(0 %g %.4gp 20p 20p %.4gp %.4gp)" % (vdd, lo * 1e12, hi * 1e12, T_REF * 1e12)
    else:
        ref = "Vref refsrc 0 0"
    lines = [ref, "Rref refsrc ref 50",
             "Xrx ref rp rn rclk %s 0 ref_rx" % supply,
             "Xdiv k1p k1n n0 n1 rep_en ld sel dv %s 0 tspc_div" % supply,
             "Xpd rclk ap an bb bbn %s 0 bbpd" % supply,
             "Xob k2p k2n outp outn %s 0 outbuf" % supply,
             "Cser_p outp 0 20f", "Cser_n outn 0 20f",  # the serializer input
             # N = 14 + {n1,n0} = 16, the counter's en low (sel low), ld low
             "Vn0 n0 0 0", "Vn1 n1 0 %g" % vdd, "Vrep rep_en 0 0", "Vld ld 0 0"]
    lines += ["Cw_%s %s 0 {cwire}" % (net, net) for net in WIRED]
    return lines


def deck(header, netlist, vdd, points, tag, seed=None):
    """A deck that runs the loaded free line (loads()) once for each point (band, vti, vtp, tstop[, tmax])
    and writes v(ap) - v(an) to tag_N.dat. seed None: nominal devices; else 12 mV mismatch with that
    seed."""
    lines = ["* Alom line, free-running in count mode: en = 1, sel from the counter (low), the blocks it drives"]
    if seed is not None:
        # before the header: ngspice keeps the first .option seed, and the header sets one
        lines.append(".option seed=%d" % seed)
    lines += [".include %s" % header,
              ".include %s" % netlist,
              ".include %s" % LINE]
    if seed is not None:
        lines.append(".param vt_sigma=12m")
    lines += [
        # rshunt: at ff (-40 C) the off devices' leakage is too small for the DC solver (NaN in
        # the operating point of the held ring); 1 Gohm from every node changes nothing else.
        ".options method=trap rshunt=1e9",
        "Vvdd vdd 0 {vdd}",
        "Xbias nbias vdd 0 bias",
        "Xline rp rn sel en vti vtp b0 b1 b2 b3 nbias ap an k1p k1n k2p k2n vdd 0 line",
        # en rises once the bias has started: the ring starts from a defined edge
        "Ven en 0 pwl(0 0 0.25n 0 0.27n {vdd})",
        # the string taps: ideal sources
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
        # uic: the held ring's operating point is not needed, and start-up from zero is the test
        lines.append("tran 1p %dp 0 %.4g uic" % (round(tstop * 1e12), tmax))
        lines.append("wrdata %s_%d.dat v(ap,an)" % (tag, n))
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def rising(t, v):
    """Rising zero crossings of v, linearly interpolated."""
    i = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def measure(path, tstop):
    """Frequency in GHz of the wave in path after SETTLE; raises if the run stopped early, if
    there are fewer than 2 periods, or if the two halves of the window differ by more than 1 %."""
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
    """A run with no data, or one that ended before its stop time."""


class TooSlow(RuntimeError):
    """A run too slow for its stop time: fewer than 3 periods after start-up. bound_ghz is above its
    frequency."""

    def __init__(self, message, bound_ghz):
        super().__init__(message)
        self.bound_ghz = bound_ghz


def tstop_for(f_ghz):
    """Stop time for a run whose frequency is about f_ghz (or more), whole picoseconds."""
    return round((SETTLE + CYCLES / (f_ghz * 1e9)) * 1e12) * 1e-12


def tmax_for(f_ghz):
    """Largest time step for a run at about f_ghz: 50 steps a cycle, at most TMAX."""
    return min(TMAX, 1.0 / (50 * f_ghz * 1e9))


def run(header, netlist, folder, points, tag, seed=None, keep=False, slow=None, retry=0):
    """Runs the points (band, vti, vtp, tstop[, tmax]) in one ngspice process in folder; returns the
    frequencies in GHz. The ngspice output is kept in folder/tag.log. slow: a list that takes the
    indices of the points too slow for their stop time (their frequency None); else those raise."""
    os.makedirs(folder, exist_ok=True)
    vdd = header_vdd(header)
    for n in range(len(points)):
        p = os.path.join(folder, "%s_%d.dat" % (tag, n))
        if os.path.exists(p):
            os.remove(p)
    with open(os.path.join(folder, tag + ".sp"), "w") as f:
        f.write(deck(header, netlist, vdd, points, tag, seed))
    init = ("set num_threads=1\nset ng_nomodcheck\n"
            "osdi %s/asap7/models/osdi/bsimcmg.osdi\n" % os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = os.path.join(folder, ".spiceinit")
    # written only when it differs: runs in parallel in one folder must not see it truncated
    if not os.path.exists(path) or open(path).read() != init:
        with open(path, "w") as f:
            f.write(init)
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
        # a collapsed time step (the loaded line's start at ff): those points again at a shorter step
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


def tune(header, netlist, folder, target_ghz=5.0, f_guess_ghz=None):
    """Band and integral tap for target_ghz: nominal devices, vtp at mid-window (vdd/2).
    A binary search over the bands at mid tap (33), the neighbour nearer the target, then a
    binary search over the taps. Returns (band, tap, f_ghz) for the tap nearest the target, and
    sets tune.bracket = ((band, tap_below, f_below), (band, tap_above, f_above)) (one side may be
    None when the target lies beyond the band's taps)."""
    vdd = header_vdd(header)
    vtp = vdd / 2
    ts = tstop_for(0.6 * (f_guess_ghz or target_ghz))
    cache, bounds = {}, set()
    count = [0]
    # every frequency measured (not a bound of a slow run): {(band, tap): f_ghz}, for the loop bench's
    # model of run B
    tune.points = {}

    def f(band, tap):
        if (band, tap) not in cache:
            count[0] += 1
            try:
                cache[(band, tap)] = run(header, netlist, folder, [(band, vti_tap(tap, vdd), vtp, ts)],
                                         "tune_%d" % count[0])[0]
            except TooSlow as slow:
                # the stop time is set for 0.6 x the target: a slow band (at ss) gives too few periods,
                # which is all the search needs to know; the bound stands for its frequency
                if slow.bound_ghz >= target_ghz:
                    raise
                cache[(band, tap)] = slow.bound_ghz
                bounds.add((band, tap))
        return cache[(band, tap)]

    # frequency falls with the band code: find the last band whose mid-tap frequency >= target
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
    # frequency rises with the tap: bracket the target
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

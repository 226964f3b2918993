"""Measures of the ripple bench: output periods, realigned period deviations, quasi-static periods."""
import pathlib
import sys

import numpy as np
from scipy import integrate, signal

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from loopdeck import crossings  # noqa: E402,F401  (the project's one edge finder)


def periods(t, v, after=0.0, level=0.0, hysteresis=0.1):
    """(edges, periods): the rising crossings of v through level after time `after`, and the
    differences of consecutive ones."""
    edges = crossings(np.asarray(t), np.asarray(v), level, hysteresis=hysteresis)
    edges = edges[edges > after]
    return edges, np.diff(edges)


def realigned(own, n=16):
    """The output's period deviations when the ring is realigned every n periods.

    own: the ring's own period deviations from the locked mean, in consecutive blocks of n, each block
    starting at a replaced edge (a 1-D array whose length is a multiple of n, or an array of shape
    (blocks, n)). In each block the first n - 1 deviations stand and the last is replaced by minus their
    sum (the ring's own nth period never ends: the reference's edge comes first). Returns an array of
    shape (blocks, n); every block sums to zero."""
    own = np.asarray(own, dtype=float)
    if own.ndim == 1:
        if len(own) % n:
            raise ValueError(f"{len(own)} periods are not whole blocks of {n}")
        own = own.reshape(-1, n)
    if own.ndim != 2 or own.shape[1] != n or own.shape[0] == 0:
        raise ValueError(f"own periods of shape {own.shape} are not blocks of {n}")
    out = own.copy()
    out[:, -1] = -own[:, :-1].sum(axis=1)
    return out


def deviation_stats(dev):
    """Figures of an array of realigned deviations (blocks, n): rms and peak over every period (the
    replaced ones included), and the rms and peak of the ring's own periods and of the replaced ones."""
    dev = np.asarray(dev, dtype=float)
    own, rep = dev[:, :-1], dev[:, -1]
    return {"rms": float(np.sqrt(np.mean(dev ** 2))), "peak": float(np.max(np.abs(dev))),
            "own_rms": float(np.sqrt(np.mean(own ** 2))), "own_peak": float(np.max(np.abs(own))),
            "rep_rms": float(np.sqrt(np.mean(rep ** 2))), "rep_peak": float(np.max(np.abs(rep)))}


def interval_means(t, v, edges):
    """The mean of v over each interval [edges[j], edges[j + 1]], v piecewise linear between its points."""
    t, v, edges = np.asarray(t, float), np.asarray(v, float), np.asarray(edges, float)
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError("the intervals reach beyond the waveform")
    # the edges as points of their own, so the trapezoid integral is exact for a piecewise linear v
    tt = np.union1d(t, edges)
    cum = integrate.cumulative_trapezoid(np.interp(tt, t, v), tt, initial=0.0)
    at = cum[np.searchsorted(tt, edges)]
    return np.diff(at) / np.diff(edges)


def quasi_static(t, v, edges, k_s_per_v):
    """The ring's own period deviations when each period follows the tuning voltage v(t) averaged over
    that period: k * (mean of v over the period - the mean of those means). edges: the period
    boundaries; k: the line's period sensitivity (s/V)."""
    means = interval_means(t, v, edges)
    return k_s_per_v * (means - means.mean())


def mean_period(edges, lo, hi):
    """The mean period of the edges within [lo, hi] (first to last edge over their count)."""
    inside = edges[(edges >= lo) & (edges <= hi)]
    if len(inside) < 3:
        raise ValueError(f"{len(inside)} edges in [{lo:.4g}, {hi:.4g}] s: too few for a period")
    return (inside[-1] - inside[0]) / (len(inside) - 1)


def step_charge(t, i, edges, before, after):
    """The charge that a step of a source's voltage draws through it, with the load running.

    t, i: the source's current; edges: the ring's edges; before = (lo, hi) a window before the step,
    after = (lo, hi) one after it. The current is integrated from the last edge in `before` to the first
    in `after` (whole periods, so what repeats every period integrates the same on both sides), less the
    steady current (leakage) of each window, averaged over whole periods, times the time between.
    Returns (charge, steady current before, steady current after). The ring's current spikes where a
    window ends leave an error of about 1e-18 C at 1 ps steps: good for the tens of aC of a 10 mV step,
    not for a steady current of 1 nA over 2 ns (the Alom line read 0.4 and 1.8 nA in two runs)."""
    t, i, edges = np.asarray(t, float), np.asarray(i, float), np.asarray(edges, float)

    def integral(lo, hi):
        inside = (t > lo) & (t < hi)
        tt = np.concatenate([[lo], t[inside], [hi]])
        return float(integrate.trapezoid(np.interp(tt, t, i), tt))

    eb = edges[(edges >= before[0]) & (edges <= before[1])]
    ea = edges[(edges >= after[0]) & (edges <= after[1])]
    if len(eb) < 2 or len(ea) < 2:
        raise ValueError("too few edges in the windows about the step")
    i_before = integral(eb[0], eb[-1]) / (eb[-1] - eb[0])
    i_after = integral(ea[0], ea[-1]) / (ea[-1] - ea[0])
    span = ea[0] - eb[-1]
    return integral(eb[-1], ea[0]) - 0.5 * (i_before + i_after) * span, i_before, i_after


def detrend(x):
    """x less its least-squares straight line over its index."""
    return signal.detrend(np.asarray(x, float), type="linear")


def compare(direct, model):
    """How two arrays of realigned deviations of the same periods agree: each one's rms, the ratio of
    the direct's to the model's, and the largest difference of any one period."""
    direct, model = np.asarray(direct, float), np.asarray(model, float)
    if direct.shape != model.shape:
        raise ValueError(f"shapes differ: {direct.shape} and {model.shape}")
    rd, rm = float(np.sqrt(np.mean(direct ** 2))), float(np.sqrt(np.mean(model ** 2)))
    return {"direct_rms": rd, "model_rms": rm, "ratio": rd / rm if rm > 0 else float("inf"),
            "max_diff": float(np.max(np.abs(direct - model)))}

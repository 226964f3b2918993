import pathlib
import sys

import numpy as np
from scipy import integrate, signal

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from loopdeck import crossings  # noqa: E402,F401


def periods(t, v, after=0.0, level=0.0, hysteresis=0.1):
    """(rising crossings of v through level after `after`, their differences)"""
    edges = crossings(np.asarray(t), np.asarray(v), level, hysteresis=hysteresis)
    edges = edges[edges > after]
    return edges, np.diff(edges)


def realigned(own, n=16):
    """(blocks, n) output period deviations from the ring's own deviations `own`, realigned every n
    periods; each block's last deviation is minus the sum of the others"""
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
    """rms and peak of realigned deviations (blocks, n), over all periods, the own and the replaced ones"""
    dev = np.asarray(dev, dtype=float)
    own, rep = dev[:, :-1], dev[:, -1]
    return {"rms": float(np.sqrt(np.mean(dev ** 2))), "peak": float(np.max(np.abs(dev))),
            "own_rms": float(np.sqrt(np.mean(own ** 2))), "own_peak": float(np.max(np.abs(own))),
            "rep_rms": float(np.sqrt(np.mean(rep ** 2))), "rep_peak": float(np.max(np.abs(rep)))}


def interval_means(t, v, edges):
    """mean of piecewise linear v over each interval [edges[j], edges[j + 1]]"""
    t, v, edges = np.asarray(t, float), np.asarray(v, float), np.asarray(edges, float)
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError("the intervals reach beyond the waveform")
    # edges as points of their own, so the trapezoid integral is exact
    tt = np.union1d(t, edges)
    cum = integrate.cumulative_trapezoid(np.interp(tt, t, v), tt, initial=0.0)
    at = cum[np.searchsorted(tt, edges)]
    return np.diff(at) / np.diff(edges)


def quasi_static(t, v, edges, k_s_per_v):
    """the ring's own period deviations k (s/V) times v's mean over each period less the mean of means"""
    means = interval_means(t, v, edges)
    return k_s_per_v * (means - means.mean())


def mean_period(edges, lo, hi):
    """mean period of the edges within [lo, hi]"""
    inside = edges[(edges >= lo) & (edges <= hi)]
    if len(inside) < 3:
        raise ValueError(f"{len(inside)} edges in [{lo:.4g}, {hi:.4g}] s: too few for a period")
    return (inside[-1] - inside[0]) / (len(inside) - 1)


def step_charge(t, i, edges, before, after):
    """(charge, steady current before, after) drawn by a source's voltage step between the windows
    before and after, each (lo, hi), less each window's steady current"""
    # integrate over whole ring periods, so what repeats every period integrates the same on both sides.
    # the current spikes at a window's end leave about 1e-18 C at 1 ps steps, fine for the tens of aC of
    # a 10 mV step but not for a steady 1 nA over 2 ns (the line read 0.4 and 1.8 nA in two runs).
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
    """x less its least-squares straight line over its index"""
    return signal.detrend(np.asarray(x, float), type="linear")


def compare(direct, model):
    """rms of each, their ratio and the largest period difference of two realigned deviation arrays"""
    direct, model = np.asarray(direct, float), np.asarray(model, float)
    if direct.shape != model.shape:
        raise ValueError(f"shapes differ: {direct.shape} and {model.shape}")
    rd, rm = float(np.sqrt(np.mean(direct ** 2))), float(np.sqrt(np.mean(model ** 2)))
    return {"direct_rms": rd, "model_rms": rm, "ratio": rd / rm if rm > 0 else float("inf"),
            "max_diff": float(np.max(np.abs(direct - model)))}

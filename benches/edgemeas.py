import numpy as np
from scipy import interpolate, optimize, stats

import loopdeck


class Unreadable(Exception):
    """a figure cannot be read from the waveforms; the bench fails rather than guess"""


def crossings(t, v, level=0.0, rising=True, hysteresis=0.05):
    """times at which v crosses level in the given direction"""
    return loopdeck.crossings(t, v, level, rising, hysteresis)


def free_period(t, v, after):
    """mean period (s) of v's rising zero crossings after `after`"""
    edges = crossings(t, v)
    edges = edges[edges > after]
    if len(edges) < 4:
        raise Unreadable(f"{len(edges)} rising crossings after {after:.3g} s: too few for a period")
    return float(stats.linregress(np.arange(len(edges)), edges).slope)


def _nearest(times, t, within):
    if len(times) == 0:
        raise Unreadable(f"no crossing within {within:.3g} s of {t:.6g} s")
    k = int(np.argmin(np.abs(times - t)))
    if abs(times[k] - t) > within:
        raise Unreadable(f"no crossing within {within:.3g} s of {t:.6g} s")
    return float(times[k])


def cycles(w, ref_edges, vdd, guard=600e-12):
    """one record a replaced cycle, each cycle ending at one of ref_edges; w has time, ap, an, rclk, bb,
    outp and outn
      tau       the ring's own edge (ap - an rising crossing nearest the edge) minus rclk's crossing
      t_clk     rclk's crossing
      q         the sampler's decision, read 0.4 ns after rclk (1: the ring was late)
      rep_err   the output period that ends at the first output rising crossing 20 ps or more after
                the reference edge, minus the mean ordinary period
      next_err  the output period after it, minus the mean ordinary period
    ordinary periods have no end within `guard` after a reference edge"""
    t = w["time"]
    x = w["ap"] - w["an"]
    ring_up = crossings(t, x)
    clk = crossings(t, w["rclk"], vdd / 2, hysteresis=0.1 * vdd)
    out = crossings(t, w["outp"] - w["outn"])
    if len(out) < 8:
        raise Unreadable(f"the output has {len(out)} rising crossings")
    periods = np.diff(out)
    ends = out[1:]
    near = np.zeros(len(ends), bool)
    for e in ref_edges:
        near |= (ends >= e) & (ends <= e + guard)
    near |= ends <= ref_edges[0]  # the ring's start
    ordinary = periods[~near]
    if len(ordinary) < 4:
        raise Unreadable("fewer than 4 ordinary output periods")
    p0 = float(np.mean(ordinary))
    found = []
    for e in ref_edges:
        t_clk = _nearest(clk, e, 50e-12)
        t_x = _nearest(ring_up, t_clk, 100e-12)
        k_q = np.searchsorted(t, t_clk + 0.4e-9)
        if k_q >= len(t):
            raise Unreadable(f"the run ends before the decision at {t_clk:.6g} s is read")
        after = np.nonzero(out >= e + 20e-12)[0]
        if len(after) == 0 or after[0] == 0 or after[0] + 1 >= len(out):
            raise Unreadable(f"no output periods about the reference edge at {e:.6g} s")
        j = after[0]
        found.append(dict(tau=t_x - t_clk, t_clk=t_clk, q=int(w["bb"][k_q] > vdd / 2),
                          rep_err=float(out[j] - out[j - 1] - p0), next_err=float(out[j + 1] - out[j] - p0)))
    return found


def sampler_zero(taus, ds, scale):
    """(tau0, spacing of its neighbours) where the sampler's inner differential ds passes zero"""
    # regeneration saturates d towards +-scale like a tanh, so d is straightened as atanh(d / scale)
    taus, ds = np.asarray(taus, float), np.asarray(ds, float)
    if len(taus) < 2 or len(taus) != len(ds) or not (np.all(np.isfinite(taus)) and np.all(np.isfinite(ds))):
        raise Unreadable(f"sampler_zero: {len(taus)} crossings and {len(ds)} differentials, or not finite")
    if not scale > 0:
        raise Unreadable(f"sampler_zero: scale {scale}")
    order = np.argsort(taus)
    x, y = taus[order], ds[order]
    if np.any(np.diff(x) <= 0):
        raise Unreadable("sampler_zero: two records at the same crossing")
    ups = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    downs = np.nonzero((y[:-1] >= 0) & (y[1:] < 0))[0]
    if len(ups) != 1 or len(downs):
        raise Unreadable(f"the sampler's differential turns {len(ups)} times up and {len(downs)} down over the "
                         "records: no single balance")
    k = ups[0]
    line = interpolate.interp1d(x[k:k + 2], np.arctanh(np.clip(y[k:k + 2] / scale, -0.99, 0.99)))
    return float(optimize.brentq(line, x[k], x[k + 1], xtol=1e-16)), float(x[k + 1] - x[k])


def balance(records, inner=None, scale=None):
    """replaced-edge figures (ps) at the sampler's balance, the tau where decisions turn from early to
    late; with `inner` (a record key) the balance is that differential's zero"""
    recs = sorted(records, key=lambda r: r["tau"])
    taus = np.array([r["tau"] for r in recs])
    qs = np.array([r["q"] for r in recs])
    if qs.min() == qs.max():
        raise Unreadable(f"every cycle decided {'late' if qs[0] else 'early'}: the records miss the balance")
    if inner:
        tau0, step = sampler_zero(taus, [r[inner] for r in recs], scale)
        wrong = int(np.sum((qs == 1) & (taus < tau0)) + np.sum((qs == 0) & (taus > tau0)))
        if wrong > 1:
            raise Unreadable(f"{wrong} decisions disagree with the sampler's differential about its zero")
    else:
        best = None
        for i in range(len(recs) - 1):  # threshold between i and i + 1
            wrong = int(np.sum(qs[: i + 1] == 1) + np.sum(qs[i + 1:] == 0))
            if best is None or wrong < best[0]:
                best = (wrong, i)
        wrong, i = best
        tau0, step = 0.5 * (taus[i] + taus[i + 1]), taus[i + 1] - taus[i]
    rep = np.polyfit(taus, [r["rep_err"] for r in recs], 1)
    nxt = np.polyfit(taus, [r["next_err"] for r in recs], 1)
    offset, next_err = float(np.polyval(rep, tau0)), float(np.polyval(nxt, tau0))
    return {"edge_offset_ps": offset * 1e12, "next_err_ps": next_err * 1e12,
            "edge_offset_abs_ps": abs(offset) * 1e12, "next_err_abs_ps": abs(next_err) * 1e12,
            "balance_ps": float(tau0) * 1e12, "balance_step_ps": float(step) * 1e12, "slope": float(rep[0]),
            "misordered_decisions": wrong}


def memory(records, least_spread=0.5e-12):
    """{memory, run_s, resid_s, pairs} from consecutive replaced cycles at one N, in order"""
    # D_k = tau_(k+1) + (t_clk_(k+1) - t_clk_k) fitted as D0 + m tau_k, so tau_(k+1) = m tau_k + D0 - P_k
    # and m is the plant's pole
    if len(records) < 4:
        raise Unreadable(f"{len(records)} replaced cycles: too few for the memory (4 or more)")
    tau = np.array([r["tau"] for r in records], float)
    clk = np.array([r["t_clk"] for r in records], float)
    if not np.all(np.isfinite(tau)) or not np.all(np.isfinite(clk)) or np.any(np.diff(clk) <= 0):
        raise Unreadable("the cycles' times are not finite and in order")
    run = tau[1:] + np.diff(clk)
    x = tau[:-1]
    if np.ptp(x) < least_spread:
        raise Unreadable(f"the ring's own edge moved {np.ptp(x) * 1e12:.3g} ps over the cycles: too little for the memory")
    slope, d0 = np.polyfit(x, run, 1)
    resid = run - (d0 + slope * x)
    return {"memory": float(slope), "run_s": float(d0), "resid_s": float(np.sqrt(np.mean(resid ** 2))),
            "pairs": len(x)}


def replaced_gain(run_lo, run_hi, dtap, m, n):
    """the replaced ring's gain a tap from memory()'s run_s at two taps dtap apart, the higher second;
    the settled figures are 1 / (1 - m) times a cycle's own"""
    if not (dtap > 0 and run_lo > 0 and run_hi > 0 and -1 < m < 1 and n >= 1):
        raise Unreadable(f"replaced_gain: runs {run_lo:.4g}, {run_hi:.4g} s over {dtap} tap, m {m}, N {n}")
    slope = (run_hi - run_lo) / dtap
    mid = 0.5 * (run_lo + run_hi)
    return {"run_slope_s_per_tap": slope, "tau_slope_s_per_tap": slope / (1 - m),
            "mhz_per_tap": -n / mid ** 2 * slope / 1e6, "mhz_per_tap_settled": -n / mid ** 2 * slope / (1 - m) / 1e6}


def offset_spread(offsets, nominal, f0=5.0e9):
    """mean and sigma (n - 1) of the offsets over seeds (s), and the spur of |nominal| + 3 sigma"""
    x = np.asarray(offsets, float)
    if len(x) < 2 or not np.all(np.isfinite(x)) or not np.isfinite(nominal):
        raise Unreadable(f"offset_spread: {len(x)} offsets, nominal {nominal}")
    sigma = float(np.std(x, ddof=1))
    worst = abs(nominal) + 3 * sigma
    if worst <= 0:
        raise Unreadable("offset_spread: no offset and no spread")
    return {"mean_s": float(np.mean(x)), "sigma_s": sigma, "spur_dbc": 20 * np.log10(f0 * worst)}

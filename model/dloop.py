"""A discrete-time model of Alom's bang-bang loop from a warm start, one step a reference cycle, used to
choose the first-cut gains of the loop bench (docs/loop.md). It is not the plan's model (the Verilog-A
ring in ngspice, next issue): it has no noise, no MASH and no band or code search.

    e[k]     = -G (v[k] - v0) - Gp (2 kp + 1)/2 s[k]        timing error of the ring's Nth edge (ps, + late)
    b[k]     = sign(e[k])                                     the sampler's decision
    s[k+1]   = b[k]                                           proportional path: the pmux, latency 1
    c[k+1]   = c[k] + b[k] 2^ki / 4096                        integral code in taps, accepted decisions only
    u[k]     = c[k - D]                                       logic latency D (capture, accumulate, MASH, decode)
    v[k+1]   = second-order RC of u (poles p1, p2)            lpf_int with the RDAC's output resistance
ki is ki_acq until the decisions first reverse, then ki_trk (alom_dlf's gear). The lock detector is
alom_lockdet's: windows of W accepted decisions, good when 3W/8 <= late <= 5W/8; lock after one window.

    python3 model/dloop.py [--g 14.4] [--gp 0.43] [--offset 0.1]
prints, for each gain set, the worst lock cycle and the worst |e| over the 64 cycles after lock, over
warm-start errors within +-offset taps and line gains from 0.7 G to 1.4 G.

    python3 model/dloop.py --lockdet [--runs 3000] [--seed 1]
the lock detector's study (review R12, docs/loop.md "Lock detector"): the same loop with the jitter
budget's detector noise over many seeded runs, alom_lockdet's windows, bands, count and arming: false
drops a window of the settled loop, the flag's rise and hold from warm starts."""

import argparse
import itertools
import math

T_REF = 3.2e-9


def run(offset, ki_acq, ki_trk, kp, g=14.4, gp=0.43, taus=(21.5e-9, 8.8e-9), cycles=200, latency=4, ignored=5):
    """The error sequence e[k] (ps) for a warm start `offset` taps from the tap that gives 5.0 GHz."""
    code = -offset
    v1 = v2 = code
    pipe = [code] * latency
    prop, last, geared, errors = 0, None, True, []
    a1, a2 = (math.exp(-T_REF / tau) for tau in taus)
    for k in range(cycles):
        e = -g * v2 - gp * (2 * kp + 1) / 2 * prop
        b = 1 if e > 0 else -1
        errors.append(e)
        prop = b
        if k >= ignored:
            if geared and last is not None and b != last:
                geared = False
            last = b
            code += b * 2 ** (ki_acq if geared else ki_trk) / 4096
        pipe.append(code)
        u = pipe.pop(0)
        v1 = u + (v1 - u) * a1
        v2 = v1 + (v2 - v1) * a2
    return errors


def lock_cycle(errors, window=16, ignored=5):
    k = ignored
    while k + window <= len(errors):
        late = sum(e > 0 for e in errors[k:k + window])
        if 3 * window / 8 <= late <= 5 * window / 8:
            return k + window
        k += window
    return None


# ---------------------------------------------------------------- lock detector study [review R12]
# The same loop, vectorised over many seeded runs, with the detector's random timing error of the
# jitter budget (Alom architecture, "Budgets"): the ring after realignment 0.6 ps, the reference path
# 0.4 ps, MASH + RDAC + bias 0.3 ps, white from cycle to cycle (the realignment resets the ring's phase
# every cycle), rss 0.78 ps. The bang-bang dither is the loop's own and the buffer is outside it.
#
#    e[k] = -G (v[k] - v0) - Gp (2 kp + 1)/2 s[k] + n[k],   n[k] ~ N(0, sigma)
#
# and alom_lockdet as the RTL has it: windows of W accepted decisions from the first (P6), good when
# 3W/8 <= late <= 5W/8, lock after L consecutive good windows, held while each window stays within
# W/4 .. 3W/4 (a window outside drops lock: a false drop when the loop is locked); a one-sided window
# sets lol only once armed (the filter's gear has shifted, or locked). Decision k is taken at reference
# edge P1 + k; the flag moves two edges after a window's last decision (capture, then the detector).

SIGMA_BUDGET = math.sqrt(0.6 ** 2 + 0.4 ** 2 + 0.3 ** 2)


def simulate(offsets, gscale, ki_acq, ki_trk, kp, cycles, sigma=SIGMA_BUDGET, seed=1, g=14.4, gp=0.43,
             taus=(21.5e-9, 8.8e-9), latency=4, ignored=5):
    """Decisions (late: True) and the gear (tracking before each decision) of len(offsets) runs."""
    import numpy as np
    rng = np.random.default_rng(seed)
    n = len(offsets)
    offsets, gscale = np.asarray(offsets, float), np.asarray(gscale, float)
    code = -offsets.copy()
    v1, v2 = code.copy(), code.copy()
    pipe = [code.copy() for _ in range(latency)]
    prop = np.zeros(n)
    last = np.zeros(n)                      # last accepted decision, 0: none yet
    tracking = np.zeros(n, bool)
    a1, a2 = (math.exp(-T_REF / tau) for tau in taus)
    late = np.zeros((cycles, n), bool)
    gear = np.zeros((cycles, n), bool)
    step_acq, step_trk = 2.0 ** ki_acq / 4096, 2.0 ** ki_trk / 4096
    for k in range(cycles):
        e = -g * gscale * v2 - gp * gscale * (2 * kp + 1) / 2 * prop + sigma * rng.standard_normal(n)
        b = np.where(e > 0, 1.0, -1.0)
        late[k] = b > 0
        gear[k] = tracking
        prop = b
        if k >= ignored:
            tracking = tracking | ((last != 0) & (b != last))
            last = b
            code = code + b * np.where(tracking, step_trk, step_acq)
        pipe.append(code)
        u = pipe.pop(0)
        v1 = u + (v1 - u) * a1
        v2 = v1 + (v2 - v1) * a2
    return late, gear


def lockdet(late, gear, w, l_cnt, ignored=5, armed_by="settled"):
    """alom_lockdet over the decisions of simulate(). armed_by: when a one-sided window sets lol --
    "tracking" (the gear has shifted), "settled" (the gear has shifted and a good window has ended since)
    or "lock". Returns, per window i, the flag's edge ends[i] (cycles from P1) and per run the lock
    state after it (up[i]), whether it dropped lock (drop[i]), set lol (lol[i]), and the late counts."""
    import numpy as np
    cycles, n = late.shape
    nwin = (cycles - ignored) // w
    counts = late[ignored:ignored + nwin * w].reshape(nwin, w, n).sum(axis=1)
    lock = np.zeros(n, bool)
    settled = np.zeros(n, bool)
    n_good = np.zeros(n, int)
    ends, up, drop, lol = [], [], [], []
    for i in range(nwin):
        c = counts[i]
        last = ignored + (i + 1) * w - 1                  # the window's last decision
        tracking = gear[last]                              # the gear the detector sees with it
        armed = {"tracking": tracking, "settled": settled, "lock": np.zeros(n, bool)}[armed_by] | lock
        one_sided = (c == 0) | (c == w)
        good = (c >= 3 * w // 8) & (c <= 5 * w // 8)
        keep = (c >= w // 4) & (c <= 3 * w // 4)
        d = lock & ~keep
        lol.append((armed & one_sided) | d)
        n_good = np.where(lock, np.where(keep & good, n_good + 1, np.where(keep, n_good, 0)),
                          np.where(good, n_good + 1, 0))
        lock = np.where(lock, keep, good & (n_good >= l_cnt))
        settled = settled | (tracking & good)
        ends.append(last + 2)
        up.append(lock)
        drop.append(d)
    return np.array(ends), np.array(up), np.array(drop), np.array(lol), counts


def flag_at(ends, up, t):
    """The lock flag of every run during cycle t (from P1)."""
    import numpy as np
    i = np.searchsorted(ends, t, side="right") - 1
    return up[i] if i >= 0 else np.zeros(up.shape[1], bool)


def rise_cycle(ends, up):
    """The cycle (from P1) at which the flag first rose, per run; -1 for never."""
    import numpy as np
    first = up.argmax(axis=0)
    return np.where(up.any(axis=0), ends[first], -1)

def study_lockdet(runs, seed):
    """The lock detector's figures [review R12]: false drops a window of the settled loop, lock held after
    it rises, and the loop bench's flag; gains (ki_acq, ki_trk, kp), the register reset values and the
    loop bench's; line gains 0.7, 1.0, 1.4 times G; the budget's detector noise and twice it."""
    import numpy as np
    sets = {"reset 10,6,0": (10, 6, 0), "bench 5,4,2": (5, 4, 2)}
    scales = (0.7, 1.0, 1.4)
    rng = np.random.default_rng(seed)

    print(f"# settled loop: windows outside W/4 .. 3W/4 (a false drop when locked), after 2000 cycles; "
          f"{runs // 10} runs x 20000 cycles at each line gain; sigma in ps")
    print("gains         sigma      W  windows  outside  rate     one-sided  good_share")
    for name, gains in sets.items():
        for sigma in (SIGMA_BUDGET, 2 * SIGMA_BUDGET):
            late = []
            for scale in scales:
                n = runs // 10
                off = rng.uniform(-0.1, 0.1, n)
                lt, _ = simulate(off, np.full(n, scale), *gains, 20000, sigma=sigma, seed=int(rng.integers(1 << 30)))
                late.append(lt[2000:])
            for w in (16, 32, 64, 128):
                tot = out = ones = good = 0
                for lt in late:
                    c = lt[:(lt.shape[0] // w) * w].reshape(-1, w, lt.shape[1]).sum(axis=1)
                    tot += c.size
                    out += int(((c < w // 4) | (c > 3 * w // 4)).sum())
                    ones += int(((c == 0) | (c == w)).sum())
                    good += int(((c >= 3 * w // 8) & (c <= 5 * w // 8)).sum())
                rate = f"{out / tot:.1e}" if out else f"<{3 / tot:.0e}"
                print(f"{name:12s}  {sigma:5.2f}  {w:5d}  {tot:7d}  {out:7d}  {rate:7s}  {ones:9d}  {good / tot:.3f}")

    print(f"\n# from a warm start +-offset taps off (both signs, the three line gains), budget sigma "
          f"{SIGMA_BUDGET:.2f} ps unless shown; {runs} runs each. rise: the cycle from P1 at which the flag "
          "first rose (p50/p90/p99); locked: share risen by the run's end; held: share of those with no drop "
          "in the `hold` cycles after the rise (16 windows at the reset gains, 32 cycles, the loop bench's read, "
          "at its gains); read: share of those up at cycle p99 that stay up to p99 + 32; lol_trk, lol: "
          "share with lol set, one-sided check armed at the gear shift (tracking) and once settled (RTL)")
    print("gains         offset  sigma    W   L  locked  rise_p50 p90 p99  hold  held    read    lol_trk lol")
    cases = [("reset 10,6,0", 64, l, off, sg) for sg in (SIGMA_BUDGET, 2 * SIGMA_BUDGET) for off in (0.1, 0.3)
             for l in (1, 2, 4)]
    cases += [("bench 5,4,2", w, l, off, sg) for sg in (SIGMA_BUDGET, 2 * SIGMA_BUDGET) for off in (0.1, 0.3)
              for w, l in ((16, 1), (16, 2), (16, 3), (32, 1), (32, 2), (64, 1), (64, 4))]
    cache = {}
    for name, w, l, off, sigma in cases:
        key = (name, off, sigma)
        if key not in cache:
            cyc = 64 * 26 if name.startswith("reset") else 700
            sign = np.where(np.arange(runs) % 2 == 0, 1.0, -1.0)
            scale = np.array(scales)[np.arange(runs) // 2 % 3]
            cache[key] = simulate(off * sign, scale, *sets[name], cyc, sigma=sigma, seed=seed + 17)
        late, gear = cache[key]
        ends, up, drop, lol, _ = lockdet(late, gear, w, l, armed_by="settled")
        _, _, _, lol_trk, _ = lockdet(late, gear, w, l, armed_by="tracking")
        rise = rise_cycle(ends, up)
        ok = rise >= 0
        p = np.percentile(rise[ok], (50, 90, 99)).astype(int) if ok.any() else (-1, -1, -1)
        hold = 16 * w if name.startswith("reset") else 32
        held = np.ones(late.shape[1], bool)
        for i, e in enumerate(ends):
            held &= ~(drop[i] & (e > rise) & (e <= rise + hold))
        r0 = int(p[2])
        at_r0 = flag_at(ends, up, r0)
        read = at_r0.copy()
        for t in range(r0, r0 + 32):
            read &= flag_at(ends, up, t)
        print(f"{name:12s}  {off:5.1f}  {sigma:5.2f}  {w:4d}  {l:2d}  {ok.mean():6.4f}  {p[0]:8d} {p[1]:3d} {p[2]:3d}  "
              f"{hold:4d}  {held[ok].mean() if ok.any() else 0:6.4f}  {read.sum() / max(at_r0.sum(), 1):6.4f}  {lol_trk.any(axis=0).mean():7.4f} "
              f"{lol.any(axis=0).mean():6.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--g", type=float, default=14.4, help="ps of N-period change a tap (tt, 5 GHz)")
    parser.add_argument("--gp", type=float, default=0.43, help="ps a proportional tap")
    parser.add_argument("--offset", type=float, default=0.1, help="warm-start error, taps")
    parser.add_argument("--show", type=int, default=10)
    parser.add_argument("--lockdet", action="store_true", help="the lock detector's study (review R12)")
    parser.add_argument("--runs", type=int, default=3000, help="seeded runs a case (--lockdet)")
    parser.add_argument("--seed", type=int, default=1, help="(--lockdet)")
    args = parser.parse_args()
    if args.lockdet:
        study_lockdet(args.runs, args.seed)
        return
    rows = []
    for gains in itertools.product(range(1, 9), range(0, 7), range(0, 5)):
        if gains[1] > gains[0]:
            continue
        worst_lock, worst_error = 0, 0.0
        steps = 9
        for i, scale in itertools.product(range(steps), (0.7, 1.0, 1.4)):
            offset = -args.offset + 2 * args.offset * i / (steps - 1)
            errors = run(offset, *gains, g=args.g * scale, gp=args.gp * scale)
            locked = lock_cycle(errors)
            if locked is None:
                worst_lock = None
                break
            worst_lock = max(worst_lock, locked)
            worst_error = max(worst_error, max(abs(e) for e in errors[locked:locked + 64]))
        if worst_lock is not None:
            rows.append((worst_lock > 60, worst_error, worst_lock, gains))
    rows.sort()
    print("ki_acq ki_trk kp  worst_lock_cycle  worst_error_ps")
    for _, error, locked, gains in rows[:args.show]:
        print(f"{gains[0]:6d} {gains[1]:6d} {gains[2]:2d}  {locked:16d}  {error:14.2f}")


if __name__ == "__main__":
    main()

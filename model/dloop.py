import argparse
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import noise  # noqa: E402

T_REF = 3.2e-9
GEAR_W = 16
POLES = (14.9e6, 36.2e6)       # lpf_int at tt with the RDAC's centre-tap resistance
# detector's own sources at tt (ring's N-period error, reference path's)
SIGMA_RING = 1.39
SIGMA_REF = 0.15


def reset_gains():
    """register reset gains (ki_man, ki_acq, ki_trk, kp) from alom_logic's parameter defaults"""
    import re
    text = (pathlib.Path(__file__).resolve().parent.parent / "rtl" / "alom_logic.sv").read_text()
    found = {m[1]: int(m[2]) for m in re.finditer(r"parameter\s+int\s+unsigned\s+RST_(\w+)\s*=\s*(\d+)", text)}
    return {k.lower(): found[k] for k in ("KI_MAN", "KI_ACQ", "KI_TRK", "KP")}


def simulate(offsets, gscale, ki_man, ki_acq, ki_trk, kp, cycles, sigma=(SIGMA_RING, SIGMA_REF), seed=1,
             g=14.5, gp=0.21, memory=0.2, poles=POLES, ignored=5):
    """Decisions (late: True) and the gear (tracking before each decision) of len(offsets) runs from
    warm-start errors `offsets` (taps; + the code low, the ring late), line gains g x gscale (ps a tap)."""
    rng = np.random.default_rng(seed)
    n = len(offsets)
    offsets, gscale = np.asarray(offsets, float), np.asarray(gscale, float)
    a, bvec, cvec, dm = noise.mean_two_pole(2 * math.pi * poles[0], 2 * math.pi * poles[1], T_REF)
    code = -offsets.copy()
    x = np.outer(np.linalg.solve(np.eye(2) - a, bvec), code)      # the filter settled at the start code
    pipe = [code.copy(), code.copy()]                              # decision k: code at k + 1, int_sel at k + 2
    held = code.copy()
    own = np.zeros(n)
    b = np.zeros(n)
    tracking = np.zeros(n, bool)
    g_n = np.zeros(n, int)
    g_late = np.zeros(n, int)
    late = np.zeros((cycles, n), bool)
    gear = np.zeros((cycles, n), bool)
    step_acq, step_trk = ki_man * 2.0 ** ki_acq / 4096, ki_man * 2.0 ** ki_trk / 4096
    lo, hi = 3 * GEAR_W // 8, 5 * GEAR_W // 8
    for k in range(cycles):
        v = cvec @ x + dm * held                                   # the filter's mean over cycle k
        x = a @ x + np.outer(bvec, held)
        own = memory * own - g * gscale * v - gp * gscale * (2 * kp + 1) / 2 * b + sigma[0] * rng.standard_normal(n)
        e = own + sigma[1] * rng.standard_normal(n)
        b = np.where(e > 0, 1.0, -1.0)
        late[k] = b > 0
        gear[k] = tracking
        if k >= ignored:
            code = code + b * np.where(tracking, step_trk, step_acq)
            g_late = g_late + (b > 0)
            g_n = g_n + 1
            full = g_n == GEAR_W
            tracking = tracking | (full & (g_late >= lo) & (g_late <= hi))
            g_n = np.where(full, 0, g_n)
            g_late = np.where(full, 0, g_late)
        pipe.append(code.copy())
        held = pipe.pop(0)
    return late, gear


def lockdet(late, gear, w, l_cnt, ignored=5, armed_by="settled"):
    """alom_lockdet over simulate()'s decisions; armed_by ("tracking", "settled" or "lock") is when a
    one-sided window sets lol. Returns window ends and per-run up, drop, lol and late counts."""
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
    """lock flag of every run during cycle t (from P1)"""
    i = np.searchsorted(ends, t, side="right") - 1
    return up[i] if i >= 0 else np.zeros(up.shape[1], bool)


def rise_cycle(ends, up):
    """cycle (from P1) of the flag's first rise per run, -1 for never"""
    first = up.argmax(axis=0)
    return np.where(up.any(axis=0), ends[first], -1)

def rise_and_hold(ends, up, drop, w):
    """Per run: the flag's rise cycle (-1 never), whether it rose, the rise's 50/90/99th percentiles and
    whether it held through the 16 windows after the rise."""
    rise = rise_cycle(ends, up)
    ok = rise >= 0
    p = np.percentile(rise[ok], (50, 90, 99)).astype(int) if ok.any() else (-1, -1, -1)
    held = np.ones(up.shape[1], bool)
    for i, e in enumerate(ends):
        held &= ~(drop[i] & (e > rise) & (e <= rise + 16 * w))
    return rise, ok, p, held


def study_lockdet(runs, seed, memory=0.2):
    """lock detector figures at the reset gains (and kp 0), loop gains 0.7 to 1.3 times the design's,
    the budget's detector error and 1.5 x its ring part"""
    r = reset_gains()
    sets = {f"reset {r['ki_man']},{r['ki_acq']},{r['ki_trk']},{r['kp']}": (r["ki_man"], r["ki_acq"], r["ki_trk"], r["kp"]),
            f"kp0 {r['ki_man']},{r['ki_acq']},{r['ki_trk']},0": (r["ki_man"], r["ki_acq"], r["ki_trk"], 0)}
    scales = (0.7, 1.0, 1.3)
    sigmas = ((SIGMA_RING, SIGMA_REF), (1.5 * SIGMA_RING, SIGMA_REF))
    rng = np.random.default_rng(seed)
    print(f"# settled loop: windows outside W/4 .. 3W/4 (a false drop when locked), after 2000 cycles; "
          f"{runs // 10} runs x 20000 cycles at each loop gain; memory {memory}; sigma (ring, ref) in ps")
    print("gains             ring   W  windows  outside  rate     one-sided  good_share")
    for name, gains in sets.items():
        for sigma in sigmas:
            late = []
            for scale in scales:
                n = runs // 10
                lt, _ = simulate(rng.uniform(-0.1, 0.1, n), np.full(n, scale), *gains, 20000, sigma=sigma,
                                 seed=int(rng.integers(1 << 30)), memory=memory)
                late.append(lt[2000:])
            for w in (16, 32, 64):
                tot = out = ones = good = 0
                for lt in late:
                    c = lt[:(lt.shape[0] // w) * w].reshape(-1, w, lt.shape[1]).sum(axis=1)
                    tot += c.size
                    out += int(((c < w // 4) | (c > 3 * w // 4)).sum())
                    ones += int(((c == 0) | (c == w)).sum())
                    good += int(((c >= 3 * w // 8) & (c <= 5 * w // 8)).sum())
                rate = f"{out / tot:.1e}" if out else f"<{3 / tot:.0e}"
                print(f"{name:16s}  {sigma[0]:4.2f}  {w:3d}  {tot:7d}  {out:7d}  {rate:7s}  {ones:9d}  {good / tot:.3f}")

    print(f"\n# from a warm start +-offset taps off (both signs, the three loop gains), {runs} runs each. rise: "
          "the cycle from P1 at which the flag first rose (p50/p90/p99); locked: share risen by the run's end; "
          "held: share of those with no drop in the 16 windows after the rise; lol: share with lol set")
    print("gains             offset  ring   W   L  locked  rise_p50 p90 p99  held    lol")
    cases = [(name, w, l, off, sg) for name in sets for sg in sigmas for off in (0.1, 0.5)
             for w, l in ((16, 2), (32, 1), (32, 2), (64, 1), (64, 2))]
    cache = {}
    for name, w, l, off, sigma in cases:
        key = (name, off, sigma)
        if key not in cache:
            sign = np.where(np.arange(runs) % 2 == 0, 1.0, -1.0)
            scale = np.array(scales)[np.arange(runs) // 2 % 3]
            cache[key] = simulate(off * sign, scale, *sets[name], 64 * 30, sigma=sigma, seed=seed + 17, memory=memory)
        late, gear = cache[key]
        ends, up, drop, lol, _ = lockdet(late, gear, w, l, armed_by="settled")
        rise, ok, p, held = rise_and_hold(ends, up, drop, w)
        print(f"{name:16s}  {off:5.1f}  {sigma[0]:4.2f}  {w:3d}  {l:2d}  {ok.mean():6.4f}  {p[0]:8d} {p[1]:3d} {p[2]:4d}  "
              f"{held[ok].mean() if ok.any() else 0:6.4f}  {lol.any(axis=0).mean():6.4f}")


def study_acquire(runs, seed, memory=0.2):
    """flag's rise, hold and lol from warm-start errors up to a tap at each ki_acq and lock window"""
    r = reset_gains()
    print(f"# acquisition: ki_man {r['ki_man']}, ki_trk {r['ki_trk']}, kp {r['kp']}, memory {memory}; {runs} runs a "
          "row (both signs, loop gains 0.7, 1.0, 1.3); rise p50/p90/p99 and the worst (cycles from P1), held: "
          "no drop in the 16 windows after the rise, lol: share with lol set")
    print("ki_acq  offset   W   L  locked  p50  p90  p99  worst  held    lol")
    sign = np.where(np.arange(runs) % 2 == 0, 1.0, -1.0)
    scale = np.array((0.7, 1.0, 1.3))[np.arange(runs) // 2 % 3]
    for ki_acq in (4, 5, 6, 7):
        for off in (0.1, 0.5, 1.0):
            late, gear = simulate(off * sign, scale, r["ki_man"], ki_acq, r["ki_trk"], r["kp"], 64 * 26,
                                  seed=seed, memory=memory)
            for w, l_cnt in ((32, 2), (64, 1), (64, 2)):
                ends, up, drop, lol, _ = lockdet(late, gear, w, l_cnt)
                rise, ok, p, held = rise_and_hold(ends, up, drop, w)
                print(f"{ki_acq:6d}  {off:6.1f}  {w:3d} {l_cnt:2d}  {ok.mean():6.4f}  {p[0]:4d} {p[1]:4d} {p[2]:4d}  "
                      f"{rise.max() if ok.all() else -1:5d}  {held[ok].mean() if ok.any() else 0:6.4f}  "
                      f"{lol.any(axis=0).mean():6.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lockdet", action="store_true", help="the lock detector's study")
    parser.add_argument("--acquire", action="store_true", help="acquisition over ki_acq and lock windows")
    parser.add_argument("--runs", type=int, default=3000, help="seeded runs a case")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--memory", type=float, default=0.2, help="the replacement's memory")
    args = parser.parse_args()
    if args.lockdet:
        study_lockdet(args.runs, args.seed, args.memory)
    if args.acquire:
        study_acquire(args.runs, args.seed, memory=args.memory)


if __name__ == "__main__":
    main()

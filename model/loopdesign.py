import argparse
import itertools
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import modelmeas as mm  # noqa: E402
import noise  # noqa: E402

F_REF = 312.5e6
GATE = 96                  # the code search's count gate, reference cycles
CODES_APART = 16           # the calibration's two counts
# noise budget at each corner (5.0 GHz, N = 16, nominal wire): N-period change a tap and a decision at
# kp = 0, the detector's own sources a cycle
CORNERS = {
    "tt": dict(p_int=14.46e-12, p_prop=0.211e-12, ring=1.390e-12, ref=0.147e-12),
    "ss": dict(p_int=14.70e-12, p_prop=0.200e-12, ring=1.503e-12, ref=0.188e-12),
    "ff": dict(p_int=14.30e-12, p_prop=0.276e-12, ring=1.077e-12, ref=0.126e-12),
}
SIM_CYCLES = 1 << 15
# N-period change a tap against N = 16's, from the model bench's fit at tt (16.2, 21.1 and 22.4 MHz a
# tap at N = 14, 15, 16, times 16/N)
P_OF_N = {14: 0.83, 15: 1.0, 16: 1.0}
RC = {"lo": (0.85, 0.90), "nom": (1.0, 1.0), "hi": (1.15, 1.10)}
R_OUT = (8.3e3, 1.5e3)     # rdac_int's Thevenin and switch: centre taps, end taps (tt)
LPF = dict(r1=19.1e3, c1=0.25e-12, r2=137e3, c2=0.05e-12)
MEMORY = (0.1, 0.2, 0.3)   # the replacement's memory, 0.2 +-0.1
NS = (14, 15, 16)
BW = (4.0e6, 6.5e6)
PEAK_DB = 1.0


def filters():
    out = {}
    for (name, (rs, cs)), rout in itertools.product(RC.items(), R_OUT):
        out[name, rout] = mm.filter_response((LPF["r1"] + rout) * rs, LPF["c1"] * cs, LPF["r2"] * rs, LPF["c2"] * cs)
    return out


_KBB = {}


def kbb(c, n, man, exp, kp, m):
    """detector gain E[b e]/E[e^2] of the time-domain loop with the corner's errors at these gains, N = n"""
    key = (c["p_int"], c["ring"], n, man, exp, kp, m)
    if key not in _KBB:
        filt = noise.mean_two_pole(2 * math.pi * 14.9e6, 2 * math.pi * 36.2e6, 1 / F_REF)
        loop = noise.Loop(n, F_REF, c["p_int"], c["p_prop"] * (2 * kp + 1), mm.ki_taps(man, exp), 3, filt, 1.0, m)
        zero = lambda f: np.zeros(len(np.atleast_1d(f)))  # noqa: E731
        src = dict(ring_white=c["ring"] ** 2 / 16, ring_fl=0.0, nb_white=0.0, nb_fl=0.0, vti_white=0.0,
                   vti_slow=zero, vtp_white=0.0, vtp_slow=zero, ref_cov=np.diag([c["ref"] ** 2, 0.0]),
                   ref_fl=np.zeros((2, 2)), det_var=0.0, buf_white=0.0, buf_fl=0.0)
        sim = noise.simulate(loop, src, SIM_CYCLES, seed=1)
        _KBB[key] = (noise.bussgang(sim["e"], sim["b"]), float(np.std(sim["e"])))
    return _KBB[key]


def cases(corners, target, exp, kp, filts, memory=MEMORY, count_err=True):
    """(corner, N, RC, R_out, m, count error, ki_man, bw, peaking, sigma) for every case."""
    rows = []
    for (cname, c0), n, (rc, rout), m in itertools.product(corners.items(), NS, filts, memory):
        c = dict(c0, p_int=c0["p_int"] * P_OF_N[n])
        d_true = GATE * F_REF * c["p_int"]
        for err in ((-1, 0, 1) if count_err else (0,)):
            # the count difference CODES_APART codes apart, an integer within a count of its exact value
            man = mm.cal_mantissa(max(round(CODES_APART * d_true) + err, 0), target * CODES_APART)
            k, sigma = kbb(c, n, man, exp, kp, m)
            lz = mm.loop_gain(k, c["p_prop"] * (2 * kp + 1), c["p_int"], mm.ki_taps(man, exp),
                              filts[rc, rout], memory=m)
            bw, pk = mm.bandwidth(lambda f: mm.closed(lz)(mm.z_of(f)), F_REF / 2, f_min=1e5, points=1500)
            rows.append((cname, n, rc, rout, m, err, man, (bw or F_REF / 2), pk, sigma))
    return rows


def margin(rows):
    """worst case's margin to the design window (log distance inside 4 to 6.5 MHz, 1 dB of peaking)"""
    worst = math.inf
    for *_, bw, pk, _ in rows:
        worst = min(worst, math.log(bw / BW[0]), math.log(BW[1] / bw), (PEAK_DB - pk) / 10)
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--exp", type=int, nargs="+", default=[2, 3], help="ki_trk exponents to try")
    parser.add_argument("--kp", type=int, nargs="+", default=[0, 1])
    parser.add_argument("--memory", type=float, nargs="+", default=list(MEMORY))
    parser.add_argument("--target", type=float, help="the calibration's target, ki_man x count difference "
                        f"{CODES_APART} codes apart (the register's value): evaluate it alone")
    parser.add_argument("--show", action="store_true", help="every case of the chosen design")
    parser.add_argument("--table", action="store_true", help="with --target: each corner at its own RC (tt nominal, "
                        "ss high, ff low), the centre taps' R_out, the count exact, the first --memory")
    args = parser.parse_args()
    filts = filters()
    if args.table and args.target:
        own = {"tt": "nom", "ss": "hi", "ff": "lo"}
        print("corner  N  sigma_ps  ki_man  bw_mhz  peaking_db")
        for r in cases(CORNERS, args.target / CODES_APART, args.exp[0], args.kp[0], filts, args.memory[:1], False):
            if r[2] == own[r[0]] and r[3] == R_OUT[0]:
                print(f"{r[0]:6s} {r[1]:2d}  {r[9] * 1e12:8.3f}  {r[6]:6d}  {r[7] / 1e6:6.2f}  {r[8]:10.2f}")
        return
    best = None
    print("exp kp target  worst_margin  bw_min  bw_max  peak_max  ki_man(tt16)")
    for exp, kp in itertools.product(args.exp, args.kp):
        found = []
        # the target register is an integer: ki_man x the count difference CODES_APART codes apart
        for target in ([args.target / CODES_APART] if args.target else np.arange(16, 65) / CODES_APART):
            rows = cases(CORNERS, target, exp, kp, filts, args.memory)
            found.append((margin(rows), target, rows))
        mg, target, rows = max(found, key=lambda x: x[0])
        if best is None or mg > best[0]:
            best = (mg, exp, kp, target, rows)
        bws, pks = [r[7] for r in rows], [r[8] for r in rows]
        print(f"{exp:3d} {kp:2d} {target:6.2f}  {mg:12.3f}  {min(bws) / 1e6:6.2f}  {max(bws) / 1e6:6.2f}  "
              f"{max(pks):8.2f}  {mm.cal_mantissa(round(CODES_APART * GATE * F_REF * CORNERS['tt']['p_int']), target * CODES_APART)}")
    mg, exp, kp, target, rows = best
    print(f"\nchosen: ki_trk {exp}, kp {kp}, target ki_man x (counts a tap, gate {GATE}) = {target:.2f} "
          f"({target * CODES_APART:.1f} for counts {CODES_APART} codes apart)")
    for cname in CORNERS:
        mine = [r for r in rows if r[0] == cname]
        print(f"  {cname}: ki_man {sorted({r[6] for r in mine})}, bw {min(r[7] for r in mine) / 1e6:.2f} to "
              f"{max(r[7] for r in mine) / 1e6:.2f} MHz, peaking up to {max(r[8] for r in mine):.2f} dB")
    # the calibration's whole spread (+-30 % of loop gain) about the chosen point, each corner's Kbb
    for scale in (0.7, 1.3):
        spread = [dict(c, p_int=c["p_int"] * scale) for c in CORNERS.values()]
        got = cases(dict(zip(CORNERS, spread)), target * scale, exp, kp, filts, args.memory, count_err=False)
        print(f"  loop gain x {scale}: bw {min(r[7] for r in got) / 1e6:.2f} to {max(r[7] for r in got) / 1e6:.2f} MHz, "
              f"peaking up to {max(r[8] for r in got):.2f} dB")
    if args.show:
        for r in rows:
            print(f"  {r[0]} N{r[1]} rc {r[2]:3s} rout {r[3] / 1e3:.1f}k m {r[4]:.1f} count {r[5]:+d} man {r[6]} "
                  f"bw {r[7] / 1e6:.2f} pk {r[8]:.2f} sigma {r[9] * 1e12:.2f}")


if __name__ == "__main__":
    main()

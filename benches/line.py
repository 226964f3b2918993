#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import linetune as lt  # noqa: E402

# CI's short mismatch run; the 10-seed sweep is `make line-seeds`, its figures in the datasheet
SEEDS = 3
F_FIRST_GHZ = 3.0     # the nominal run's stop time: points slower than about 2 GHz run again ...
F_FLOOR_GHZ = 1.2     # ... with a stop time for this, which no point may be slower than
PARALLEL = 2          # seed runs at a time


def points(vdd, fnom=None, floor=F_FIRST_GHZ):
    """the 32 points, each timed from its nominal frequency (15 % slower for mismatch) when given"""
    pts = []
    for band in range(lt.NBANDS):
        for tap, j in ((0, 15), (lt.NTAPS - 1, 16)):
            if fnom:
                f = fnom[(band, tap)]
                pts.append((band, lt.vti_tap(tap, vdd), lt.vtp_tap(j, vdd), lt.tstop_for(0.85 * f),
                            lt.tmax_for(f)))
            else:
                pts.append((band, lt.vti_tap(tap, vdd), lt.vtp_tap(j, vdd), lt.tstop_for(floor)))
    return pts


def keys():
    return [(band, tap) for band in range(lt.NBANDS) for tap in (0, lt.NTAPS - 1)]


def main():
    parser = argparse.ArgumentParser(description="the loaded line's range and band overlap")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="mismatch seeds (the sweep: 10)")
    seeds = range(1, 1 + parser.parse_args().seeds)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    vdd = lt.header_vdd(header)
    res = {}   # seed -> {(band, tap): f}
    try:
        pts, slow = points(vdd), []
        f = lt.run(header, netlist, folder, pts + [pts[0]], "line_nominal", slow=slow)
        if slow:
            again = [points(vdd, floor=F_FLOOR_GHZ)[n % len(pts)] for n in slow]
            for n, g in zip(slow, lt.run(header, netlist, folder, again, "line_nominal_slow")):
                f[n] = g
        if abs(f[-1] - f[0]) > 1e-4 * f[0]:
            raise RuntimeError("nominal: the repeated point moved (%.5f vs %.5f GHz)" % (f[0], f[-1]))
        res[0] = dict(zip(keys(), f[:-1]))

        def seeded(seed):
            pts = points(vdd, res[0])
            f = lt.run(header, netlist, folder, pts + [pts[0]], "line_seed%d" % seed, seed=seed)
            if abs(f[-1] - f[0]) > 1e-4 * f[0]:
                raise RuntimeError("seed %d: the repeated point moved (%.5f vs %.5f GHz): "
                                   "the mismatch was not held" % (seed, f[0], f[-1]))
            return dict(zip(keys(), f[:-1]))

        with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
            for seed, found in zip(seeds, pool.map(seeded, seeds)):
                res[seed] = found
        first = [res[s][(0, 0)] for s in seeds]
        if max(first) - min(first) < 1e-6 * first[0]:
            raise RuntimeError("every seed gave the same line: the mismatch was not applied")
    except Exception as e:  # a failed or unmeasurable run fails the bench
        sys.stderr.write("line bench: %s\n" % e)
        print("line_core_minutes = %.3g" % core_minutes())
        return 1

    with open(os.path.join(folder, "tuning.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["band", "tap", "seed", "f_ghz"])
        for seed in sorted(res):
            for (band, tap), v in sorted(res[seed].items()):
                w.writerow([band, tap, seed, "%.5f" % v])

    top = lt.NTAPS - 1
    seeds = sorted(res)
    fmin = max(res[s][(lt.NBANDS - 1, 0)] for s in seeds)
    fmax = min(res[s][(0, top)] for s in seeds)
    print("line_seeds = %d" % (len(res) - 1))
    print("fmin_ghz = %.4f" % fmin)
    print("fmax_ghz = %.4f" % fmax)
    overlaps = {}
    for nn in range(lt.NBANDS - 1):   # pair: faster band nn, slower band nn + 1
        overlaps[nn] = min(100.0 * (res[s][(nn + 1, top)] - res[s][(nn, 0)]) / res[s][(nn, 0)]
                           for s in seeds)
    print("overlap_min_pct = %.3f" % min(overlaps.values()))
    for nn in range(lt.NBANDS - 1):
        print("overlap_b%02d_pct = %.3f" % (nn, overlaps[nn]))
    for band in range(lt.NBANDS):
        print("f_b%02d_lo_ghz = %.4f" % (band, res[0][(band, 0)]))
        print("f_b%02d_hi_ghz = %.4f" % (band, res[0][(band, top)]))
    print("line_core_minutes = %.3g" % core_minutes())
    return 0


def core_minutes():
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime) / 60


if __name__ == "__main__":
    sys.exit(main())

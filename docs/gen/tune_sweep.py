#!/usr/bin/env python3
"""The line's tuning curves at one corner (every band and tap, nominal devices) for the datasheet's plot."""
import argparse
import csv
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                                "benches"))
import linetune as lt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("header", help="a corner's header.spice from a line run's folder")
    parser.add_argument("cells", help="that run's cells.spice")
    parser.add_argument("folder", help="writes tuning_all.csv (band, tap, f_ghz) here")
    parser.add_argument("--every", type=int, default=1, help="every K-th tap and tap 66")
    args = parser.parse_args()
    os.makedirs(args.folder, exist_ok=True)
    vdd = lt.header_vdd(args.header)
    taps = sorted(set(range(0, lt.NTAPS, args.every)) | {lt.NTAPS - 1})
    rows = []
    for band in range(lt.NBANDS):
        # the stop time of the slowest point of the band (its tap 0, 15 % margin), read off a first run
        f0 = lt.run(args.header, args.cells, args.folder,
                    [(band, lt.vti_tap(0, vdd), vdd / 2, lt.tstop_for(1.0))], f"b{band:02d}_first")[0]
        points = [(band, lt.vti_tap(tap, vdd), vdd / 2, lt.tstop_for(0.85 * f0), lt.tmax_for(f0))
                  for tap in taps]
        found = lt.run(args.header, args.cells, args.folder, points, f"b{band:02d}")
        rows += [(band, tap, f) for tap, f in zip(taps, found)]
        print(f"band {band:2d}: {found[0]:.4f} .. {found[-1]:.4f} GHz", flush=True)
    with open(os.path.join(args.folder, "tuning_all.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["band", "tap", "f_ghz"])
        for band, tap, f in rows:
            w.writerow([band, tap, f"{f:.5f}"])


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Tuning curves of the Alom line at one corner: the free-running line's frequency at every band and
every integral tap (vtp at mid-window), nominal devices, for the datasheet's tuning plot.

    python3 docs/gen/tune_sweep.py HEADER CELLS FOLDER [--every K]

HEADER and CELLS are a corner's header and cells as signoff hands them to a bench (the header.spice
and cells.spice of a run folder of `signoff sim ... line --corner CORNER`). It runs the line bench's
decks (benches/linetune.py: the line with the bias cell, loaded by the cells it drives, ideal string
levels at vti and vtp), one ngspice process a band, and writes FOLDER/tuning_all.csv (band, tap,
f_ghz). --every K takes every K-th tap and tap 66 (default 1: every tap). A design run for a plot,
not a sign-off bench; its CSV is not committed, only the plot that docs/gen/plot_tuning.py makes of it.
"""
import argparse
import csv
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                                "benches"))
import linetune as lt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("header")
    parser.add_argument("cells")
    parser.add_argument("folder")
    parser.add_argument("--every", type=int, default=1)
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

#!/usr/bin/env python3
"""Tuning curves of the Alom line: frequency against integral tap for each band, nominal devices.

    python3 docs/gen/plot_tuning.py PATH/tuning.csv [OUT.png]

Reads the tuning.csv that benches/line.py writes (band, tap, seed, f_ghz; seed 0 = nominal) and
writes docs/tuning_tt.png (or OUT.png), about 800 x 500 px.
"""
import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    src = sys.argv[1]
    out = sys.argv[2] if len(sys.argv) > 2 else os.path.join(
        os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tuning_tt.png")
    curves = {}
    with open(src) as fh:
        for row in csv.DictReader(fh):
            if int(row["seed"]) != 0:
                continue
            curves.setdefault(int(row["band"]), []).append((int(row["tap"]), float(row["f_ghz"])))
    if not curves:
        sys.exit("no nominal (seed 0) rows in %s" % src)
    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    cmap = plt.get_cmap("viridis")
    for band in sorted(curves):
        pts = sorted(curves[band])
        ax.plot([p[0] for p in pts], [p[1] for p in pts], marker="o", ms=3, lw=1.2,
                 color=cmap(band / 15.0), label="band %d" % band)
    ax.axhspan(4.3, 5.2, color="0.9", zorder=0, label="output range")
    ax.set_xlabel("integral tap (vti = (tap + 1) / 68 x vdd)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title("Alom line tuning, nominal devices")
    ax.grid(True, lw=0.3)
    ax.legend(ncol=2, fontsize=7, loc="center left", bbox_to_anchor=(1.0, 0.5))
    fig.tight_layout()
    fig.savefig(out)
    print(out)


if __name__ == "__main__":
    main()

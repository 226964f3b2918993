#!/usr/bin/env python3
"""Tuning curves of the line: frequency against integral tap, every band, one panel a corner."""
import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    curves = {}
    with open(path) as fh:
        for row in csv.DictReader(fh):
            if int(row.get("seed", 0)) != 0:
                continue
            curves.setdefault(int(row["band"]), []).append((int(row["tap"]), float(row["f_ghz"])))
    if not curves:
        sys.exit("no nominal rows in %s" % path)
    return curves


def main():
    if len(sys.argv) < 3 or any("=" not in a for a in sys.argv[2:]):
        sys.exit("usage: plot_tuning.py OUT.png TITLE=CSV [TITLE=CSV ...] "
                 "(a tuning_all.csv or a line bench's tuning.csv)")
    out, panels = sys.argv[1], [a.split("=", 1) for a in sys.argv[2:]]
    fig, axes = plt.subplots(1, len(panels), figsize=(4 * len(panels), 4.5), dpi=100, sharey=True,
                             squeeze=False)
    cmap = plt.get_cmap("viridis")
    for ax, (title, path) in zip(axes[0], panels):
        curves = read(path)
        for band in sorted(curves):
            pts = sorted(curves[band])
            ax.plot([p[0] for p in pts], [p[1] for p in pts], lw=1.0, marker="." if len(pts) < 10 else None,
                    color=cmap(band / 15.0), label="band %d" % band)
        ax.axhspan(4.3, 5.2, color="0.88", zorder=0)
        ax.axhline(5.0, color="0.5", lw=0.5, ls="--")
        ax.set_xlabel("integral tap (vti = (tap + 1) / 68 x vdd)")
        ax.set_title(title, fontsize=9)
        ax.grid(True, lw=0.3)
    axes[0][0].set_ylabel("frequency (GHz); grey: 4.3 to 5.2 GHz")
    axes[0][-1].legend(ncol=1, fontsize=6, loc="center left", bbox_to_anchor=(1.0, 0.5))
    fig.suptitle("Alom line tuning, nominal devices, vtp at mid-window (docs/gen/plot_tuning.py)", fontsize=10)
    fig.tight_layout()
    fig.savefig(out)
    print(out)


if __name__ == "__main__":
    main()

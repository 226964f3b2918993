#!/usr/bin/env python3
"""The transistor loop's warm-start lock at tt: the ring's output periods, vti and the lock flags against
time, from the two tables that the loop bench writes in its run folder (benches/loopdeck.py,
write_trace: periods.csv and cycles.csv).

    python3 docs/gen/plot_lock.py RUNFOLDER [OUT.png [RUN]]

Writes docs/lock_tt.png (or OUT.png), about 800 x 600 px; RUN, a few words naming the run, goes under
the title. Generated: the PNG is committed with this generator; the tables are not.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    src = sys.argv[1]
    out = sys.argv[2] if len(sys.argv) > 2 else os.path.join(
        os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "lock_tt.png")
    per = np.genfromtxt(os.path.join(src, "periods.csv"), delimiter=",", names=True)
    cyc = np.genfromtxt(os.path.join(src, "cycles.csv"), delimiter=",", names=True)
    keep = per["period_ps"] < 1000  # the held ring's first period is the boot, not a period
    fig, axes = plt.subplots(3, 1, figsize=(8, 6), dpi=100, sharex=True)
    axes[0].plot(per["t_ns"][keep], per["period_ps"][keep], ".", ms=2)
    axes[0].set_ylabel("output period (ps)")
    axes[0].axhline(200, color="grey", lw=0.5)
    axes[0].set_ylim(190, 210)
    axes[1].plot(cyc["t_ns"], cyc["vti_mv"], lw=0.8)
    axes[1].set_ylabel("vti (mV)")
    axes[2].step(cyc["t_ns"], cyc["lock"], where="post", lw=0.8, label="lock")
    axes[2].step(cyc["t_ns"], cyc["lol"] * 0.9, where="post", lw=0.8, label="lol (x 0.9)")
    axes[2].set_ylabel("flag")
    axes[2].set_xlabel("time (ns)")
    axes[2].legend(loc="center right")
    title = "Alom transistor loop, warm start at 5.0 GHz, tt_0v70_25c (benches/loop.py)"
    fig.suptitle(title + ("\n" + sys.argv[3] if len(sys.argv) > 3 else ""))
    fig.tight_layout()
    fig.savefig(out)
    print(out)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""The transistor loop's warm-start lock at tt: the ring's output periods, vti and the lock flag against
time, from the waveform file that `benches/loop.py --keep` leaves in its folder.

    python3 docs/gen/plot_lock.py FOLDER/loop.dat [OUT.png [RUN]]

Writes docs/lock_tt.png (or OUT.png), about 800 x 600 px; RUN, a few words naming the run, goes under the title. The waveform file itself is never committed.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "benches"))
import loopdeck  # noqa: E402


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    src = sys.argv[1]
    out = sys.argv[2] if len(sys.argv) > 2 else os.path.join(
        os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "lock_tt.png")
    names = open(src).readline().split()
    data = np.loadtxt(src, skiprows=1)
    wave = {name: data[:, k] for k, name in enumerate(names)}
    t = wave["time"]
    edges = loopdeck.crossings(t, wave["v(outp)"] - wave["v(outn)"])
    periods = np.diff(edges)
    keep = periods < 1e-9  # the held ring's first period is the boot, not a period
    fig, axes = plt.subplots(3, 1, figsize=(8, 6), dpi=100, sharex=True)
    axes[0].plot(edges[1:][keep] * 1e9, periods[keep] * 1e12, ".", ms=2)
    axes[0].set_ylabel("output period (ps)")
    axes[0].axhline(200, color="grey", lw=0.5)
    axes[1].plot(t * 1e9, wave["v(xana.vti)"] * 1e3, lw=0.8)
    axes[1].set_ylabel("vti (mV)")
    axes[2].plot(t * 1e9, wave["v(lock)"], lw=0.8, label="lock")
    axes[2].plot(t * 1e9, wave["v(lol)"], lw=0.8, label="lol")
    axes[2].set_ylabel("flag (V)")
    axes[2].set_xlabel("time (ns)")
    axes[2].legend(loc="center right")
    title = "Alom transistor loop, warm start at 5.0 GHz, tt_0v70_25c (benches/loop.py)"
    fig.suptitle(title + ("\n" + sys.argv[3] if len(sys.argv) > 3 else ""))
    fig.tight_layout()
    fig.savefig(out)
    print(out)


if __name__ == "__main__":
    main()

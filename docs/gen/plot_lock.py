#!/usr/bin/env python3
"""The transistor loop's run A from its preset start: python3 docs/gen/plot_lock.py RUNFOLDER [OUT.png [RUN]]."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

READ_CYCLES = 16  # the loop bench's read window from the flag's rise
T_REF_NS = 3.2


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    src = sys.argv[1]
    out = sys.argv[2] if len(sys.argv) > 2 else os.path.join(
        os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "lock_tt.png")
    per = np.genfromtxt(os.path.join(src, "periods.csv"), delimiter=",", names=True)
    cyc = np.genfromtxt(os.path.join(src, "cycles.csv"), delimiter=",", names=True)
    for name in ("tau_ps", "code_taps"):
        if name not in cyc.dtype.names or np.all(np.isnan(cyc[name])):
            sys.exit(f"{src}/cycles.csv has no {name}: a run of the loop bench that saves it is needed")
    keep = per["period_ps"] < 1000  # the held ring's first period is the boot, not a period
    up = np.nonzero(cyc["lock"] > 0.5)[0]
    t_flag = cyc["t_ns"][max(up[0] - 1, 0)] if len(up) else None  # it rises just after this rclk edge
    fig, axes = plt.subplots(4, 1, figsize=(8, 7.5), dpi=100, sharex=True)
    axes[0].plot(per["t_ns"][keep], per["period_ps"][keep], ".", ms=2)
    axes[0].set_ylabel("output period (ps)")
    axes[0].axhline(200, color="grey", lw=0.5)
    axes[0].set_ylim(190, 210)
    axes[1].plot(cyc["t_ns"], cyc["tau_ps"], ".-", ms=3, lw=0.6)
    axes[1].axhline(-1.0, color="grey", lw=0.5)  # the sampler's balance, about -1 ps
    axes[1].set_ylabel("ring's 16th edge\n- rclk (ps)")
    axes[1].set_ylim(-8, 6)
    axes[2].step(cyc["t_ns"], cyc["code_taps"], where="post", lw=0.8)
    axes[2].set_ylabel("integral code (taps)")
    # each row's flags are read at its rclk edge, before that edge's update: drawn from the edge before
    axes[3].step(cyc["t_ns"], cyc["lock"], where="pre", lw=0.8, label="lock")
    axes[3].step(cyc["t_ns"], cyc["lol"] * 0.9, where="pre", lw=0.8, label="lol (x 0.9)")
    axes[3].set_ylabel("flag")
    axes[3].set_xlabel("time (ns)")
    axes[3].legend(loc="center left")
    if t_flag is not None:
        for ax in axes:
            ax.axvspan(t_flag, t_flag + READ_CYCLES * T_REF_NS, color="tab:green", alpha=0.12, lw=0)
    title = "Alom transistor loop from a preset code, 5.0 GHz, tt_0v70_25c (benches/loop.py; shaded: read window)"
    fig.suptitle(title + ("\n" + sys.argv[3] if len(sys.argv) > 3 else ""), fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    print(out)


if __name__ == "__main__":
    main()

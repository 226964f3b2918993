#!/usr/bin/env python3
import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import cost  # noqa: E402
import linetune  # noqa: E402
import loopdeck  # noqa: E402
import windowmeas  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
T_REF = 3.2e-9
RESTART = 0.4e-9       # the first reference edge: the bias and the held ring settle within 0.4 ns from uic
FREE = (1.0e-9, 2.0e-9)  # the restart's cycle runs free: its rising edges this long after the restart fit the period
ANCHOR = 0.3e-9        # the reference's PWL point after the free read, before the first replaced edge
# the restart's cycle ends about 20 ps early on the ring's own edge (its first stages start from rest):
# that much shorter, the first replaced edge meets the ring's own
LEAD_PS = 20.5
# N of the cycles after the restart's (N = 14, not read): one a value. The margins are timed from the
# replaced edge on both sides (sel from k1, ap two stages later), so they hold from the first replaced
# cycle: with two cycles a value the six agreed within 0.03 ps at tt
PLAN = [14, 15, 16]
TAIL = 0.3e-9          # after the last edge: ap's next fall and T/4 beyond it
STEP = "2p"
SAVED = ["ap", "an", "rp", "sel", "xline.xmux.seln", "xline.xmux.xb", "xline.xmux.wb"]


class Failed(Exception):
    pass


def deck(header, netlist, vdd, band, tap, f_ghz):
    """the ring, tspc_div, bbpd and outbuf, ideal rp/rn; the control reads the free period in the restart's cycle and
    sets the reference's later edges N T apart (the ring's own Nth edges; 3.2 ns at N = 16)"""
    vti = linetune.vti_tap(tap, vdd)
    vtp = vdd * (97 + 15.5) / 225  # midway between the proportional halves at kp = 0
    t_est = 1e-9 / f_ghz
    ns = [14] + PLAN
    # n1 n0: N = 14 + code, changed half a reference period before the window that loads it
    starts = [RESTART + (14 + sum(ns[:j])) * t_est for j in range(len(ns))]
    def steps(bit):
        text, level = f"0 {((ns[0] - 14) >> bit & 1) * vdd:.3f}", (ns[0] - 14) >> bit & 1
        for j in range(1, len(ns)):
            new = (ns[j] - 14) >> bit & 1
            if new != level:
                at = starts[j - 1] - T_REF / 2
                text += f" {at * 1e9:.4f}n {level * vdd:.3f} {(at + 20e-12) * 1e9:.4f}n {new * vdd:.3f}"
                level = new
        return text
    # 20 ps edges (0-100 %), high for half a reference period
    def pulse(t):
        return [(t - 10e-12, "0"), (t + 10e-12, f"{vdd:.4f}"), (t + T_REF / 2 - 10e-12, f"{vdd:.4f}"),
                (t + T_REF / 2 + 10e-12, "0")]
    first = [(0.0, "0")] + pulse(RESTART) + [(RESTART + FREE[1] + ANCHOR, "0")]
    lines = ["* Alom window bench", f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT}/parents/line.sp"',
             "vsup vdd 0 {vdd}",
             "vrp rp 0 pwl(" + " ".join(f"{t * 1e9:.6f}n {v}" for t, v in first) + ")",
             "ern rn vdd rp 0 -1",  # rn = vdd - rp
             "xbias nbias vdd 0 bias",
             "xline rp rn sel osc_en vti vtp b0 b1 b2 b3 nbias ap an k1p k1n k2p k2n vdd 0 line",
             "xdiv k1p k1n n0 n1 rep_en ld sel dv vdd 0 tspc_div",
             # the line's other loads, as in the product: without them the ring runs 2.3 % fast at tt
             "xpd rclk ap an bb bbn vdd 0 bbpd", "xob k2p k2n outp outn vdd 0 outbuf",
             "erclk rclk 0 rp 0 1",  # rclk stands as rp (no ref_rx)
             *[f"cw_{n} {n} 0 {{cwire}}" for n in ("rp", "rn", "vti", "vtp", "nbias", "ap", "an", "k1p", "k1n",
                                                 "k2p", "k2n", "bbn", "sel")],
             "cser_p outp 0 20f", "cser_n outn 0 20f",  # the serializer
             # sel's other load, the flop that takes it for the logic (clocked by rp here, as no ref_rx runs)
             "xsf sel rp sel_q vdd 0 sel_ff", "cw_selq sel_q 0 {cwire}",
             # the nets to the logic: the placed logic's pins and route, as in the parent
             loopdeck.logic_pins(), "cl_bb bb 0 {c_bb}", "cl_dv dv 0 {c_dv}", "cl_selq sel_q 0 {c_selq}",
             *[f"cw_{n} {n} 0 {{cwire}}" for n in ("bb", "dv")],
             f"vvti vti 0 {vti:.6f}", f"vvtp vtp 0 {vtp:.6f}",
             *[f"vb{k} b{k} 0 {vdd if (band >> k) & 1 else 0}" for k in range(4)],
             f"vn0 n0 0 pwl({steps(0)})", f"vn1 n1 0 pwl({steps(1)})",
             f"vrep rep_en 0 {vdd}",
             # the aligned entry: ld falls, osc_en rises while the reference is low, its next edge restarts the ring
             f"vld ld 0 pwl(0 {vdd} {(RESTART - 0.2e-9) * 1e9:.4f}n {vdd} {(RESTART - 0.18e-9) * 1e9:.4f}n 0)",
             f"vosc osc_en 0 pwl(0 0 {(RESTART - 0.15e-9) * 1e9:.4f}n 0 {(RESTART - 0.13e-9) * 1e9:.4f}n {vdd})",
             ".option method=gear rshunt=1e9",
             ".save " + " ".join(f"v({n})" for n in SAVED),
             f".tran 1p {(starts[-1] + ns[-1] * t_est * 1.1 + TAIL) * 1e9:.4f}n 0 {STEP} uic"]
    lines += control(vdd, ns)
    return "\n".join(lines + [".end"]) + "\n"


def control(vdd, ns):
    lo, hi = RESTART + FREE[0], RESTART + FREE[1]
    meas = f"meas tran fr{{}} when x=0 rise={{}} td={lo:.6e}"
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             f"stop when time > {hi:.6e}", "run", "let x = v(ap) - v(an)",
             meas.format(1, 1), meas.format(2, 2), meas.format("l", "last"),
             "let nf = floor((frl - fr1) / (fr2 - fr1) + 0.5) + 1",
             "let k = 1", "let sk = 0", "let st = 0", "let skk = 0", "let skt = 0", "while k <= nf",
             meas.format("k", "$&k"), "let sk = sk + k", "let st = st + frk", "let skk = skk + k * k",
             "let skt = skt + k * frk", "let k = k + 1", "end",
             "let per = (nf * skt - sk * st) / (nf * skk - sk * sk)", "print per", "delete all",
             f"let ed1 = {RESTART:.6e} + {ns[0]} * per - {LEAD_PS * 1e-12:.6e}"]
    lines += [f"let ed{k + 1} = ed{k} + {n} * per" for k, n in enumerate(ns[1:], 1)]
    pts = [("0", "0"), *[(f"{t:.12e}", v) for t, v in (
        (RESTART - 10e-12, "0"), (RESTART + 10e-12, f"{vdd:.4f}"), (RESTART + T_REF / 2 - 10e-12, f"{vdd:.4f}"),
        (RESTART + T_REF / 2 + 10e-12, "0"), (hi + ANCHOR, "0"))]]
    for k in range(1, len(ns) + 1):
        for j, (dt, v) in enumerate(((-10e-12, "0"), (10e-12, f"{vdd:.4f}"), (T_REF / 2 - 10e-12, f"{vdd:.4f}"),
                                     (T_REF / 2 + 10e-12, "0"))):
            lines.append(f"let pw{k}_{j} = ed{k} {'-' if dt < 0 else '+'} {abs(dt):.6e}")
            pts.append((f"$&pw{k}_{j}", v))
    # ngspice arms a PWL's next corner as a breakpoint only on reaching its last one: the altered corners
    # are reached as breakpoints only through the anchor, armed before the alter
    lines.append("alter @vrp[pwl] = [ " + " ".join(f"{t} {v}" for t, v in pts) + " ]")
    lines += [f"let tend = ed{len(ns)} + {TAIL:.6e}", "stop when time > $&tend", "resume",
              "wrdata window.dat " + " ".join(f"v({n})" for n in SAVED),
              *[f"print ed{k}" for k in range(1, len(ns) + 1)],
              "let tran_end = time[length(time) - 1]", "print tran_end", ".endc"]
    return lines


def main():
    parser = argparse.ArgumentParser(description="Alom window bench")
    parser.add_argument("--warm", default="", help="BAND,TAP: skip the tuning runs (design work only)")
    args = parser.parse_args()
    header, netlist, folder = linetune.bench_env("window")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    vdd = linetune.header_vdd(header)

    # the edge bench's band and tap: the loaded line's nearest 5.0 GHz
    if args.warm:
        band, tap = map(int, args.warm.split(","))
        f_ghz = 5.0
    else:
        band, tap, f_ghz = linetune.tune(header, netlist, str(folder / "tune"), 5.0)
    print(f"window_band = {band}")
    print(f"window_tap = {tap}")

    printed = {}
    try:
        end = loopdeck.run(folder, deck(header, netlist, vdd, band, tap, f_ghz), "window", keep_method=True,
                           printed=printed)
    except loopdeck.Failed as error:
        raise Failed(str(error)) from None
    ns = [14] + PLAN
    missing = [k for k in ["per"] + [f"ed{k}" for k in range(1, len(ns) + 1)] if k not in printed]
    if missing:
        raise Failed(f"the run printed no {', '.join(missing)}")
    period = printed["per"]
    edges = [printed[f"ed{k}"] for k in range(1, len(ns) + 1)]
    if end < edges[-1] + TAIL * 0.999:
        raise Failed(f"the run stopped at {end * 1e9:.3f} ns, before {(edges[-1] + TAIL) * 1e9:.3f} ns")
    # each change of N lands mid-count, far from a window
    for j in range(1, len(ns)):
        if ns[j] != ns[j - 1]:
            at = RESTART + (14 + sum(ns[:j])) * 1e-9 / f_ghz - T_REF / 2
            if min(abs(at - e) for e in [RESTART] + edges) < 0.5e-9:
                raise Failed(f"N changes at {at * 1e9:.3f} ns, within 0.5 ns of a reference edge")
    print(f"window_ring_ghz = {1e-9 / period:.5g}")

    data = np.loadtxt(folder / "window.dat", skiprows=1)
    (folder / "window.dat").unlink()  # no waveform files are kept
    names = ["time", "ap", "an", "rp", "sel", "seln", "xb", "wb"]
    if data.ndim != 2 or data.shape[1] != len(names):
        raise Failed(f"window.dat has {data.shape} columns, expected {len(names)}")
    w = {n: data[:, k] for k, n in enumerate(names)}
    # cycle j ends at edges[j]: the restart's (j = 0) is not read
    recs = windowmeas.windows(w, edges[1:], vdd, period)
    for r, n in zip(recs, PLAN):
        r["n"] = n
        print(f"N {n} at {r['t_ref'] * 1e9:.4f} ns: tau {r['tau'] * 1e12:+.2f} ps  rise {r['rise_m'] * 1e12:.2f} ps  "
              f"fall {r['fall_m'] * 1e12:.2f} ps ({r['latest']} latest)  at sel {r['sel_rise_m'] * 1e12:.2f} / "
              f"{r['sel_fall_m'] * 1e12:.2f} ps  seln {r['seln_delay'] * 1e12:.2f} ps, xb {r['xb_delay'] * 1e12:.2f} ps "
              "after sel's fall", file=sys.stderr)
    for n in (14, 15, 16):
        mine = [r for r in recs if r["n"] == n]
        print(f"n{n}_sel_rise_margin_ps = {min(r['rise_m'] for r in mine) * 1e12:.4g}")
        print(f"n{n}_sel_fall_margin_ps = {min(r['fall_m'] for r in mine) * 1e12:.4g}")
    print(f"sel_rise_margin_ps = {min(r['rise_m'] for r in recs) * 1e12:.4g}")
    print(f"sel_fall_margin_ps = {min(r['fall_m'] for r in recs) * 1e12:.4g}")
    print(f"div_sel_rise_margin_ps = {min(r['sel_rise_m'] for r in recs) * 1e12:.4g}")
    print(f"div_sel_fall_margin_ps = {min(r['sel_fall_m'] for r in recs) * 1e12:.4g}")
    print(f"seln_delay_ps = {max(r['seln_delay'] for r in recs) * 1e12:.4g}")
    print(f"xb_delay_ps = {max(r['xb_delay'] for r in recs) * 1e12:.4g}")


if __name__ == "__main__":
    cost.run(main, "window", (Failed, windowmeas.Unreadable, RuntimeError, ValueError, OSError))

#!/usr/bin/env python3
"""Alom edge bench (signoff command bench `edge`; the project's rows for review findings R10 and R11).

The ring with everything that touches its replaced edge, and nothing else: ref_rx, the line (edge_mux
and three line_stages), tspc_div, bbpd, outbuf (20 fF a side, the serializer input) and bias, wired
as in parents/alom_analog.sp, at the corner that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST).
The tuning inputs are held at a fixed control near 5.0 GHz (ideal sources at the RDAC levels: an
integral tap, and vtp midway between the proportional halves at kp = 0); the logic's outputs are
sources. Three runs:
  1. the band and tap nearest 5.0 GHz (benches/linetune.py, the line bench's decks);
  2. the ring free in this deck (replacement off) for its period T;
  3. the aligned entry (ring held, counter loaded, restart from a reference edge), then replacement on
     at N = 16 with the reference's edges swept against the ring's own Nth edge: cycle k's reference
     period is N T + e_k, e_k ramped from -3 to +3 ps in 0.5 ps steps; then one cycle each at N = 15
     and N = 14 at e = 0.
In each replaced cycle it reads the ring's own Nth edge at the mux's a input (the ap/an crossing),
rclk, the sampler's decision, sel, and the output periods. Each cycle starts from the reference edge
that ended the last, so the cycles are independent samples of the replaced edge.

Printed (`name = number`):
  edge_offset_ps      the replaced output period's error (replaced minus an ordinary period) at the
                      sampler's balance: the static offset that makes the reference spur [R11]
  next_err_ps         the error of the output period after the replaced one, at the balance [R10]
  edge_offset_abs_ps, next_err_abs_ps   their magnitudes (the project's rows edge_offset and
                      edge_next: each within 1.5 ps, the spur budget's systematic part)
  balance_ps          the sampler's balance: the ring's ap/an crossing minus rclk's crossing at which
                      the decisions turn from early to late (midway between the two nearest cycles)
  balance_step_ps     the spacing of the sweep there (the balance is known to half of it)
  slope               d(replaced period error)/d(crossing): near -1 when the replaced edge follows
                      the reference and the ring's own edge does not pass
  sel_rise_margin_ps  least over N and cycles of ap's rising crossing minus sel's rise [R1, R10]
  sel_fall_margin_ps  least over N and cycles of ap's next falling crossing minus sel's fall [R10]
  nNN_sel_rise_margin_ps, nNN_sel_fall_margin_ps   the same for N = 14, 15, 16
  ring_ghz, edge_band, edge_tap   the fixed control's frequency and setting
Exits non-zero if a run fails or stops early, or a figure cannot be read (a decision missing, no
early-to-late turn in the sweep).
"""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import edgemeas  # noqa: E402
import linetune  # noqa: E402
import loopdeck  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
T_REF = 3.2e-9
# the reference period's offset e from N T, cycle by cycle: a slow ramp, 0.5 ps a cycle. The ring keeps
# a memory of how long its stages waited for the last replaced edge (a 1 ps later edge moves the next
# cycle's own edge by about 0.2 ps), so a ramp, whose neighbours differ by one step, reads each point
# near its steady state, where a jump from far away would not. The balance falls at e = 0 to +3 ps at
# tt, ss and ff (the free period T is read with replacement off); the ramp spans the ring's own edge
# from about 4 ps before rclk to 5 ps after it.
SWEEP_PS = [0.5 * k for k in range(-6, 10)][:13]
LEAD_PS = SWEEP_PS[0]  # the cycle after the restart: its ring still starts up (about 25 ps early)
T_RESTART = 1.0e-9     # the first reference edge: restarts the held ring
STEP = "2p"            # largest time step: crossings are interpolated between points


class Failed(Exception):
    pass


def deck(header, netlist, vdd, band, tap, edges, nsel, tstop, rep_en=True, name="edge", seed=None, method="gear",
         step=STEP):
    """The deck's text. edges: the reference's rising edges (s, 50 % points); nsel: [(time, N)];
    seed: None for nominal devices, else 12 mV threshold mismatch drawn with that seed; method and step
    (the largest time step): the integration (the loop bench's warm start reads its ring as the closed
    loop's run will integrate it)."""
    vti = linetune.vti_tap(tap, vdd)
    vtp = vdd * (97 + 15.5) / 225  # midway between the proportional halves at kp = 0
    # the 50 ohm reference with 20 ps edges (0-100 %), high for half a reference period
    pts = [(0.0, 0.0)]
    for t in edges:
        pts += [(t - 10e-12, 0.0), (t + 10e-12, vdd), (t + T_REF / 2 - 10e-12, vdd), (t + T_REF / 2 + 10e-12, 0.0)]
    ref = " ".join(f"{t * 1e9:.6f}n {v:.4f}" for t, v in pts)
    # n1 n0: N = 14 + code, held between changes (20 ps steps)
    def steps(bit):
        levels = [((n - 14) >> bit) & 1 for _, n in nsel]
        text = f"0 {levels[0] * vdd:.3f}"
        for (t, _), old, new in zip(nsel[1:], levels, levels[1:]):
            text += f" {t * 1e9:.4f}n {old * vdd:.3f} {(t + 20e-12) * 1e9:.4f}n {new * vdd:.3f}"
        return text
    lines = [f"* Alom edge bench: {name}"]
    if seed is not None:
        lines.append(f".option seed={seed}")  # before the header: ngspice keeps the first seed it reads
    lines += [f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT}/parents/line.sp"']
    if seed is not None:
        lines.append(".param vt_sigma=12m")
    lines += [
             "vsup vdd 0 {vdd}",
             f"vref refsrc 0 pwl({ref})", "rref refsrc ref 50",
             # the analog part of parents/alom_analog.sp that the replaced edge crosses
             "xrx ref rp rn rclk vdd 0 ref_rx",
             "xbias nbias vdd 0 bias",
             "xline rp rn sel osc_en vti vtp b0 b1 b2 b3 nbias ap an k1p k1n k2p k2n vdd 0 line",
             "xdiv k1p k1n n0 n1 rep_en ld sel dv vdd 0 tspc_div",
             "xpd rclk ap an bb bbn vdd 0 bbpd",
             "xob k2p k2n outp outn vdd 0 outbuf",
             # the parent's own nets' wire load, and the loads beyond the analog part
             *[f"cw_{n} {n} 0 {{cwire}}" for n in ("rp", "rn", "vti", "vtp", "nbias", "ap", "an", "k1p", "k1n",
                                                 "k2p", "k2n", "bbn")],
             "cser_p outp 0 20f", "cser_n outn 0 20f",  # the serializer input, 20 fF a side
             "cl_bb bb 0 1f", "cl_dv dv 0 1f", "cl_sel sel 0 0.5f",  # the logic's inputs and pmux's select
             f"vvti vti 0 {vti:.6f}", f"vvtp vtp 0 {vtp:.6f}",
             *[f"vb{k} b{k} 0 {vdd if (band >> k) & 1 else 0}" for k in range(4)],
             f"vn0 n0 0 pwl({steps(0)})", f"vn1 n1 0 pwl({steps(1)})",
             f"vrep rep_en 0 {vdd if rep_en else 0}",
             # the aligned entry: ld holds the counter's terminal state while the ring is held; ld falls,
             # osc_en rises while the reference is low, and the next reference edge restarts the ring
             f"vld ld 0 pwl(0 {vdd} {(T_RESTART - 0.2e-9) * 1e9:.4f}n {vdd} {(T_RESTART - 0.18e-9) * 1e9:.4f}n 0)",
             f"vosc osc_en 0 pwl(0 0 {(T_RESTART - 0.15e-9) * 1e9:.4f}n 0 {(T_RESTART - 0.13e-9) * 1e9:.4f}n {vdd})",
             f".option method={method} rshunt=1e9",
             f".tran 1p {tstop * 1e9:.4f}n 0 {step} uic",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
             f"wrdata {name}.dat v(ap) v(an) v(rclk) v(sel) v(bb) v(outp) v(outn)",
             "let tran_end = time[length(time) - 1]", "print tran_end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, text, name, keep_method=False):
    """Run a deck through the loop bench's runner (benches/loopdeck.py: a collapsed time step is run once
    more with the other integration method, a second failure or an early stop fails); (end time,
    waveforms). keep_method: a retry keeps the method and shortens the step (loopdeck.run)."""
    folder = pathlib.Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    try:
        end = loopdeck.run(folder, text, name, keep_method=keep_method)
    except loopdeck.Failed as error:
        raise Failed(str(error)) from None
    dat = folder / f"{name}.dat"
    data = np.loadtxt(dat, skiprows=1)
    if not os.environ.get("EDGE_KEEP"):
        dat.unlink()  # no waveform files are kept (EDGE_KEEP=1 keeps them, design work only)
    names = ["time", "ap", "an", "rclk", "sel", "bb", "outp", "outn"]
    return end, {n: data[:, k] for k, n in enumerate(names)}


def main():
    import argparse
    parser = argparse.ArgumentParser(description="Alom edge bench")
    parser.add_argument("--seed", type=int, default=None,
                        help="12 mV mismatch drawn with this seed (design runs for the offset's sigma)")
    args = parser.parse_args()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("run it through signoff (signoff sim signoff/alom.toml edge --corner ...)")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or "build/edge").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = linetune.header_vdd(header)

    band, tap, f_ghz = linetune.tune(header, netlist, str(folder / "tune"), 5.0)
    print(f"edge_band = {band}")
    print(f"edge_tap = {tap}")

    # 2. the ring free in this deck: its period with every load of the edge deck
    t_free = T_RESTART + 3e-9
    end, w = run(folder, deck(header, netlist, vdd, band, tap, [T_RESTART], [(0.0, 16)], t_free, rep_en=False,
                              name="free", seed=args.seed), "free")
    if end < t_free * 0.999:
        raise Failed(f"the free run stopped at {end * 1e9:.3f} ns")
    period = edgemeas.free_period(w["time"], w["ap"] - w["an"], T_RESTART + 1.0e-9)
    print(f"ring_ghz = {1e-9 / period:.5g}")

    # 3. the sweep, then N = 15 and N = 14
    plan = [(16, LEAD_PS)] + [(16, e) for e in SWEEP_PS] + [(15, 0.0), (14, 0.0)]
    edges = [T_RESTART]
    for n, e in plan:
        edges.append(edges[-1] + n * period + e * 1e-12)
    # cycle j runs from edges[j] to edges[j + 1] with the N that the counter loads in the window at
    # edges[j]: a change of N is applied half a reference period before that window
    nsel = [(0.0, plan[0][0])] + [(edges[j] - T_REF / 2, plan[j][0]) for j in range(1, len(plan))
                                  if plan[j][0] != plan[j - 1][0]]
    tstop = edges[-1] + 0.6e-9
    end, w = run(folder, deck(header, netlist, vdd, band, tap, edges, nsel, tstop, name="sweep", seed=args.seed), "sweep")
    if end < tstop * 0.999:
        raise Failed(f"the sweep stopped at {end * 1e9:.3f} ns")
    cycles = edgemeas.cycles(w, edges[1:], vdd)
    for c, (n, e) in zip(cycles, plan):
        c["n"], c["e_ps"] = n, e
        print(f"c{cycles.index(c):02d}: N {n} e {e:+.1f} ps  crossing-rclk {c['tau'] * 1e12:+.3f} ps  "
              f"decision {c['q']}  replaced {c['rep_err'] * 1e12:+.3f} ps  next {c['next_err'] * 1e12:+.3f} ps  "
              f"sel margins {c['rise_m'] * 1e12:.1f} / {c['fall_m'] * 1e12:.1f} ps", file=sys.stderr)
    found = edgemeas.balance([c for c in cycles[1:] if c["n"] == 16])
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    for n in (14, 15, 16):
        mine = [c for c in cycles[1:] if c["n"] == n]
        print(f"n{n}_sel_rise_margin_ps = {min(c['rise_m'] for c in mine) * 1e12:.4g}")
        print(f"n{n}_sel_fall_margin_ps = {min(c['fall_m'] for c in mine) * 1e12:.4g}")
    print(f"sel_rise_margin_ps = {min(c['rise_m'] for c in cycles[1:]) * 1e12:.4g}")
    print(f"sel_fall_margin_ps = {min(c['fall_m'] for c in cycles[1:]) * 1e12:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (Failed, edgemeas.Unreadable, RuntimeError) as error:
        print(f"edge bench: {error}", file=sys.stderr)
        sys.exit(1)

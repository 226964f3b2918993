#!/usr/bin/env python3
"""The edge bench: the replaced edge at the sampler's balance, the replacement's memory, the sel window."""
import concurrent.futures
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import cost  # noqa: E402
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


# replaced_ring: the reference period's offset from N T cycle by cycle after the restart (ps): one cycle to
# let the restart's -21 ps decay, then steps that move the ring's own edge by a few ps either way
MEMORY_PLAN_PS = [0.0, 0.0, 2.0, -2.0, -2.0, 2.0, 0.0]
GAIN_DTAP = 0.5        # replaced_ring's two taps, this far apart about the tap asked for
OP_SEEDS = 10
OP_PARALLEL = 2        # the operating point's seed runs at a time
OP_RAMP_PS = [4 / 3 * (k - 2) for k in range(5)]  # a seed's ramp, about the nominal's balance: +-2.7 ps
OP_RAMPS = 4           # ramps a seed may take, each moved towards its balance
OP_NOMINAL_PS = [k - 2.0 for k in range(6)]  # the nominal's, about the tap estimate's period
# the restart's cycle ends about 20 ps early on the ring's own edge (its first stages start from rest):
# that much shorter, it ends near the balance and leaves the next cycle little to remember
OP_LEAD_PS = 20.5
SA_READ = 15e-12       # the sampler's inner differential read this long after rclk: its sign is the decision's
SA_SCALE = 0.8         # ... and it saturates towards this share of vdd
FREE_PS, FREE_FIT_PS = 2000, 1000  # the restart cycle's free run read this long, its last FREE_FIT_PS fitted
# the operating point's first reference edge: the bias and the held ring settle within 0.4 ns from uic
# (a 12 mV seed's figures moved 0.008 ps against a 1 ns boot)
OP_RESTART = 0.4e-9
OP_TAIL = 0.5e-9       # the run after a reference edge: its decision is read 0.4 ns after rclk
OP_ANCHOR = 0.3e-9     # the reference's PWL point after the free run's read (op_control)
STEER_G = 10e-3        # tuning_lines: the filters held onto their levels by this conductance, ...
STEER_FADE = 0.12e-9   # ... falling by e every STEER_FADE once the ring has run a nanosecond


class Failed(Exception):
    pass


def deck(header, netlist, vdd, band, tap, edges, nsel, tstop, rep_en=True, name="edge", seed=None, method="gear",
         step=STEP, tuning=False, inner=False, restart=T_RESTART, control=None, anchor=None):
    """The deck's text. edges: the reference's rising edges (s, 50 % points); nsel: [(time, N)];
    seed: None for nominal devices, else 12 mV threshold mismatch drawn with that seed; method and step
    (the largest time step): the integration (the loop bench's warm start reads its ring as the closed
    loop's run will integrate it). tuning: vti and vtp from the real tuning path (tuning_lines) with
    integral tap `tap` (whole) and kp = 0 held, instead of ideal sources. restart: the first reference edge,
    which restarts the held ring (edges[0]). control: the lines that run the deck (op_control) instead of
    a run to tstop; anchor: a time (s) after the edges at which the reference's PWL has a point
    (op_control's altered reference keeps it)."""
    vti = linetune.vti_tap(tap, vdd)
    vtp = vdd * (97 + 15.5) / 225  # midway between the proportional halves at kp = 0
    # the 50 ohm reference with 20 ps edges (0-100 %), high for half a reference period
    pts = [(0.0, 0.0)]
    for t in edges:
        pts += [(t - 10e-12, 0.0), (t + 10e-12, vdd), (t + T_REF / 2 - 10e-12, vdd), (t + T_REF / 2 + 10e-12, 0.0)]
    if anchor is not None:
        pts.append((anchor, 0.0))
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
             f"vref refsrc 0 pwl({ref})", "rref refsrc ref 50", loopdeck.REF_PIN,
             # the analog part of parents/alom_analog.sp that the replaced edge crosses
             "xrx ref rp rn rclk lclk vdd 0 ref_rx",
             "xsf sel lclk sel_q vdd 0 sel_ff",
             "xbias nbias vdd 0 bias",
             "xline rp rn sel osc_en vti vtp b0 b1 b2 b3 nbias ap an k1p k1n k2p k2n vdd 0 line",
             "xdiv k1p k1n n0 n1 rep_en ld sel dv vdd 0 tspc_div",
             "xpd rclk ap an bb bbn vdd 0 bbpd",
             "xob k2p k2n outp outn vdd 0 outbuf",
             # the parent's own nets' wire load, and the loads beyond the analog part
             *[f"cw_{n} {n} 0 {{cwire}}" for n in ("rp", "rn", "vti", "vtp", "nbias", "ap", "an", "k1p", "k1n",
                                                 "k2p", "k2n", "bbn")],
             "cser_p outp 0 20f", "cser_n outn 0 20f",  # the serializer input, 20 fF a side
             # the nets to the logic: wire and the placed logic's pins and route, as in the parent
             loopdeck.logic_pins(),
             *[f"cw_{n} {n} 0 {{cwire}}" for n in ("rclk", "sel", "lclk", "bb", "dv", "sel_q")],
             "cl_lclk lclk 0 {c_lclk}", "cl_bb bb 0 {c_bb}", "cl_dv dv 0 {c_dv}", "cl_selq sel_q 0 {c_selq}",
             *([] if tuning else ["cl_pm bb 0 0.5f"]),  # pmux's select, where the tuning path is ideal
             *(tuning_lines(vdd, tap, netlist, restart) if tuning else [f"vvti vti 0 {vti:.6f}", f"vvtp vtp 0 {vtp:.6f}"]),
             *[f"vb{k} b{k} 0 {vdd if (band >> k) & 1 else 0}" for k in range(4)],
             f"vn0 n0 0 pwl({steps(0)})", f"vn1 n1 0 pwl({steps(1)})",
             f"vrep rep_en 0 {vdd if rep_en else 0}",
             # the aligned entry: ld holds the counter's terminal state while the ring is held; ld falls,
             # osc_en rises while the reference is low, and the next reference edge restarts the ring
             f"vld ld 0 pwl(0 {vdd} {(restart - 0.2e-9) * 1e9:.4f}n {vdd} {(restart - 0.18e-9) * 1e9:.4f}n 0)",
             f"vosc osc_en 0 pwl(0 0 {(restart - 0.15e-9) * 1e9:.4f}n 0 {(restart - 0.13e-9) * 1e9:.4f}n {vdd})",
             f".option method={method} rshunt=1e9",
             f".tran 1p {tstop * 1e9:.4f}n 0 {step} uic",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             *(control or ["run"]),
             f"wrdata {name}.dat v(ap) v(an) v(rclk) v(sel) v(bb) v(outp) v(outn)"
             + (" v(xpd.sl) v(xpd.sr)" if inner else ""),
             "let tran_end = time[length(time) - 1]", "print tran_end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def op_control(vdd, restart, free, tail, fixed=None, cum=None, anchor=None):
    """control lines of an operating point's ramp deck. With free = (from, to) (s): run to `to` and print
    the ring's period `per`, fitted to the rising crossings of ap - an after `from` like
    edgemeas.free_period (the restart's cycle runs free until its replaced edge). The reference edges
    after the restart: `fixed` (s), or from per with cum (s, k = 1, 2, ...: restart + k 16 per + cum[k - 1]),
    set by altering vref (to 10 fs: ngspice substitutes a value with 6 digits), whose PWL keeps its point
    at `anchor` (s, between free's end and the first edge). Then the ramp point by point (edges 2, 3, ...),
    ending at the first early decision or at the last point's read, `tail` after its edge."""
    lines = []
    if free:
        lines += [f"stop when time > {free[1]:.6e}", "run", "let x = v(ap) - v(an)"]
        meas = f"meas tran fr{{}} when x=0 rise={{}} td={free[0]:.6e}"
        lines += [meas.format(1, 1), meas.format(2, 2), meas.format("l", "last"),
                  "let nf = floor((frl - fr1) / (fr2 - fr1) + 0.5) + 1",
                  "let k = 1", "let sk = 0", "let st = 0", "let skk = 0", "let skt = 0", "while k <= nf",
                  meas.format("k", "$&k"), "let sk = sk + k", "let st = st + frk", "let skk = skk + k * k",
                  "let skt = skt + k * frk", "let k = k + 1", "end",
                  "let per = (nf * skt - sk * st) / (nf * skk - sk * sk)", "print per", "delete all"]
    if fixed is not None:
        count = len(fixed)
        lines += [f"let ed{k + 1} = {t:.12e}" for k, t in enumerate(fixed)]
    else:
        count = len(cum)
        lines += [f"let ed{k + 1} = {restart:.12e} + {k + 1} * 16 * per {'-' if c < 0 else '+'} {abs(c):.12e}"
                  for k, c in enumerate(cum)]
        # the reference after the restart: 20 ps edges (0-100 %), high for half a reference period
        pts = [("0", "0"), (f"{(restart - 10e-12):.12e}", "0"), (f"{(restart + 10e-12):.12e}", f"{vdd:.4f}"),
               (f"{(restart + T_REF / 2 - 10e-12):.12e}", f"{vdd:.4f}"), (f"{(restart + T_REF / 2 + 10e-12):.12e}", "0"),
               (f"{anchor:.12e}", "0")]
        for k in range(1, count + 1):
            for j, (dt, v) in enumerate(((-10e-12, "0"), (10e-12, f"{vdd:.4f}"), (T_REF / 2 - 10e-12, f"{vdd:.4f}"),
                                         (T_REF / 2 + 10e-12, "0"))):
                lines.append(f"let pw{k}_{j} = ed{k} {'-' if dt < 0 else '+'} {abs(dt):.6e}")
                pts.append((f"$&pw{k}_{j}", v))
        # ngspice arms a PWL's next corner as a breakpoint only on reaching its last one: the altered corners
        # are reached as breakpoints only through the anchor, armed before the alter
        lines.append("alter @vref[pwl] = [ " + " ".join(f"{t} {v}" for t, v in pts) + " ]")
    lines += [f"let ck{k} = ed{k} + {tail:.6e}" for k in range(2, count + 1)]
    lines += ["compose checks values " + " ".join(f"$&ck{k}" for k in range(2, count + 1)),
              "let k = 0", "let at = checks[0]", "stop when time > $&at", "resume" if free else "run",
              f"while k < {count - 1}", "let b = v(bb)", f"if b[length(b) - 1] < {vdd / 2:.4f}", "break", "end",
              "let k = k + 1", f"if k >= {count - 1}", "break", "end",
              "delete all", "let at = checks[k]", "stop when time > $&at", "resume", "end"]
    return lines


def tuning_lines(vdd, tap, netlist, restart=T_RESTART):
    """The tuning path of parents/alom_analog.sp with the logic's selects held: rdac_int at integral tap
    `tap` (one-hot), lpf_int, rdac_prop at kp = 0 (taps 16 and 15), two lpf_prop, pmux steered by the
    sampler's bb; each filter started at its settled level. The RDACs' supply is its own net: ngspice reads
    a long instance line's node named like a parameter (vdd) as the parameter."""
    if tap != int(tap) or not 0 <= tap <= 66:
        raise Failed(f"the held integral tap must be whole, 0 to 66: {tap}")
    tap = int(tap)
    sel = " ".join("s_on" if k == tap else "s_off" for k in range(67))
    ups = " ".join("s_on" if k == 0 else "s_off" for k in range(16))
    v_int = linetune.vti_tap(tap, vdd)
    v_up, v_dn = linetune.vtp_tap(16, vdd), linetune.vtp_tap(15, vdd)
    ics = {"vint": v_int, "vti": v_int, "vup": v_up, "vupf": v_up, "vdn": v_dn, "vdnf": v_dn, "vtp": v_dn}
    for inst, cell, volts in (("xli", "lpf_int", v_int), ("xlpu", "lpf_prop", v_up), ("xlpd", "lpf_prop", v_dn)):
        ics |= {f"{inst}.{net}": volts for net in filter_nets(netlist, cell)}
    # the line's tuning-load nets near the top of the ring's swing, where they settle: from 0 V they draw
    # their charge from lpf_int for tens of nanoseconds (the ripple bench's finding)
    import ripple
    try:
        ics |= ripple.load_ics(netlist, vdd)
    except ripple.Failed as error:
        raise Failed(str(error)) from None
    # the filters' nodes steered onto their levels until the restarted ring has settled, then let go over
    # STEER_FADE: the running line's gates (their charge moves with the ring's swing) would otherwise kick
    # vti by tens of mV, which lpf_int takes tens of ns to restore
    t0, t1 = restart + 1.0e-9, restart + 2.4e-9
    fade = [(0.0, STEER_G), (t0, STEER_G)] + [(t0 + j * 0.05e-9, STEER_G * np.exp(-j * 0.05e-9 / STEER_FADE))
                                            for j in range(1, int(round((t1 - t0) / 0.05e-9)))] + [(t1, 0.0)]
    lines = ["vdac vd_dac 0 {vdd}", f"vs_on s_on 0 {vdd}", "vs_off s_off 0 0",
             f"xri {sel} vint vd_dac 0 rdac_int", "xli vint vti 0 lpf_int",
             f"xrp {ups} {ups} vup vdn vd_dac 0 rdac_prop",
             "xlpu vup vupf 0 lpf_prop", "xlpd vdn vdnf 0 lpf_prop", "xpm vupf vdnf bb vtp vd_dac 0 pmux",
             *[f"cw_{n} {n} 0 {{cwire}}" for n in ("vint", "vup", "vdn", "vupf", "vdnf")],
             "vgsteer gsteer 0 pwl(" + " ".join(f"{t * 1e9:.4f}n {g:.6g}" for t, g in fade) + ")"]
    for j, (node, volts) in enumerate((n, v) for n, v in ics.items() if n != "vtp" and not n.startswith("xline.")):
        lines.append(f"bsteer{j} {node} 0 i = (v({node}) - {volts:.6f}) * v(gsteer)")
    return lines + [".ic " + " ".join(f"v({n})={v:.6f}" for n, v in ics.items())]


def filter_nets(netlist, cell):
    """A filter cell's inner nets (those of its resistors and capacitors that are not ports)."""
    text = pathlib.Path(netlist).read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not body:
        raise Failed(f"no {cell} in {netlist}")
    ports = {p.lower() for p in body[1].split()}
    nets = set()
    for line in body[2].splitlines():
        words = line.split()
        if words and words[0][0].lower() in "rc":
            nets.update(w.lower() for w in words[1:3])
    return sorted(nets - ports - {"0", "vss"})


def run(folder, text, name, keep_method=False, printed=None):
    """Run a deck through the loop bench's runner (benches/loopdeck.py: a collapsed time step is run once
    more with the other integration method, a second failure or an early stop fails); (end time,
    waveforms). keep_method: a retry keeps the method and shortens the step (loopdeck.run); printed
    takes the values the run printed."""
    folder = pathlib.Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    try:
        end = loopdeck.run(folder, text, name, keep_method=keep_method, printed=printed)
    except loopdeck.Failed as error:
        raise Failed(str(error)) from None
    dat = folder / f"{name}.dat"
    data = np.loadtxt(dat, skiprows=1)
    if not os.environ.get("EDGE_KEEP"):
        dat.unlink()  # no waveform files are kept (EDGE_KEEP=1 keeps them, design work only)
    names = ["time", "ap", "an", "rclk", "sel", "bb", "outp", "outn", "sl", "sr"]
    return end, {n: data[:, k] for k, n in enumerate(names[:data.shape[1]])}


def replaced_ring(header, netlist, vdd, band, tap, folder, n=16, method="gear", step=STEP, parallel=1):
    """The ring replaced by the reference at N = n, on this deck, at a band and (fractional) tap: the
    replacement's memory m and the replaced ring's gain a tap. A free run at the tap gives the period T;
    then at tap -+ GAIN_DTAP / 2, the aligned entry and MEMORY_PLAN_PS's reference periods n T + e_k;
    edgemeas.memory on the cycles after the first gives m and the ring's run D0 from a replaced edge to
    its own nth edge at each tap; edgemeas.replaced_gain their difference. Returns {memory (the two
    taps' mean), memory_lo, memory_hi, memory_resid_ps, tau_slope_s_per_tap (the settled slope of the own
    edge against rclk, s a tap), run_slope_s_per_tap (D0's, s a tap), mhz_per_tap (n / D0 over the tap, a
    cycle's own: the memory left out), mhz_per_tap_settled (through the memory), ring_ghz (free), band,
    tap}. parallel > 1 runs the two taps side by side, each in its own sub-folder (lo, hi). Raises Failed or
    edgemeas.Unreadable."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    label = f"b{band:02d}_t{tap:.3f}".replace(".", "p")
    t_free = T_RESTART + 3e-9
    name = f"ring_free_{label}"
    end, w = run(folder, deck(header, netlist, vdd, band, tap, [T_RESTART], [(0.0, n)], t_free, rep_en=False,
                              name=name, method=method, step=step), name, keep_method=True)
    if end < t_free * 0.999:
        raise Failed(f"{name} stopped at {end * 1e9:.3f} ns")
    period = edgemeas.free_period(w["time"], w["ap"] - w["an"], T_RESTART + 1.0e-9)
    edges = [T_RESTART]
    for e in MEMORY_PLAN_PS:
        edges.append(edges[-1] + n * period + e * 1e-12)
    tstop = edges[-1] + 0.6e-9

    def side_run(side, t):
        name = f"ring_{side}_{label}"
        # run() rewrites .spiceinit, so side by side each tap has a folder of its own
        here = folder / side if parallel > 1 else folder
        here.mkdir(exist_ok=True)
        end, w = run(here, deck(header, netlist, vdd, band, t, edges, [(0.0, n)], tstop, name=name,
                                method=method, step=step), name, keep_method=True)
        if end < tstop * 0.999:
            raise Failed(f"{name} stopped at {end * 1e9:.3f} ns")
        return edgemeas.memory(edgemeas.cycles(w, edges[1:], vdd)[1:])

    sides = (("lo", tap - GAIN_DTAP / 2), ("hi", tap + GAIN_DTAP / 2))
    if parallel > 1:
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            jobs = {side: pool.submit(side_run, side, t) for side, t in sides}
            found = {side: job.result() for side, job in jobs.items()}
    else:
        found = {side: side_run(side, t) for side, t in sides}
    m = 0.5 * (found["lo"]["memory"] + found["hi"]["memory"])
    gain = edgemeas.replaced_gain(found["lo"]["run_s"], found["hi"]["run_s"], GAIN_DTAP, m, n)
    return {"memory": m, "memory_lo": found["lo"]["memory"], "memory_hi": found["hi"]["memory"],
            "memory_resid_ps": 1e12 * max(found["lo"]["resid_s"], found["hi"]["resid_s"]),
            **gain, "ring_ghz": 1e-9 / period, "band": band, "tap": tap}


def searched(folder, header, netlist, vdd, band, tap, ramp, seed=None, tag="op", target=None, period=None):
    """The aligned entry and a ramp at N = 16 with the real tuning path: cycle k's reference period
    16 T + ramp[k] (ps; about (target - 16 T) when target is given), after the restart's cycle,
    OP_LEAD_PS shorter than the first. The ring's period T (unless given) is read in the same run, on
    the restart's cycle while it runs free (FREE_PS after the restart, its last FREE_FIT_PS fitted),
    before its replaced edge. The ramp ends at its first early decision. The replaced cycles' records
    (edgemeas.cycles, each with its e_ps and d, the sampler's inner differential SA_READ after its
    clock), the restart's left out; the ramp as run; and T."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    free = None
    if period is None:
        free = (OP_RESTART + (FREE_PS - FREE_FIT_PS) * 1e-12, OP_RESTART + FREE_PS * 1e-12)
    offsets = [(ramp[0] - OP_LEAD_PS) * 1e-12] + [e * 1e-12 for e in ramp]
    anchor = None
    if target is not None:
        # reference periods target + ramp[k]: the edges do not depend on T
        fixed = list(OP_RESTART + np.cumsum([target + o for o in offsets]))
        control = op_control(vdd, OP_RESTART, free, OP_TAIL, fixed=fixed)
        edges, tstop = [OP_RESTART] + fixed, fixed[-1] + OP_TAIL
    elif period is not None:
        fixed = list(OP_RESTART + np.cumsum([16 * period + o for o in offsets]))
        control = op_control(vdd, OP_RESTART, None, OP_TAIL, fixed=fixed)
        edges, tstop = [OP_RESTART] + fixed, fixed[-1] + OP_TAIL
    else:
        # the edges follow the period read in the run; it ends at the last read, before this bound
        cum = list(np.cumsum(offsets))
        anchor = free[1] + OP_ANCHOR
        control = op_control(vdd, OP_RESTART, free, OP_TAIL, cum=cum, anchor=anchor)
        edges, tstop = [OP_RESTART], OP_RESTART + 1.5 * len(offsets) * T_REF + cum[-1] + OP_TAIL
    printed = {}
    end, w = run(folder, deck(header, netlist, vdd, band, tap, edges, [(0.0, 16)], tstop, name=tag, seed=seed,
                              tuning=True, inner=True, restart=OP_RESTART, control=control,
                              anchor=anchor), tag, printed=printed)
    if period is None:
        if "per" not in printed:
            raise Failed(f"{tag} printed no period of the ring")
        period = printed["per"]
    if target is not None:
        ramp = [e + (target - 16 * period) * 1e12 for e in ramp]
    edges = [OP_RESTART]
    for o in (offsets if target is None else [target - 16 * period + o for o in offsets]):
        edges.append(edges[-1] + 16 * period + o)
    if anchor is not None:
        # the corners as op_control's alter set them (6 digits), the edge midway
        edges = edges[:1] + [0.5 * (float(f"{t - 10e-12:.5e}") + float(f"{t + 10e-12:.5e}")) for t in edges[1:]]
    ran = [t for t in edges[2:] if t + OP_TAIL <= end * 1.0001]
    if not ran:
        raise Failed(f"{tag} stopped at {end * 1e9:.3f} ns")
    recs = edgemeas.cycles(w, edges[1:len(ran) + 2], vdd)[1:]
    if len(ran) < len(ramp) and recs[-1]["q"]:
        raise Failed(f"{tag} stopped at {end * 1e9:.3f} ns on a late decision")
    inner = w["sl"] - w["sr"]
    for r, e in zip(recs, ramp):
        r["e_ps"], r["d"] = e, float(np.interp(r["t_clk"] + SA_READ, w["time"], inner))
    return recs, ramp, period


def operating_point(header, netlist, vdd, folder, band, tap, balance_s, kept, seeds):
    """The replaced edge where the loop works: the whole integral tap at which the replaced ring's own 16th
    edge sits nearest the sampler's balance with the reference at 3.2 ns, with the real tuning path; the
    nominal devices' search about that tap's estimated period, then each 12 mV seed's about the nominal's
    balance. Prints the nominal offset, the seeds', their sigma and 20 log10(f0 (|offset| + 3 sigma))."""
    bracket = linetune.tune.bracket
    if not bracket or None in bracket:
        raise Failed("no tuning slope about the tuned tap (the target lies beyond the band's taps)")
    (_, t_lo, f_lo), (_, t_hi, f_hi) = bracket
    f_mid = 0.5 * (f_lo + f_hi) * 1e9
    run_slope = -16 * (f_hi - f_lo) * 1e9 / (t_hi - t_lo) / f_mid ** 2
    estimate = tap + (T_REF + (1 - kept["memory"]) * balance_s - kept["run_s"]) / run_slope
    op_tap = int(round(estimate))
    print(f"op_tap_estimate = {estimate:.4g}")
    print(f"op_tap = {op_tap}")
    if not 0 <= op_tap <= 66:
        raise Failed(f"the operating point's tap {estimate:.3f} lies outside band {band}'s taps")
    target = T_REF + (op_tap - estimate) * run_slope

    def one(seed, e0=0.0):
        tag = "op_nominal" if seed is None else f"op_seed{seed}"
        ramp = [e + e0 for e in (OP_NOMINAL_PS if seed is None else OP_RAMP_PS)]
        recs, period = [], None
        for attempt in range(OP_RAMPS):
            more, ramp, period = searched(folder / tag, header, netlist, vdd, band, op_tap, ramp, seed=seed,
                                          tag=f"{tag}_{attempt}", period=period,
                                          target=target if seed is None and not attempt else None)
            recs += more
            ds = np.array([r["d"] for r in recs])
            if ds.min() < 0 < ds.max():
                found = edgemeas.balance(recs, inner="d", scale=SA_SCALE * vdd)
                taus = np.array([r["tau"] for r in recs])
                order = np.argsort(taus)
                es = np.array([r["e_ps"] for r in recs])
                e_bal = float(np.interp(found["balance_ps"] * 1e-12, taus[order], es[order]))
                return found, e_bal
            # every cycle on one side: a shorter reference period puts the ring's own edge later (late, d > 0).
            # All late: the whole ramp ran, and the next starts a step above it; all early: the ramp ended
            # on its first point, and the next takes the two steps below that point
            step = ramp[1] - ramp[0]
            ramp = [e + len(ramp) * step for e in ramp] if ds.min() > 0 else [ramp[0] - 2 * step, ramp[0] - step]
        raise Failed(f"{tag}: the balance lies outside {OP_RAMPS} ramps")

    nominal, e_bal = one(None)
    print(f"op_next_err_ps = {nominal['next_err_ps']:.4g}")
    print(f"op_balance_ps = {nominal['balance_ps']:.4g}")
    print(f"op_e_ps = {e_bal:.4g}")
    with concurrent.futures.ThreadPoolExecutor(OP_PARALLEL) as pool:
        found = dict(zip(seeds, pool.map(lambda s: one(s, e_bal)[0], seeds)))
    for seed, got in found.items():
        print(f"op_s{seed:02d}_edge_offset_ps = {got['edge_offset_ps']:.4g}")
        print(f"op_s{seed:02d}_balance_ps = {got['balance_ps']:.4g}")
    spread = edgemeas.offset_spread([g["edge_offset_ps"] * 1e-12 for g in found.values()],
                                    nominal["edge_offset_ps"] * 1e-12)
    print(f"op_seeds = {len(found)}")
    print(f"op_offset_ps = {nominal['edge_offset_ps']:.4g}")
    print(f"op_offset_mean_ps = {spread['mean_s'] * 1e12:.4g}")
    print(f"op_sigma_ps = {spread['sigma_s'] * 1e12:.4g}")
    print(f"op_spur_est_dbc = {spread['spur_dbc']:.4g}")


def main():
    import argparse
    parser = argparse.ArgumentParser(description="Alom edge bench")
    parser.add_argument("--seed", type=int, default=None,
                        help="12 mV mismatch drawn with this seed (design runs for the offset's sigma)")
    parser.add_argument("--op-seeds", type=int, default=OP_SEEDS,
                        help="12 mV seeds at the loop's operating point (0: none, design runs only)")
    args = parser.parse_args()
    header, netlist, folder = linetune.bench_env("edge")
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

    # 3. the sweep (the window bench reads N = 14 and 15 and the handover's margins)
    plan = [(16, LEAD_PS)] + [(16, e) for e in SWEEP_PS]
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
              f"decision {c['q']}  replaced {c['rep_err'] * 1e12:+.3f} ps  next {c['next_err'] * 1e12:+.3f} ps",
              file=sys.stderr)
    found = edgemeas.balance([c for c in cycles[1:] if c["n"] == 16])
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    # the replacement's memory over the sweep's consecutive N = 16 cycles (the first, the restart's, left out)
    last = max(k for k, c in enumerate(cycles) if c["n"] == 16)
    kept = edgemeas.memory(cycles[1:last + 1])
    print(f"memory = {kept['memory']:.4g}")
    print(f"memory_resid_ps = {kept['resid_s'] * 1e12:.4g}")
    if args.op_seeds:
        operating_point(header, netlist, vdd, folder, band, tap, found["balance_ps"] * 1e-12, kept,
                        range(1, args.op_seeds + 1))


if __name__ == "__main__":
    cost.run(main, "edge", (Failed, edgemeas.Unreadable, RuntimeError))


import math
import pathlib
import re
import resource
import subprocess

import numpy as np

import loopdeck

ROOT = pathlib.Path(__file__).resolve().parent.parent
F_REF = 312.5e6
T_REF = 1 / F_REF
T_EDGE0 = 2.2e-9        # reference's first rising edge
R_INT_OUT = 8.3e3        # centre taps and switch, tt
R_PROP_OUT = 4.6e3       # centre and switch, tt
STEP = "80p"             # the counter is inside the ring, so nothing toggles at its rate
OUT_BITS = ([f"t{i}" for i in range(7)] + [f"u{i}" for i in range(4)] + [f"d{i}" for i in range(4)]
            + [f"band{i}" for i in range(4)] + ["nsel0", "nsel1", "rep_en", "osc_en", "ld", "lock", "lol",
                                                "moff", "dist", "done"])


class Failed(Exception):
    pass


def build_logic(folder, defines):
    """compile model_cosim.sv and the RTL with model.vh's defines into folder/model_cosim.vvp"""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.vh").write_text("".join(f"`define {k} {int(v)}\n" for k, v in defines.items()))
    rtl = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    cmd = ["iverilog", "-g2012", "-s", "alom_model_cosim", "-I", str(folder), "-o", str(folder / "model_cosim.vvp"),
           str(ROOT / "benches" / "model_cosim.sv")] + rtl
    done = subprocess.run(cmd, capture_output=True, text=True)
    (folder / "build.log").write_text(" ".join(cmd) + "\n" + done.stdout + done.stderr)
    if done.returncode:
        raise Failed(f"iverilog failed: {done.stderr[-400:]}")
    return folder / "model_cosim.vvp"


def ring_card(fit, vdd):
    """.model card of the fitted ring from fit = {"coef": 16 x 4, "kvtp", "memory" (0 if absent)}"""
    # tau_rst is 50 ps, not 5, so that tc's clear over rp's low half period does not set the step
    words = ["fitted=1", "divider=1", "tau_rst=50p", f"kvtp={fit['kvtp']:.6g}", f"memory={fit.get('memory', 0.0):.6g}"]
    for k, row in enumerate(fit["coef"]):
        words += [f"c{k}_{j}={c:.9g}" for j, c in enumerate(row)]
    lines, line = [], ".model ring_fit ring_phase"
    for w in words:
        if len(line) > 100:
            lines.append(line)
            line = "+"
        line += " " + w
    return "\n".join(lines + [line])


def line_subckt(card):
    """fitted stand-in of the line and its counter"""
    return "\n".join([
        "* line + tspc_div of the model bench: model/ring_phase.va, fitted surface, counter inside (divider = 1)",
        ".subckt ring_div rp en ld n0 n1 ren vti vtp b0 b1 b2 b3 fx apg sel dv vdd vss",
        "aen_in [en rp] [en_d rp_d] rd_in",
        "arp_lo rp_d rplo_d rd_inv",
        "aen_ok en_d rplo_d null null en_ok_d en_okb_d rd_latch",
        "ahold [en_d en_ok_d] hold_d rd_nand",
        "ahold_out [hold_d] [hold] rd_out",
        "Nring rp vss hold vti vtp b0 b1 b2 b3 ld n0 n1 ren fx ap an k1p k1n k2p k2n sel dv apg vdd vss ring_fit",
        ".ends ring_div",
        card,
        ".model rd_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        ".model rd_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=5p t_fall=5p)",
        ".model rd_inv d_inverter(rise_delay=1p fall_delay=1p input_load=1f)",
        ".model rd_nand d_nand(rise_delay=1p fall_delay=1p input_load=1f)",
        ".model rd_latch d_dlatch(data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p ic=1",
        "+ rise_delay=1p fall_delay=1p data_load=1f enable_load=1f set_load=1f reset_load=1f)", ""])


def _pwl(name, pos, neg, points):
    """PWL source of many points, in continuation lines"""
    lines, line = [], f"{name} {pos} {neg} pwl("
    for t, v in points:
        word = f"{t * 1e9:.7f}n {v:.7g}"
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    return "\n".join(lines + [line + " )"])


def noise_sources(vdd, cycles, seed, f_ring, noise=None, step=None, t_ref=T_REF, on_edge=False):
    """seeded reference source and the ring's per-cycle share nz; noise is (ring's N-period error,
    reference path's error) in s rms a cycle or None, and step = (k, dt) lands edge j >= k (j - k + 1) dt late;
    on_edge moves each share's change onto the reference edge's own ramp"""
    rng = np.random.default_rng(seed)
    ring, ref = noise if noise else (0.0, 0.0)
    jit = rng.normal(0.0, ref / math.sqrt(2), cycles + 2)
    share = rng.normal(0.0, ring / t_ref, cycles + 2)
    ref, nz = [(0.0, 0.0)], [(0.0, 0.0)]
    for k in range(cycles + 1):
        t = T_EDGE0 + k * t_ref + jit[k] + (max(0, k - step[0] + 1) * step[1] if step else 0.0)
        ref += [(t - 10e-12, 0.0), (t + 10e-12, vdd), (t + t_ref / 2 - 10e-12, vdd), (t + t_ref / 2 + 10e-12, 0.0)]
        # share changes just after each edge, or over it: the edge's own corners, so no step restarts for it
        if on_edge:
            nz += [(t - 10e-12, nz[-1][1]), (t + 10e-12, -share[k])]
        else:
            nz += [(t + 20e-12, nz[-1][1]), (t + 21e-12, -share[k])]
    return _pwl("vref", "refsrc", "0", ref), _pwl("vnz", "nz", "0", nz)


def deck(header, netlist, osdi, vvp, fit, vdd, cycles, seed, mon_shift=0.0, dist=0.0, f_ring=5e9, noise=None,
         step=None, ics=None, hold_until=None, t_ref=T_REF, lean=False):
    """deck text; mon_shift is the monitor count's share offset, dist the imbalance step, ics {node: volts} a
    warm start whose integral filter is held until hold_until (s), and lean the model bench's cheaper deck:
    the share changes over the reference edge and the detector's gates are nodes of their own"""
    ref, nz = noise_sources(vdd, cycles, seed, f_ring, noise, step, t_ref, on_edge=lean)
    tstop = T_EDGE0 + cycles * t_ref
    names = " ".join(f"d_{n}" for n in reversed(OUT_BITS[:len(OUT_BITS)]))
    pad = " ".join(f"d_pad{k}" for k in range(32 - len(OUT_BITS)))
    tap = " + ".join(f"{2 ** i}*V(t{i})" for i in range(7))
    up = " + ".join(f"{2 ** i}*V(u{i})" for i in range(4))
    dn = " + ".join(f"{2 ** i}*V(d{i})" for i in range(4))
    parts = [
        "* Alom behavioural loop (model bench)",
        ".control", f"pre_osdi {osdi}", ".endc",
        f'.include "{header}"',
        f'.include "{ROOT}/model/standin/ref_rx.sp"',
        f'.include "{ROOT}/model/standin/bbpd.sp"',
        f'.include "{ROOT}/model/standin/pmux.sp"',
        f'.include "{ROOT}/model/standin/sel_ff.sp"',
        f'.include "{netlist}"',
        line_subckt(ring_card(fit, vdd)),
        "vsup vdd 0 {vdd}",
        ref, "rref refsrc ref 50", nz,
        "xrx ref rp rn rclk lclk vdd 0 ref_rx",
        "xsf sel lclk sel_q vdd 0 sel_ff",
        "xring rp osc_en ld nsel0 nsel1 rep_en vti vtp band0 band1 band2 band3 fx apg sel dv vdd 0 ring_div",
        "xpd rclk apg 0 bb bbn vdd 0 bbpd",
        # rdacs from the logic's indices
        f"bri 0 vint I = ((1 + ({tap})/{vdd:.6g})*{vdd:.6g}/68 - V(vint))/({R_INT_OUT:.6g}*rscale)",
        f"brpu 0 vup I = ((113 + ({up})/{vdd:.6g})*{vdd:.6g}/225 - V(vup))/({R_PROP_OUT:.6g}*rscale)",
        f"brpd 0 vdn I = ((112 - ({dn})/{vdd:.6g})*{vdd:.6g}/225 - V(vdn))/({R_PROP_OUT:.6g}*rscale)",
        "xli vint vti 0 lpf_int",
        "xlpu vup vupf 0 lpf_prop", "xlpd vdn vdnf 0 lpf_prop",
        "xpm vupf vdnf bb vtp vdd 0 pmux",
        # ring's share: noise, monitor, imbalance
        f"bfx fx 0 V = V(nz) + {mon_shift:.6g}*V(moff)/{vdd:.6g} + {dist:.6g}*V(dist)/{vdd:.6g}",
        # detector error in ps, + early
        "ce e 0 1",
        *(detector_gates(vdd) if lean else [
            "be 0 e I = 1e12*(0.5*(1+tanh((V(apg)-0.5*V(vdd))/0.01))*0.5*(1-tanh((V(rclk)-0.5*V(vdd))/0.01))"
            "\n+ - 0.5*(1+tanh((V(rclk)-0.5*V(vdd))/0.01))*0.5*(1-tanh((V(apg)-0.5*V(vdd))/0.01)))"
            "\n+ *0.5*(1+tanh((V(sel)-0.5*V(vdd))/0.01))"
            "\n+ - 1e11*V(e)*0.5*(1+tanh((V(dv)-0.5*V(vdd))/0.01))*0.5*(1-tanh((V(sel)-0.5*V(vdd))/0.01))"]),
        "* the logic",
        # use a path relative to the run's folder. ngspice lower-cases sim_args, so an absolute path may
        # not open.
        f'.model cosim_vvp d_cosim simulation="ivlng" sim_args=["{pathlib.Path(vvp).name}"] delay=1e-12',
        ".model cosim_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12",
        ".model cosim_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=5e-12 t_fall=5e-12",
        "acosim_in [lclk bb dv sel_q] [d_lclk d_bb d_dv d_sel_q] cosim_in",
        f"acosim [d_lclk d_bb d_dv d_sel_q] [{pad} {names}] cosim_vvp",
        f"acosim_out [{' '.join('d_' + n for n in OUT_BITS)}] [{' '.join(OUT_BITS)}] cosim_out",
        *([".ic " + " ".join(f"v({node})={volts:.6g}" for node, volts in ics.items())] if ics else []),
        *(loopdeck.hold_lines(ics, hold_until, prefix="") if ics else []),
        # lean: chgtol 1 pC (10 fC by default) checks a small charge to 1e-15 C, not 1e-17, so that the timers'
        # and the ring's resets are not followed down to 1e-5 of their swing. 10 pC moved the detector's mean.
        ".option method=gear rshunt=1e9 interp" + (" chgtol=1e-12" if lean else ""),
        f".tran {t_ref * 1e9:.6f}n {tstop * 1e9:.4f}n 0 {STEP} uic",
        ".save v(e) v(lock) v(vti) v(vtp) v(done)",
        # set xtrtol, as XSPICE A-devices force trtol to 1 unless it is set. 7 (the default) halved the time
        # points.
        ".control", "set xtrtol=7", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        "stop when v(done) > 0.35", "run",
        "wrdata model.dat v(e) v(lock) v(vti) v(vtp)",
        "let tran_end = time[length(time) - 1]", "print tran_end", "rusage all", ".endc", ".end"]
    return "\n".join(parts) + "\n", tstop


def detector_gates(vdd):
    """the detector error's source with each gate a node of its own: the same function, each tanh evaluated
    once a load rather than in every derivative of one long expression"""
    gate = lambda node: f"0.5*(1+tanh((V({node})-{vdd / 2:.6g})/0.01))"  # noqa: E731
    return [f"bge_{n} ge_{n} 0 V = {gate(n)}" for n in ("apg", "rclk", "sel", "dv")] + [
        "be 0 e I = 1e12*(V(ge_apg)*(1-V(ge_rclk)) - V(ge_rclk)*(1-V(ge_apg)))*V(ge_sel)"
        " - 1e11*V(e)*V(ge_dv)*(1-V(ge_sel))"]


def run(folder, name="model"):
    """(log text, cpu seconds) of folder/name.sp; raises Failed on an ngspice failure, error or collapse"""
    folder = pathlib.Path(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    out = (folder / f"{name}.log").read_text(errors="replace")
    bad = re.findall(r"(?m)^.*(?:Error|error:|simulation\(s\) aborted|Timestep too small|Unable to open|"
                     r"mismatched XSPICE/co-simulator).*$", out)
    if done.returncode or bad:
        raise Failed(f"{folder}/{name}.log: {(bad or ['exit code %d' % done.returncode])[0][:200]}")
    return out, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

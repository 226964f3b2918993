#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tb"))
import cost  # noqa: E402
import linetune  # noqa: E402
import loopdeck  # noqa: E402
import ripplemeas  # noqa: E402
from cosim import wrap  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
T_REF = 1 / 312.5e6
N = 16
F_OUT_GHZ = 5.0
# fractions 1/64 (a sparse pattern at f_ref / 64, inside lpf_int's passband), about 1/2 (the fastest
# toggling) and 63/64 (the mirror of the first). A linear model's sweep of every 64th fraction gave rms
# within 3 % of each other and the largest peaks at the two ends.
FRACTIONS = (64, 2048, 4032)
SETTLE_CYCLES = 40             # 128 ns, nine of the filter's 13.5 ns (ss)
READ_CYCLES = 384              # rms moved +-20 % over 256-cycle windows
T0 = 0.1e-9                    # the long runs' first reference edge
SEL_EDGE = 5e-12               # as the logic's bridges in the loop bench
LONG_TMAX = "400p"             # vti is smooth (poles 15 and 36 MHz at tt)
# the line's largest step is 1 ps, which leaves 1.4 fs of numerical noise on 15 periods at tt. The
# tuning decks' 2.5 ps gave 72 fs, against a replaced-period deviation of about 130 fs rms.
LINE_STEP = "1p"
STEP_AT = 2.0e-9               # the step run: vti steps over 0.2 ns from here
STEP_WINDOWS = ((0.8e-9, 2.0e-9), (2.6e-9, 3.8e-9))
STEP_STOP = 3.85e-9
LOAD_START = 0.95              # share of vdd
# the check run holds the filter's nodes on the long run's until T_HOLD, then lets go with the
# conductance falling by e every T_FADE to about 0.1 uS at T_FREE. The ring's own ripple on vti
# (0.85 mV peak to peak at 5 GHz) is then not cut off at one phase. Periods are read after T_FREE.
T_HOLD = 1.0e-9
T_FADE = 0.12e-9
T_FREE = 2.4e-9
G_STEER = 10e-3
CHECK_BLOCKS = 3               # blocks of 16 periods
# check margins (replaced periods deviate 0.1 to 0.5 ps)
CHECK_RATIO = 0.15
CHECK_DIFF_PS = 0.02

SEQ_SV = """`timescale 1ps/1ps
module ripple_seq #(parameter int C = 32, parameter int FRAC = 2048, parameter int CYCLES = 100);
  logic lclk = 1'b0, rst_n = 1'b0;
  logic signed [2:0] m;
  logic [5:0] c_d;
  logic [66:0] int_sel;
  logic [15:0] up_sel, dn_sel;
  alom_mash11 u_mash (.lclk, .rst_n, .frac (12'(FRAC)), .m);
  always_ff @(posedge lclk or negedge rst_n)
    if (!rst_n) c_d <= 6'(C); else c_d <= 6'(C);
  alom_decode #(.RST_C (6'(C)), .RST_KP (4'd0)) u_dec (.lclk, .rst_n, .c (c_d), .m, .kp (4'd0),
                                                       .int_sel, .up_sel, .dn_sel);
  always #1600 lclk = ~lclk;
  integer k, j, ones, tap;
  initial begin
    #2000 rst_n = 1'b1;  // after the first rising edge, which resets the flops
    for (k = 0; k < CYCLES; k = k + 1) begin
      @(posedge lclk); #1;
      ones = 0; tap = -1;
      for (j = 0; j < 67; j = j + 1) if (int_sel[j] === 1'b1) begin ones = ones + 1; tap = j; end
      $display("%0d %0d %0d %0d", k, tap, ones, m);  // cycle, tap, selects high, m
    end
    $finish;
  end
endmodule
"""


class Failed(Exception):
    """a run failed, stopped early or could not be read; the bench exits non-zero"""


# the RTL's sequences

def sequences(folder, code, fractions, cycles):
    """{fraction: taps a reference cycle} from the RTL; fails unless each cycle has one select in c .. c + 3"""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ripple_seq.sv").write_text(SEQ_SV)
    rtl = [str(ROOT / "rtl" / "alom_mash11.sv"), str(ROOT / "rtl" / "alom_decode.sv")]
    found = {}
    for frac in fractions:
        vvp = folder / f"seq_{frac}.vvp"
        cmd = ["iverilog", "-g2012", "-s", "ripple_seq", f"-Pripple_seq.C={code}", f"-Pripple_seq.FRAC={frac}",
               f"-Pripple_seq.CYCLES={cycles}", "-o", str(vvp), str(folder / "ripple_seq.sv"), *rtl]
        done = subprocess.run(cmd, capture_output=True, text=True)
        if done.returncode:
            raise Failed(f"iverilog failed: {(done.stderr or done.stdout)[-300:]}")
        done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
        (folder / f"seq_{frac}.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            raise Failed(f"vvp failed on the fraction {frac}: {done.stderr[-300:]}")
        rows = [line.split() for line in done.stdout.splitlines() if re.match(r"^\d+ -?\d+ \d+ ", line)]
        if len(rows) != cycles:
            raise Failed(f"the RTL gave {len(rows)} cycles of {cycles} at the fraction {frac}")
        taps = np.array([int(r[1]) for r in rows])
        ones = np.array([int(r[2]) for r in rows])
        if np.any(ones != 1) or taps.min() < code or taps.max() > code + 3:
            raise Failed(f"the RTL's selects at the fraction {frac} are not one-hot within taps {code}..{code + 3}")
        found[frac] = taps
    return found


def select_lines(taps, start, vdd):
    """sources for s0 .. s66 selecting taps[n] from start[n] on, each change over SEL_EDGE"""
    lines = []
    for k in range(67):
        on = (np.asarray(taps) == k).astype(int)
        if not on.any():
            lines.append(f"vs{k} s{k} 0 0")
            continue
        pts = [f"0 {on[0] * vdd:.4g}"]
        for n in range(1, len(on)):
            if on[n] != on[n - 1]:
                pts.append(f"{start[n] * 1e9:.6f}n {on[n - 1] * vdd:.4g} {(start[n] + SEL_EDGE) * 1e9:.6f}n "
                           f"{on[n] * vdd:.4g}")
        lines.append(wrap(f"vs{k} s{k} 0 pwl(" + " ".join(pts) + ")"))
    return lines


def subckt(netlist, name):
    """(ports, element lines) of a subcircuit in netlist"""
    text = pathlib.Path(netlist).read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not body:
        raise Failed(f"no {name} in {netlist}")
    lines = [line.split() for line in body[2].splitlines() if line.strip() and not line.startswith("*")]
    return [p.lower() for p in body[1].split()], lines


def filter_nets(netlist):
    """lpf_int's internal nets"""
    ports, lines = subckt(netlist, "lpf_int")
    nets = {w.lower() for words in lines if words[0][0].lower() in "rc" for w in words[1:3]}
    return sorted(nets - set(ports) - {"0", "vss"})


def load_ics(netlist, vdd):
    """starting voltages of the line's tuning-load nets (line_stage nets meeting only capacitors and
    PMOS sources or drains) in every stage"""
    # start them at LOAD_START x vdd, not 0 V. From 0 V they charge through a PMOS barely on at the upper
    # taps, taking 13 ns at tap 49 (tt, wire load doubled), and at tap 62 the period read 0.8 ps long
    # after 20 ns. Started high, the line settled within 1 ns at taps 49, 55 and 62.
    ports, lines = subckt(netlist, "line_stage")
    roles = {}
    for words in lines:
        kind = words[0][0].lower()
        if kind == "c":
            for net in words[1:3]:
                roles.setdefault(net.lower(), set()).add("cap")
        elif kind == "n":
            d, g, src, b, model = (w.lower() for w in words[1:6])
            for net in (d, src):
                roles.setdefault(net, set()).add("psd" if model.startswith("pmos") else "other")
            for net in (g, b):
                roles.setdefault(net, set()).add("other")
        else:
            for net in words[1:3]:
                roles.setdefault(net.lower(), set()).add("other")
    nets = sorted(net for net, r in roles.items() if r == {"cap", "psd"} and net not in ports)
    parent = [line.split() for line in (ROOT / "parents" / "line.sp").read_text().splitlines()]
    stages = [words[0].lower() for words in parent
              if words and words[0].lower().startswith("x") and words[-1].lower() == "line_stage"]
    if not nets or len(stages) != 3:
        raise Failed(f"the line's tuning-load nets were not found (nets {nets}, stages {stages})")
    return {f"xline.{stage}.{net}": LOAD_START * vdd for stage in stages for net in nets}


# decks

def head(header, netlist, title, line=True):
    parts = [f"* Alom ripple bench: {title}", f'.include "{header}"', f'.include "{netlist}"']
    if line:
        parts.append(f'.include "{ROOT}/parents/line.sp"')
    # name the supply net vsupply. ngspice 45 reads a long instance line's node named like a parameter
    # (vdd) as the parameter.
    return parts + ["vsup vsupply 0 {vdd}"]


def line_lines(band, vdd):
    """the loaded line as the line bench runs it, vtp at mid-window"""
    # the reference is held low, as this bench realigns the periods itself and the free ring's periods
    # must follow vti alone.
    lines = ["xbias nbias vsupply 0 bias",
             "xline rp rn sel en vti vtp b0 b1 b2 b3 nbias ap an k1p k1n k2p k2n vsupply 0 line",
             "ven en 0 pwl(0 0 0.25n 0 0.27n {vdd})",
             f"vvtp vtp 0 {vdd / 2:.6f}", *[f"vb{k} b{k} 0 {vdd if (band >> k) & 1 else 0}" for k in range(4)]]
    lines += linetune.loads(vdd, supply="vsupply", reference=False)
    # rshunt because the held ring's off devices leak too little for the solver at ff
    return lines + [".option method=trap rshunt=1e9"]


def rdac_lines():
    return ["xri " + " ".join(f"s{k}" for k in range(67)) + " vint vsupply 0 rdac_int",
            "xli vint vti 0 lpf_int", "cw_vint vint 0 {cwire}", "cw_vti vti 0 {cwire}"]


def tail(tstep, tstop, tmax, name, saved):
    return [f".tran {tstep} {round(tstop * 1e12)}p 0 {tmax} uic", ".control", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=12", "run", f"wrdata {name}.dat " + " ".join(saved),
            "let tran_end = time[length(time) - 1]", "print tran_end", ".endc", ".end"]


def simulate(folder, text, name, tstop, columns):
    """{column: values} of a deck run by loopdeck.run; the waveform file is deleted"""
    end = loopdeck.run(folder, text, name)
    if end < tstop * (1 - 1e-6):
        raise Failed(f"{name} stopped at {end * 1e9:.4f} ns of {tstop * 1e9:.4f} ns")
    path = pathlib.Path(folder) / f"{name}.dat"
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if not os.environ.get("RIPPLE_KEEP"):
        path.unlink()  # RIPPLE_KEEP=1 keeps the waveform files (design work only)
    if data.shape[1] != len(columns) + 1:
        raise Failed(f"{name}.dat has {data.shape[1]} columns, expected {len(columns) + 1}")
    return {"time": data[:, 0], **{c: data[:, k + 1] for k, c in enumerate(columns)}}


# the bench

def main():
    parser = argparse.ArgumentParser(
        description="The ripple bench: the period jitter that the integral path's modulator ripple puts on the output.")
    parser.add_argument("--read-cycles", type=int, default=READ_CYCLES, help="(design work only)")
    parser.add_argument("--long-tmax", default=LONG_TMAX, help="(design work only)")
    parser.add_argument("--warm", default="", help="BAND,CODE: skip the tuning runs (design work only)")
    args = parser.parse_args()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("run it through signoff (signoff sim signoff/alom.toml ripple --corner ...), which gives "
                         "SIGNOFF_HEADER and SIGNOFF_NETLIST")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or "build/ripple").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    vdd = linetune.header_vdd(header)
    read = args.read_cycles
    cycles = SETTLE_CYCLES + read

    # band and code
    if args.warm:
        band, code = map(int, args.warm.split(","))
    else:
        band, tap, _ = linetune.tune(header, netlist, str(folder / "tune"), F_OUT_GHZ)
        below = linetune.tune.bracket[0] if linetune.tune.bracket else None
        code = (below[1] if below and linetune.tune.bracket[1] else tap) - 1
    code = min(63, max(0, code))
    print(f"ripple_band = {band}")
    print(f"ripple_code = {code}")
    lap("tuning")

    # the RTL's selects
    seqs = sequences(folder / "seq", code, FRACTIONS, cycles)
    for frac, taps in seqs.items():
        mean_tap = taps[SETTLE_CYCLES:].mean()
        print(f"f{frac:04d}_mean_tap = {mean_tap:.5f}")
        if abs(mean_tap - (code + 1 + (frac | 1) / 4096)) > 1 / 512 + 4 / read:
            raise Failed(f"the RTL's mean tap {mean_tap:.5f} at the fraction {frac} is not c + 1 + x/4096")

    # the step run: sensitivity and load
    v1, v2 = linetune.vti_tap(code + 1, vdd), linetune.vti_tap(code + 2, vdd)
    loads = load_ics(netlist, vdd)
    text = "\n".join(head(header, netlist, f"step of vti, band {band}, taps {code + 1} to {code + 2}")
                     + line_lines(band, vdd)
                     + [f"vvti vti 0 pwl(0 {v1:.6f} {STEP_AT * 1e9:.4f}n {v1:.6f} {(STEP_AT + 0.2e-9) * 1e9:.4f}n {v2:.6f})",
                        ".ic " + " ".join(f"v({n})={v:.4f}" for n, v in loads.items())]
                     + tail("1p", STEP_STOP, LINE_STEP, "step", ["v(ap,an)", "i(vvti)"])) + "\n"
    w = simulate(folder, text, "step", STEP_STOP, ["apan", "ivti"])
    edges, _ = ripplemeas.periods(w["time"], w["apan"])
    (b_lo, b_hi), (a_lo, a_hi) = STEP_WINDOWS
    t1, t2 = ripplemeas.mean_period(edges, b_lo, b_hi), ripplemeas.mean_period(edges, a_lo, a_hi)
    drift = max(abs(ripplemeas.mean_period(edges, lo, (lo + hi) / 2) - ripplemeas.mean_period(edges, (lo + hi) / 2, hi))
                for lo, hi in STEP_WINDOWS)
    k = (t2 - t1) / (v2 - v1)
    if not t2 < t1 or drift > 0.05 * (t1 - t2):
        raise Failed(f"the step run is not settled or does not tune: periods {t1 * 1e12:.4f} and {t2 * 1e12:.4f} ps, "
                     f"drift within a window {drift * 1e12:.4f} ps")
    charge, _, _ = ripplemeas.step_charge(w["time"], w["ivti"], edges, *STEP_WINDOWS)
    c_line = -charge / (v2 - v1)  # the source's current is negative while it charges the gates
    if not 0 < c_line < 1e-12:
        raise Failed(f"the line's vti load reads {c_line * 1e15:.3f} fF")
    print(f"line_ghz = {1e-9 / t1:.5f}")
    print(f"line_k_ps_per_mv = {k * 1e12 / 1e3:.5f}")
    print(f"line_step_drift_ps = {drift * 1e12:.5f}")
    print(f"vti_load_ff = {c_line * 1e15:.3f}")
    lap("step run")

    # the long runs: rdac_int + lpf_int with the RTL's selects
    nets = filter_nets(netlist)
    saved = ["v(vti)"] + [f"v(xli.{net})" for net in nets]
    starts = T0 + np.arange(cycles) * T_REF
    tstop = round((T0 + cycles * T_REF + 0.05e-9) * 1e12) * 1e-12
    long_runs, results = {}, {}
    for frac, taps in seqs.items():
        v_mean = (taps[SETTLE_CYCLES:].mean() + 1) / 68 * vdd
        ics = {"vint": v_mean, "vti": v_mean} | {f"xli.{net}": v_mean for net in nets}
        text = "\n".join(head(header, netlist, f"rdac_int and lpf_int, code {code}, fraction {frac}", line=False)
                         + rdac_lines()
                         + [f"cline vti 0 {c_line:.6g} $ the running line's vti gates (the step run)"]
                         + select_lines(taps, starts, vdd)
                         + [".ic " + " ".join(f"v({n})={v:.6f}" for n, v in ics.items()), ".option method=trap"]
                         + tail("10p", tstop, args.long_tmax, f"long_{frac}", saved)) + "\n"
        w = simulate(folder, text, f"long_{frac}", tstop, ["vti"] + nets)
        long_runs[frac] = w
        grid = T0 + SETTLE_CYCLES * T_REF + np.arange(read * N + 1) * (T_REF / N)
        own = ripplemeas.quasi_static(w["time"], w["vti"], grid, k)
        dev = ripplemeas.realigned(own, N)
        stats = ripplemeas.deviation_stats(dev)
        ripple = np.std(ripplemeas.interval_means(w["time"], w["vti"], grid))
        results[frac] = (stats, dev)
        for name in ("rms", "peak", "own_rms", "rep_rms"):
            print(f"f{frac:04d}_{name}_ps = {stats[name] * 1e12:.5f}")
        print(f"f{frac:04d}_vti_ripple_uv = {ripple * 1e6:.3f}")
        lap(f"long run {frac}")
    worst = max(results, key=lambda f: results[f][0]["rms"])
    print(f"pj_rms_ps = {results[worst][0]['rms'] * 1e12:.5f}")
    print(f"pj_peak_ps = {max(r[0]['peak'] for r in results.values()) * 1e12:.5f}")
    with open(folder / "ripple.csv", "w") as f:  # a small table for a plot: each read cycle's replaced deviation
        f.write("fraction,cycle,tap,replaced_dev_ps\n")
        for frac, (_, dev) in results.items():
            for j in range(read):
                f.write(f"{frac},{SETTLE_CYCLES + j},{seqs[frac][SETTLE_CYCLES + j]},{dev[j, -1] * 1e12:.5f}\n")

    # the check run at the worst fraction, about its largest replaced deviation
    n_peak = SETTLE_CYCLES + int(np.argmax(np.abs(results[worst][1][:, -1])))
    check(folder, header, netlist, vdd, band, seqs[worst], long_runs[worst], nets, n_peak, k, t1, worst)


def check(folder, header, netlist, vdd, band, taps, long_run, nets, n_peak, k, period, frac):
    """transistor line on transistor rdac_int and lpf_int about n_peak, against the quasi-static periods"""
    count = CHECK_BLOCKS * N
    # stop on whole picoseconds. A stop 0.5 ps past the 1 ps grid ended the run with 'timestep too
    # small' at the stop itself (trap and gear, tt with the wire load doubled).
    tstop = round((T_FREE + (count + 2) * period) * 1e12) * 1e-12
    # long-run time = check-run time + shift; the read starts about one cycle before n_peak
    first, last = T0 + SETTLE_CYCLES * T_REF, T0 + len(taps) * T_REF
    shift = min(max(T0 + (n_peak - 1) * T_REF - T_FREE, first), last - tstop - T_REF)
    cyc = np.arange(int((shift - T0) // T_REF), int((shift + tstop - T0) // T_REF) + 1)
    starts = np.maximum(T0 + cyc * T_REF - shift, 0.0)
    # filter steered onto the long run, then let go
    fade = [(0.0, G_STEER), (T_HOLD, G_STEER)]
    fade += [(T_HOLD + j * 0.05e-9, G_STEER * np.exp(-j * 0.05e-9 / T_FADE))
             for j in range(1, int((T_FREE - T_HOLD) / 0.05e-9))] + [(T_FREE, 0.0)]
    steer = [wrap("vgsteer gsteer 0 pwl(" + " ".join(f"{t * 1e9:.4f}n {g:.6g}" for t, g in fade) + ")")]
    grid = np.arange(0.0, T_FREE + 0.1e-9, 0.025e-9)
    start = {}
    for j, (node, col) in enumerate([("vti", "vti")] + [(f"xli.{net}", net) for net in nets]):
        level = np.interp(grid + shift, long_run["time"], long_run[col])
        start[node] = level[0]
        steer += [wrap(f"vtgt{j} tgt{j} 0 pwl(" + " ".join(f"{t * 1e9:.4f}n {v:.7f}" for t, v in zip(grid, level)) + ")"),
                  f"bsteer{j} {node} 0 i = (v({node}) - v(tgt{j})) * v(gsteer)"]
    text = "\n".join(head(header, netlist, f"check: line on rdac_int and lpf_int, band {band}, fraction {frac}, "
                                           f"from {shift * 1e9:.3f} ns of the long run")
                     + line_lines(band, vdd) + rdac_lines() + select_lines(taps[cyc], starts, vdd) + steer
                     + [".ic " + " ".join(f"v({n})={v:.7f}" for n, v in (start | load_ics(netlist, vdd)).items())]
                     + tail("1p", tstop, LINE_STEP, "check", ["v(ap,an)", "v(vti)"])) + "\n"
    w = simulate(folder, text, "check", tstop, ["apan", "vti"])
    lap("check run")
    edges, p = ripplemeas.periods(w["time"], w["apan"], after=T_FREE)
    if len(p) < count:
        raise Failed(f"the check run gave {len(p)} periods after {T_FREE * 1e9:.2f} ns, fewer than {count}")
    edges, p = edges[: count + 1], p[:count]
    # detrend each sequence. Once let go, vti drifts while lpf_int takes over the line's gate current
    # from the steering, which 10 ns cannot tell from ripple.
    direct = ripplemeas.realigned(ripplemeas.detrend(p), N)
    model = ripplemeas.realigned(ripplemeas.detrend(
        ripplemeas.quasi_static(long_run["time"], long_run["vti"], edges + shift, k)), N)
    own_vti = ripplemeas.realigned(ripplemeas.detrend(ripplemeas.quasi_static(w["time"], w["vti"], edges, k)), N)
    found = ripplemeas.compare(direct, model)
    law = ripplemeas.compare(direct, own_vti)
    vti_direct = ripplemeas.interval_means(w["time"], w["vti"], edges)
    vti_long = ripplemeas.interval_means(long_run["time"], long_run["vti"], edges + shift)
    diff = vti_direct - vti_long
    mid = (edges[:-1] + edges[1:]) / 2
    drift = np.polyfit(mid, diff, 1)[0]
    print(f"check_fraction = {frac}")
    print(f"check_cycle = {(shift + T_FREE - T0) / T_REF:.3f}")
    print(f"check_direct_rms_ps = {found['direct_rms'] * 1e12:.5f}")
    print(f"check_qs_rms_ps = {found['model_rms'] * 1e12:.5f}")
    print(f"check_ratio = {found['ratio']:.4f}")
    print(f"check_max_diff_ps = {found['max_diff'] * 1e12:.5f}")
    print(f"check_law_ratio = {law['ratio']:.4f}")
    print(f"check_law_max_diff_ps = {law['max_diff'] * 1e12:.5f}")
    print(f"check_vti_offset_uv = {diff.mean() * 1e6:.3f}")
    print(f"check_vti_drift_uv_per_ns = {drift * 1e6 * 1e-9:.3f}")
    print(f"check_vti_diff_uv = {np.std(ripplemeas.detrend(diff)) * 1e6:.3f}")
    if abs(found["ratio"] - 1) > CHECK_RATIO or found["max_diff"] > CHECK_DIFF_PS * 1e-12:
        raise Failed(f"the direct run disagrees with the quasi-static periods: rms {found['direct_rms'] * 1e12:.4f} "
                     f"against {found['model_rms'] * 1e12:.4f} ps, largest difference {found['max_diff'] * 1e12:.4f} ps")


def lap(stage):
    """note the core-seconds so far on stderr"""
    print(f"note: {stage} done, {cost.core_minutes() * 60:.1f} core-s so far", file=sys.stderr)


if __name__ == "__main__":
    cost.run(main, "ripple", (Failed, loopdeck.Failed, RuntimeError, ValueError))

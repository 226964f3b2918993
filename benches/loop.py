import argparse
import concurrent.futures
import os
import pathlib
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tb"))

import cosim  # noqa: E402
import edgemeas  # noqa: E402
import linetune  # noqa: E402
import loopdeck  # noqa: E402
import modelmeas as mm  # noqa: E402
import stepmodel  # noqa: E402

F_OUT = 5.0e9  # N = 16
NSEL = 2
T_REF = loopdeck.T_REF
# the lock window is set to 32 by register, shorter than the reset's, and the count of good windows
# stays the reset's. A settled loop at the reset gains drops a window of 16 in 2.7 % of windows and one
# of 32 in 0.02 %.
LOCK_W_LOG2 = 5
READ_CYCLES = 16  # from the flag's rise
# the flag can first rise at cycles 40, 72 and 104 (restart at edge 3, first decision at edge 8)
CAP_CYCLES = 76
# run A at the nominal wire load starts off its warm tap by ten times or more the code's dither in the
# read, and runs with the tracking step in both gears (KI_ACQ = KI_TRK by register): the acquisition
# gear's 0.047 tap step turns a preset into a limit cycle whose phase moves with a 1 MHz shift of the
# balance. The loop's own balance sits 0.32 / 0.20 / 0.09 tap above the warm tap at tt / ss / ff, so
# the presets leave a change of 0.35 to 0.49 tap: a 0.05 tap hop between dither patterns stays near a
# tenth of it, and the flag rises at cycle 72 (104 at ff, whose change is the largest).
SETTLE_PRESET = {"tt": +0.75, "ss": +0.55, "ff": -0.40}
SETTLE_CAP_CYCLES = 108
# run A at the doubled wire load keeps the reset gears, from a preset inside the acquisition gear's reach
PRESET_TAPS = 0.15
PRESET_SIDE = {"tt": +1, "ss": -1, "ff": +1}
SETTLE_FIRST = 3  # run A's settling is compared from the restart's edge, the preset still held
SETTLE_BALANCE_CYCLES = 64  # the model's own balance: its settled code from the warm tap
# run B (make loop-step) lengthens every reference period by STEP_DT from the first edge after run A's
# read (those 16 edges are the baseline). Before the step the code dithers 0.007 to 0.025 tap, and 6 ps
# moves it about 0.45 tap at about 0.012 tap an edge, settled by edge 42; 56 edges are read (the slew and
# 16 more). 6 ps is 3 % of the ring's period, well inside the sampler's +-T/2. The slew leaves a whole
# lock window one-sided, so lol sets and the flag drops, but a warm start does not relock.
STEP_DT = 6.0e-12
STEP_GAP = 0
STEP_CYCLES = 56
NOMINAL_CWIRE = 0.15e-15  # run A's settling is compared at the nominal wire load only
STEP_S = float(loopdeck.STEP[:-1]) * 1e-12

# warm estimate: the tap where the sampler's decision changes sign on this deck, its balance read from
# the sampler's inner differential SA_READ after rclk at each edge (edge.py's reading). Until both signs
# are seen the aim is the ring's edge at rclk's crossing. The 16th edge moves -17.2, -18.5 and -16.4 ps a
# tap near 5.0 GHz at tt, ss and ff.
TAU_AIM = 0.0
TAU_SLOPE = -16e-12
SA_READ = 15e-12
SA_SCALE = 0.8
# the restart's -21 ps decays to 0.2 of itself a cycle, under 0.2 ps by the fourth (the one read)
WARM_CYCLES = 4
WARM_RUNS = 5  # a band's readings: the balance needs both signs seen
# gear's step collapsed at ff's first replacement in the rehearsal run, so ff starts with trap
FIRST_METHOD = {"ff": "trap"}


def main():
    parser = argparse.ArgumentParser(description="the transistor loop at its register reset values")
    parser.add_argument("--standin", default="", help="all, or blocks that run as their ideal models")
    parser.add_argument("--dir", default="")
    parser.add_argument("--step", default=loopdeck.STEP, help="largest time step (design work only)")
    parser.add_argument("--keep", action="store_true", help="keep the waveform file (design work only)")
    parser.add_argument("--warm", default="", help="BAND,TAP: the estimate given, no estimate runs (design work only)")
    parser.add_argument("--cap-cycles", type=int, default=0, help="(design work only)")
    parser.add_argument("--preset", type=float, default=None, help="run A's preset in taps (design work only)")
    parser.add_argument("--settle", action="store_true",
                        help="run A's settling against the model at any wire load (design work only)")
    parser.add_argument("--run-b", action="store_true",
                        help="run A at the reset gears, then run B, the 6 ps period step (make loop-step)")
    args = parser.parse_args()
    folder = pathlib.Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/loop")
    folder.mkdir(parents=True, exist_ok=True)
    folder = folder.resolve()  # the decks run inside it
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("run it through signoff (signoff sim signoff/alom.toml loop --corner ...), which gives "
                         "SIGNOFF_HEADER and SIGNOFF_NETLIST")
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")[:2]
    standins = loopdeck.standin_list(args.standin)

    # stand-ins first: ngspice keeps a subcircuit's first definition
    cells = folder / "cells_used.spice"
    cells.write_text(loopdeck.ring_model(folder, standins)
                     + "".join(f'.include "{loopdeck.ROOT}/model/standin/{name}.sp"\n' for name in standins)
                     + f'.include "{netlist}"\n')

    reset = cosim.WARM_DEFAULTS
    kp = reset["KP"]
    for name in ("KI_MAN", "KI_ACQ", "KI_TRK", "KP"):
        print(f"{name.lower()}_reset = {reset[name]}")
    w_log2, count = min(LOCK_W_LOG2, reset["LOCK_W_LOG2"]), reset["LOCK_L"]
    print(f"lock_window_reset = {1 << reset['LOCK_W_LOG2']}")
    print(f"lock_count_reset = {reset['LOCK_L']}")
    print(f"lock_window_bench = {1 << w_log2}")
    print(f"lock_count_bench = {count}")
    cwire = mm.header_params(pathlib.Path(header).read_text()).get("cwire")
    nominal = not standins and cwire is not None and cwire <= 1.01 * NOMINAL_CWIRE
    run_b = nominal and args.run_b
    settle = (nominal or (args.settle and not standins)) and not args.run_b  # run A's settling against the model
    preset = SETTLE_PRESET.get(corner, +0.3) if settle else PRESET_SIDE.get(corner, +1) * PRESET_TAPS
    if args.preset is not None:
        preset = args.preset
    gears = dict(KI_ACQ=reset["KI_TRK"]) if settle else {}
    cap_cycles = args.cap_cycles or (SETTLE_CAP_CYCLES if settle else CAP_CYCLES)
    print(f"preset_taps = {preset:+.3f}")
    print(f"ki_acq_bench = {gears.get('KI_ACQ', reset['KI_ACQ'])}")
    print(f"lock_cap_cycles = {cap_cycles}")

    points = {}
    if args.warm:
        band, guess = args.warm.split(",")
        band, guess = int(band), float(guess)
    else:  # open-loop runs of the loaded line
        band, guess, _ = linetune.tune(header, str(cells), str(folder / "tune"), F_OUT / 1e9)
        points = dict(linetune.tune.points)
    estimates = {}

    def estimate(method, step):
        """(band, tap, slope) of the warm start with one rung's integration method and step."""
        if (method, step) not in estimates:
            b, t = (band, guess) if not estimates else estimates[list(estimates)[-1]][:2]
            found = {}
            b, t = warm_tap(folder / "warm", header, str(cells), standins, b, t, vdd, kp, method, step, found,
                            most_runs=WARM_RUNS if not estimates else 3)
            estimates[(method, step)] = (b, t, tau_slope(found, b, t) if t is not None else None)
            tag = "" if not len(estimates) > 1 else f"_{method}_{step * 1e12:.3g}ps".replace(".", "p")
            if t is not None:
                print(f"warm_band{tag} = {b}")
                print(f"warm_tap{tag} = {t:.4f}")
        return estimates[(method, step)]

    first_step = float(args.step[:-1]) * 1e-12
    first = FIRST_METHOD.get(corner, "gear")
    if args.warm:
        estimates[(first, first_step)] = (band, guess, None)
    try:
        b, target, _ = estimate(first, first_step)
    except loopdeck.Failed as error:
        # at ff trap collapsed at reference edges (6.5, 9.718, 12.919 ns) on all three rungs of one warm run
        print(f"note: the warm estimate with method={first} failed ({error}); estimating with the other method",
              file=sys.stderr)
        first = "gear" if first == "trap" else "trap"
        b, target, _ = estimate(first, first_step)
    if target is None:
        # no tap reaches 5.0 GHz, so the row fails here
        print("warm_found = 0")
        print("locked = 0")
        return

    cap = cap_cycles * T_REF
    tstop = cap + (READ_CYCLES + (STEP_GAP + STEP_CYCLES + 2 if run_b else 0)) * T_REF
    control = loopdeck.lock_control(vdd, cap, READ_CYCLES * T_REF,
                                    (STEP_DT, STEP_CYCLES, STEP_GAP * T_REF) if run_b else None)
    names = cosim.OUT_BITS
    nodes = {name: name for name in names} | {"code": [f"code{k}" for k in range(18)]}
    used = {}

    def make(method, step):
        """the closed deck for one integration method and step, started at the preset code"""
        b, t, slope = estimate(method, step)
        if t is None:
            raise loopdeck.Failed(f"no warm start found with method={method}, step {step * 1e12:.3g} ps")
        start = min(65.99, max(1.0, t + preset))
        warm = registers(b, *tap_code(start)) | dict(LOCK_W_LOG2=w_log2) | gears
        lines = logic_lines(folder, "logic", warm)
        text, saved, meters = loopdeck.deck(header, str(cells), standins, ([lines], nodes),
                                            loopdeck.warm_ics(vdd, start, kp), f"{tstop * 1e9:.4f}n",
                                            f"{step * 1e12:.3g}p", control=control, method=method,
                                            extra=["xana.ap", "xana.an"])
        used.update(warm=warm, start=start, target=t, saved=saved, meters=meters, tau_slope=slope, method=method,
                    step=f"{step * 1e12:.3g}p")
        key = (method, used["step"])
        if (run_b or settle) and key not in plant:
            plant[key] = pool.submit(step_plant, folder, header, str(cells), vdd, b, t, *key, points)
        print(f"start_tap = {start:.4f}")
        return text

    # the model's plant for each closed deck, beside it (make submits it)
    pool = concurrent.futures.ThreadPoolExecutor(1)
    plant = {}
    printed = {}
    end = loopdeck.run(folder, make(first, first_step), retry_before=0.25 * tstop,
                       remake=make, printed=printed)
    rose = printed.get("lock_stop", cap) < cap * 0.999
    due = printed.get("step_end", printed.get("read_end", cap)) if rose else cap
    if end < due * 0.999:
        raise loopdeck.Failed(f"the run stopped at {end * 1e9:.3f} ns, before {due * 1e9:.3f} ns")
    wave = loopdeck.read(folder, used["saved"], used["meters"])
    if not args.keep:
        (folder / "loop.dat").unlink()
    t_a = printed.get("read_end", end) + 1e-12
    loopdeck.write_trace(folder, {k: v[wave["time"] <= t_a] for k, v in wave.items()}, vdd)  # for the lock plot
    found = loopdeck.figures(wave, vdd, READ_CYCLES)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if "run_a_cpu_s" in printed:
        print(f"run_a_core_minutes = {printed['run_a_cpu_s'] / 60:.3g}")
    if settle and rose:
        # step_agreement: run A's settling against the model's
        edges, codes_t = loopdeck.codes_at_edges({k: v[wave["time"] <= t_a] for k, v in wave.items()}, vdd)
        try:
            for name, value in settle_figures(folder, header, netlist, codes_t, vdd, used, kp,
                                              plant[(used["method"], used["step"])].result()).items():
                print(f"{name} = {value:.6g}")
        except (loopdeck.Failed, stepmodel.Failed) as error:
            print(f"loop bench: run A's settling not compared with the model: {error}", file=sys.stderr)
    elif not run_b:
        why = "no lock flag" if settle else "stand-ins" if standins else "not the nominal wire load"
        print(f"loop bench: run A's settling not compared with the model ({why})", file=sys.stderr)
    if run_b and rose:
        if "step_edge" not in printed:
            raise loopdeck.Failed("run B's step was not placed: the run printed no step_edge")
        k_step = int(round(printed["step_edge"]))
        for name, value in step_figures(folder, header, netlist, wave, vdd, used, kp, k_step,
                                        plant[(used["method"], used["step"])].result()).items():
            print(f"{name} = {value:.6g}")
        print("step_run = 1")
    elif run_b:
        print("loop bench: run B not run (no lock flag)", file=sys.stderr)
        print("step_run = 0")
    pool.shutdown(wait=True)  # a plant still running counts in the cost


def print_cost():
    use = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    print(f"loop_core_minutes = {sum(u.ru_utime + u.ru_stime for u in use) / 60:.3g}")
    print(f"loop_wall_minutes = {(time.time() - STARTED) / 60:.3g}")


def tap_code(tap):
    """(integer code, 12-bit fraction) of a fractional tap: tap = code + 1 + fraction"""
    n = int(round(tap * 4096))
    return n // 4096 - 1, n % 4096


def registers(band, code, frac):
    """warm-start registers (band, code, fraction, N), everything else at reset"""
    return dict(BAND=band, CODE_INT=code, CODE_FRAC=frac, NSEL=NSEL)


def logic_lines(folder, name, warm):
    """build the logic with `warm` and return its deck lines, its path relative to folder"""
    cosim.build(str(folder / name), warm)
    delays = loopdeck.output_delays(os.environ.get("SIGNOFF_CORNER", "tt")[:2])
    # ngspice runs in folder, and a d_cosim path loses its case
    return cosim.deck_lines(str(folder / name), delays=delays).replace(str((folder / name).resolve()), name)


def frozen():
    """integral code fixed for the warm estimate, the modulator still running"""
    return {"KI_MAN": 0}


def step_plant(folder, header, cells, vdd, band, target, method, step, points):
    """the model's plant at the warm start, for run B and run A's settling beside it; returns (fit, figures)"""
    import edge
    try:
        ring = edge.replaced_ring(header, cells, vdd, band, target, folder / "memory", method=method, step=step)
    except (edge.Failed, edgemeas.Unreadable) as error:
        raise loopdeck.Failed(f"the replacement's memory: {error}") from None
    # the slope of the replaced ring's own edge on the edge deck at the warm tap, whose tuning sources are
    # ideal: the warm readings lie near the balance, where the proportional path's dither moves each by
    # about 1.5 ps (a slope of -22 ps a tap from two readings 0.15 tap apart at ff, against -16.4)
    fit, figs = stepmodel.fit_band(header, cells, folder / "step_fit", band, points, target, vdd,
                                   ring["tau_slope_s_per_tap"], memory=ring["memory"])
    figs["step_memory"] = ring["memory"]
    figs["step_ring_tau_slope_ps_per_tap"] = ring["tau_slope_s_per_tap"] * 1e12
    return fit, figs


def settle_figures(folder, header, netlist, codes_t, vdd, used, kp, plant):
    """step_agreement on run A: the transistors' integral code settling from the preset against the
    model's from the same preset error off its own balance, the settled code of a first model run from the
    warm tap (the plant is fitted there)"""
    fit, figs = plant
    last = len(codes_t)
    if last <= SETTLE_FIRST + READ_CYCLES:
        raise loopdeck.Failed(f"run A's settling: {last} edges read")
    offset = codes_t[SETTLE_FIRST] - codes_t[last - READ_CYCLES:last].mean()

    def model(name, tap, cycles):
        code, frac = tap_code(tap)
        regs = dict(used["warm"]) | dict(CODE_INT=code, CODE_FRAC=frac)
        return stepmodel.run(folder / name, header, netlist, fit, vdd, regs, tap, kp, None, cycles)

    own, cpu_a = model("settle_balance", used["target"], SETTLE_BALANCE_CYCLES)
    balance = float(own[-READ_CYCLES:].mean()) + 1  # a code of c is tap c + 1
    start_m = min(65.99, max(1.0, balance + offset))
    codes_m, cpu_b = model("settle_model", start_m, last + 1)
    with open(folder / "settle_codes.csv", "w") as f:  # for the settling plot
        f.write("edge,model_taps,transistor_taps\n")
        for k in range(min(last, len(codes_m))):
            f.write(f"{k},{codes_m[k]:.6f},{codes_t[k]:.6f}\n")
    try:
        agree = mm.settle_error(codes_m, codes_t, SETTLE_FIRST, last, read=READ_CYCLES)
    except ValueError as error:
        raise loopdeck.Failed(f"run A's settling: {error}") from None
    out = {f"settle_{k}": v for k, v in figs.items()}
    if used["tau_slope"] is not None:
        out["settle_tau_slope_ps_per_tap"] = used["tau_slope"] * 1e12
    return out | {"settle_edges": last - SETTLE_FIRST, "settle_model_balance_tap": balance,
                  "settle_model_start_tap": start_m, "settle_change_taps": agree["change_taps"],
                  "settle_model_change_taps": agree["model_change_taps"], "settle_code_dither_taps": agree["dither_taps"],
                  "settle_change_over_dither": agree["change_dither"], "settle_model_core_seconds": cpu_a + cpu_b,
                  "step_err_pct": agree["err_pct"]}


def step_figures(folder, header, netlist, wave, vdd, used, kp, k_step, plant):
    """run B's figures (transistor codes against the fitted model); plant is step_plant's result"""
    _, codes_t = loopdeck.codes_at_edges(wave, vdd)
    fit, figs = plant
    figs = dict(figs)
    codes_m, cpu = stepmodel.run(folder / "step_model", header, netlist, fit, vdd, used["warm"], used["start"],
                                 kp, (k_step, STEP_DT), k_step + STEP_CYCLES + 1)
    with open(folder / "step_codes.csv", "w") as f:  # for the step plot
        f.write("edge,model_taps,transistor_taps\n")
        for k in range(k_step - 16, min(len(codes_t), len(codes_m))):
            f.write(f"{k},{codes_m[k]:.6f},{codes_t[k]:.6f}\n")
    agree = mm.step_error(codes_m, codes_t, k_step, read=STEP_CYCLES)
    if used["tau_slope"] is not None:
        figs["step_tau_slope_ps_per_tap"] = used["tau_slope"] * 1e12
    figs |= {"step_edge": k_step, "step_cycles": STEP_CYCLES, "step_gap_cycles": STEP_GAP, "step_dt_ps": STEP_DT * 1e12,
             "step_change_taps": agree["change_taps"], "step_code_dither_taps": agree["dither_taps"],
             "step_change_over_dither": agree["change_dither"], "step_model_core_seconds": cpu,
             "step_settled": int(agree["settled"])}
    figs |= lol_over_step(wave, vdd, k_step)
    if agree["settled"]:  # a code still moving compares only the slew rate
        figs["step_err_pct"] = agree["err_pct"]
    return figs


def lol_over_step(wave, vdd, k_step):
    """lol and lock 1 ns after each reference edge, before, at the first change (-1 never) and at the end"""
    t = wave["time"]
    edges, _ = loopdeck.codes_at_edges(wave, vdd)
    if len(edges) <= k_step:
        raise loopdeck.Failed(f"run B has {len(edges)} reference edges, the step is at edge {k_step}")
    out = {}
    for name in ("lol", "lock"):
        node = [n for n in wave if n.endswith(name)][0]
        v = np.array([wave[node][min(np.searchsorted(t, e + 1e-9), len(t) - 1)] > vdd / 2 for e in edges])
        moved = np.flatnonzero(v[k_step:] != v[k_step - 1])
        out |= {f"step_{name}_before": int(v[k_step - 1]), f"step_{name}_change_edge": int(moved[0]) if len(moved) else -1,
                f"step_{name}_end": int(v[-1])}
    return out


def warm_tap(folder, header, cells, standins, band, tap, vdd, kp, method="gear", step=None, found=None,
             most_runs=WARM_RUNS):
    """(band, fractional tap) of the warm start on the loop deck, the integral code frozen; tap None when
    most_runs are spent. found collects every reading as {(band, tap): tau}."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    step = step or STEP_S
    edges = [loopdeck.T_EDGE0 + j * T_REF for j in range(3, 3 + WARM_CYCLES)]
    tstop = edges[-1] + 0.6e-9
    found = {} if found is None else found
    pairs = []
    nodes = {name: name for name in cosim.OUT_BITS}
    label = "" if (method, step) == ("gear", STEP_S) else f"{method}{step * 1e12:.3g}p_".replace(".", "p")

    def tau(b, t):
        name = f"warm_{label}b{b:02d}_t{t:.3f}".replace(".", "p")
        lines = logic_lines(folder, f"{name}_logic", registers(b, *tap_code(t)) | frozen())
        text, saved, meters = loopdeck.deck(header, cells, standins, ([lines], nodes),
                                            loopdeck.warm_ics(vdd, t, kp), f"{tstop * 1e9:.4f}n",
                                            f"{step * 1e12:.3g}p", title=f"Alom warm estimate {name}",
                                            method=method, extra=["xana.ap", "xana.an", "xana.xpd.sl", "xana.xpd.sr"],
                                            data=f"{name}.dat")
        end = loopdeck.run(folder, text, name, keep_method=True)
        if end < tstop * 0.999:
            raise loopdeck.Failed(f"{name} stopped at {end * 1e9:.3f} ns")
        wave = loopdeck.read(folder, saved, meters, data=f"{name}.dat")
        (folder / f"{name}.dat").unlink()
        w = {"time": wave["time"], "ap": wave["xana.ap"], "an": wave["xana.an"]} | {
            k: wave[k] for k in ("rclk", "sel", "bb", "outp", "outn")}
        try:
            read = edgemeas.cycles(w, edges, vdd)
        except edgemeas.Unreadable as error:
            raise loopdeck.Failed(f"{name}: {error}") from None
        inner = wave["xana.xpd.sl"] - wave["xana.xpd.sr"]
        ds = [float(np.interp(c["t_clk"] + SA_READ, wave["time"], inner)) for c in read]
        print(f"{name}: tau " + " ".join(f"{c['tau'] * 1e12:+.2f}" for c in read) + " ps, decisions "
              + "".join(str(c["q"]) for c in read) + ", inner " + " ".join(f"{d:+.3f}" for d in ds) + " V",
              file=sys.stderr)
        # the restart's cycle is left out: its ring still starts up
        pairs.extend((c["tau"], d) for c, d in zip(read[1:], ds[1:]))
        value = read[-1]["tau"]
        found[(b, t)] = value
        print(f"{name}_tau_ps = {value * 1e12:.4g}")
        return value

    return search(tau, band, tap, found, pairs, SA_SCALE * vdd, most_runs)


def own_balance(pairs, scale):
    """the ring's edge minus rclk (s) where the sampler's inner differential passes zero, from (tau, d)
    pairs of any runs of the deck: interpolated between the latest early and the earliest late edge, d
    straightened as atanh(d / scale) as regeneration saturates it like a tanh; None until both signs are
    seen within 3 ps"""
    lo, hi = bracket(pairs)
    if lo is None:
        return None
    if hi <= lo:  # the sides overlap by the readings' noise
        return float((lo + hi) / 2)
    if hi - lo > 3e-12:
        return None
    d_lo = [d for t, d in pairs if t == lo and d < 0][0]
    d_hi = [d for t, d in pairs if t == hi and d >= 0][0]
    y_lo, y_hi = (np.arctanh(np.clip(d / scale, -0.99, 0.99)) for d in (d_lo, d_hi))
    return float(lo + (hi - lo) * (0 - y_lo) / (y_hi - y_lo))


def bracket(pairs):
    """(latest early edge, earliest late edge) of the pairs, (None, None) until both signs are seen"""
    early = [t for t, d in pairs if d < 0]
    late = [t for t, d in pairs if d >= 0]
    if not early or not late:
        return None, None
    return max(early), min(late)


def search(tau, band, tap, found, pairs, scale, most_runs=WARM_RUNS):
    """secant search for the tap whose edge sits at the deck's own balance (own_balance of the pairs that
    each tau reading adds to); returns (band, tap) from the band's line fit, or (band, None)"""
    moved = False
    def aim():
        found_here = own_balance(pairs, scale)
        if found_here is not None:
            return found_here
        lo, hi = bracket(pairs)
        # a wide bracket: half a picosecond inside its nearer side, so the next edges can close it
        return TAU_AIM if lo is None else min(max(TAU_AIM, lo + 0.5e-12), hi - 0.5e-12)

    t_a = round(min(65.9, max(1.0, tap)), 3)
    x_a = tau(band, t_a)
    # keep the second reading 0.15 tap or more from the first. A reading moves by up to 0.4 ps with the
    # modulator's pattern, so two close readings give a poor slope.
    move = (aim() - x_a) / TAU_SLOPE
    t_b = round(min(65.9, max(1.0, t_a + (move if abs(move) >= 0.15 else (0.15 if move >= 0 else -0.15)))), 3)
    while True:
        x_b = tau(band, t_b)
        if x_a == x_b:
            break
        target = aim()
        guess = t_b + (target - x_b) * (t_b - t_a) / (x_b - x_a)
        seen = own_balance(pairs, scale) is not None
        if not seen and abs(guess - t_b) < 0.06:
            # one sign only: step about 1 ps towards the other (a larger tap brings the edge earlier)
            guess = t_b + (0.06 if x_b > target else -0.06)
        near = min(abs(x_a - target), abs(x_b - target)) < 0.5e-12 or abs(guess - t_b) < 0.03
        if seen and (near or (x_a - target) * (x_b - target) < 0):  # close, or the last two bracket it
            print(f"warm_runs = {len(found)}")
            print(f"warm_balance_ps = {target * 1e12:.4g}")
            fit = line_fit(found, band)
            return band, round(min(65.9, max(1.0, (target - fit[1]) / fit[0])), 4)
        if sum(b == band for b, _ in found) >= most_runs:
            break
        if (guess < 1 and band < 15 or guess > 65.9 and band > 0) and not moved:
            # one move to a neighbouring band (a larger code is a slower line)
            band, moved = band + (1 if guess < 1 else -1), True
            t_a, t_b = (33.0, 34.0) if guess < 1 else (32.0, 31.0)
            x_a = tau(band, t_a)
        else:  # tap = code + 1 + fraction, code 0 to 63
            t_a, x_a, t_b = t_b, x_b, round(min(65.9, max(1.0, guess)), 3)
    print(f"warm_runs = {len(found)}")
    return band, None


def line_fit(found, band, near=None, span=1.0):
    """(slope s a tap, intercept s) of the band's readings, within span of `near` when given"""
    pts = [(t, x) for (b, t), x in found.items() if b == band and (near is None or abs(t - near) <= span)]
    taps, taus = zip(*pts)
    return tuple(float(c) for c in np.polyfit(taps, taus, 1))


def tau_slope(found, band, target):
    """d tau / d tap (s a tap) within a tap of `target`, None with fewer than two taps"""
    if len({t for (b, t) in found if b == band and abs(t - target) <= 1.0}) < 2:
        return None
    return line_fit(found, band, target)[0]


STARTED = time.time()

if __name__ == "__main__":
    try:
        main()
    except loopdeck.Failed as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
    finally:  # every run, failed or without a warm start, prints its cost
        print_cost()

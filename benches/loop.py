"""Alom's loop bench, run A of the plan (Alom architecture, "Benches, rows and cost"): the product as wired.

At the corner that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR), it
 1. measures the line's tuning with a few short open-loop runs (benches/linetune.py) for the band, then
    the ring replaced by the reference at N = 16 (warm_replaced) for the warm-start integral code;
 2. builds the logic (the real RTL through d_cosim) with those registers and a short lock window;
 3. runs the whole transistor deck: the boot writes the registers, the aligned entry restarts the ring
    from a reference edge, the loop tracks, the lock detector decides, then 32 reference cycles are read;
 4. prints locked, spur_dbc (only once the lock flag is up), analog_power_mw, the largest other tone,
    and each block's power.
By hand: python3 benches/loop.py [--standin all|NAME,...] [--corner tt|ss|ff] [--dir FOLDER]; with stand-ins
named, those blocks run as the ideal models of model/standin/ (the behavioural loop)."""

import argparse
import os
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tb"))

import linetune  # noqa: E402
import loopdeck  # noqa: E402
import modelmeas as mm  # noqa: E402
import stepmodel  # noqa: E402

READ_CYCLES = 32  # run A's read window (Alom architecture, "Benches, rows and cost")
F_OUT = 5.0e9  # N = 16
# Warm-start registers (alom_regs): N = 16; gains for a first lock from a warm start within a third of a
# tap (chosen with a discrete-time model of the loop, docs/loop.md).
NSEL = 2
KI_ACQ, KI_TRK, KP = 5, 4, 2
LOCK_W_LOG2, LOCK_L = 4, 1
# The cosim boot (tb/alom_cosim.sv): the registers reset to the warm-start values (parameters of
# alom_logic), rst_n is low at edge 1, ld falls at edge 2 and the aligned restart is edge 3 (P1).
BOOT_CYCLES = 3
# From the restart to the read window: 5 ignored decisions and two 16-decision lock windows (the flag
# rises at cycle 24 after a good first window, at 40 after a good second one), with a margin of one cycle.
# The warm start from the replaced ring (warm_replaced) lies within 0.03 tap of the tap the loop settles
# on at tt (30.58 against 30.56) and 0.07 at ss, so the first window is good: the flag rose at cycle 24
# at tt and ss in CI's runs. At ff the estimate was 0.42 tap high while the loop ran with trap and the
# estimate with gear (docs/failures.md); each rung of the runner's ladder now has its own estimate.
SETTLE_CYCLES = 38
# Run B: from edge BOOT + settle + read on, every reference period is STEP_DT longer, a step of the
# detector's input that the integral code takes up; its code is read for STEP_CYCLES edges, against the
# model's (benches/stepmodel.py). The proportional path's dither leaves a dead band of up to 0.8 ps that
# the integral path does not take up (the model at tt: 2.0 ps moved the code 0.0625 tap, 3.0 ps 0.133),
# and at 2.5 ps the code at ss was still slewing at the 40th edge (0.137 tap, CI run of 834b221), which
# compares only the slew rate, the same RTL's. So the step is 2.0 ps: 0.06 to 0.11 tap at 16 to 18.3 ps
# of the ring's 16th edge a tap, 16 to 28 one-sided decisions at ki_trk 4 (16/4096 tap each), and more
# than ten times the code's dither in lock (printed: step_change_over_dither). A code still slewing at
# the end of the read is printed as step_settled = 0, with no step_err_pct.
STEP_CYCLES = 40
STEP_DT = 2.0e-12
NOMINAL_CWIRE = 0.15e-15  # the specification's wire load of every local net (the stretch rows double it)
STEP_S = float(loopdeck.STEP[:-1]) * 1e-12  # the runner's first largest step (s)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--standin", default="", help="all, or blocks that run as their ideal models")
    parser.add_argument("--dir", default="")
    parser.add_argument("--settle-cycles", type=int, default=SETTLE_CYCLES,
                        help="reference cycles after the boot before the read window")
    parser.add_argument("--step", default=loopdeck.STEP, help="largest time step (design work only)")
    parser.add_argument("--read-cycles", type=int, default=READ_CYCLES, help="(design work only)")
    parser.add_argument("--keep", action="store_true", help="keep the waveform file (design work only)")
    parser.add_argument("--warm", default="", help="BAND,TAP: skip the tuning runs (design work only)")
    parser.add_argument("--gains", default="", help="KI_ACQ,KI_TRK,KP (design work only)")
    parser.add_argument("--no-step", action="store_true", help="run A alone, no run B (design work only)")
    args = parser.parse_args()
    folder = pathlib.Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/loop")
    folder.mkdir(parents=True, exist_ok=True)
    folder = folder.resolve()  # the decks run inside it: their paths to it must not be relative
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("run it through signoff (signoff sim signoff/alom.toml loop --corner ...), which gives "
                         "SIGNOFF_HEADER and SIGNOFF_NETLIST")
    vdd = float(os.environ["SIGNOFF_VDD"])
    standins = loopdeck.standin_list(args.standin)
    started = time.time()

    # The cells the decks see: the chosen stand-ins first (ngspice keeps a subcircuit's first definition).
    cells = folder / "cells_used.spice"
    cells.write_text(loopdeck.ring_model(folder, standins)
                     + "".join(f'.include "{loopdeck.ROOT}/model/standin/{name}.sp"\n' for name in standins)
                     + f'.include "{netlist}"\n')

    if args.warm:
        band, tap = map(int, args.warm.split(","))
    else:  # a few short open-loop runs of the line at this corner
        band, tap, _ = linetune.tune(header, str(cells), str(folder / "tune"), F_OUT / 1e9)
    # The warm-start code stands for the registers that a previous lock left: the tap at which the ring,
    # replaced by the reference at N = 16, puts its own 16th edge where the sampler balances (see
    # warm_replaced). The loop's acquisition budget is about a tenth of a tap (docs/loop.md): a ring
    # running free (replacement off) misses it by 0.2 tap at tt and ss and 0.5 tap at ff, since every
    # replacement shortens the next period (the edge bench's next_err) and the loop makes that up.
    if standins:  # the behavioural loop: the stand-ins' ring running free in the whole analog part
        band, target = warm_code(folder, header, str(cells), standins, band, tap, vdd)
    else:
        readings = {}
        band, target = warm_replaced(folder / "warm", header, netlist, band, tap, vdd, found=readings)
    if target is None:
        # The line reaches no tap for 5.0 GHz at this corner: the circuit's miss, not the bench's. The loop
        # can't lock, so the bench reports that and prints no spur (the row fails at this corner).
        print("warm_found = 0")
        print("locked = 0")
        return
    print(f"warm_band = {band}")
    print(f"warm_tap = {target:.4f}")

    import cosim  # tb/cosim.py: builds the logic (Icarus) for d_cosim and gives the deck's lines
    ki_acq, ki_trk, kp = map(int, args.gains.split(",")) if args.gains else (KI_ACQ, KI_TRK, KP)
    # Run B (Alom architecture, "Benches, rows and cost") follows run A in the same transient, at the
    # nominal wire load only: with doubled wire (the stretch rows) its 40 cycles would add about 25
    # core-minutes to each of three runs, past CI's time (signoff/pending, wire2).
    cwire = mm.header_params(pathlib.Path(header).read_text()).get("cwire")
    run_b = not standins and not args.no_step and cwire is not None and cwire <= 1.01 * NOMINAL_CWIRE
    step_cycles = STEP_CYCLES if run_b else 0
    cycles_a = BOOT_CYCLES + args.settle_cycles + args.read_cycles
    k_step = cycles_a  # the reference edge that comes STEP_DT late: run A's window ends just before it
    cycles = cycles_a + step_cycles
    tstop = f"{cycles * loopdeck.T_REF * 1e9 + 0.1:.4f}n"
    names = cosim.OUT_BITS
    nodes = {name: name for name in names} | {"code": [f"code{k}" for k in range(0 if run_b else 12, 18)]}
    # each rung's warm start: (band, tap, d tau / d tap from its readings)
    estimates = {("gear", STEP_S): (band, target, None if standins else tau_slope(readings, band, target))}
    used = {}

    def make(method, step):
        """The deck for one rung of the runner's ladder (loopdeck.run): the warm start estimated with the
        same integration (warm_replaced), the logic built with its registers."""
        if (method, step) not in estimates:
            b, t, _ = estimates[list(estimates)[-1]]
            found = {}
            b, t = warm_replaced(folder / "warm", header, netlist, b, None, vdd, method=method, step=step,
                                 start=(b, t), found=found)
            if t is None:
                raise loopdeck.Failed(f"no warm start found with method={method}, step {step * 1e12:.3g} ps")
            print(f"warm_tap_{method}_{step * 1e12:.3g}ps".replace(".", "p") + f" = {t:.4f}")
            estimates[(method, step)] = (b, t, tau_slope(found, b, t))
        b, t, slope = estimates[(method, step)]
        code, frac = int(t) - 1, int(round((t - int(t)) * 4096)) % 4096
        warm = dict(BAND=b, CODE_INT=code, CODE_FRAC=frac, KI_ACQ=ki_acq, KI_TRK=ki_trk, KP=kp, NSEL=NSEL,
                    LOCK_W_LOG2=LOCK_W_LOG2, LOCK_L=LOCK_L)
        cosim.build(str(folder / "logic"), warm)
        # ngspice runs in the folder: a relative path to the compiled logic (sim_args' case is not kept)
        lines = cosim.deck_lines(str(folder / "logic")).replace(str((folder / "logic").resolve()), "logic")
        # Warm start: the integral filter starts charged to its mean tap (code + 1 + fraction), the
        # proportional filters to their two levels.
        ics = loopdeck.warm_ics(vdd, t, kp)
        text, saved, meters = loopdeck.deck(header, str(cells), standins, ([lines], nodes), ics, tstop,
                                            f"{step * 1e12:.3g}p", ref_step=(k_step, STEP_DT) if run_b else None,
                                            method=method)
        used.update(warm=warm, target=t, saved=saved, meters=meters, tau_slope=slope)
        return text

    first = make("gear", float(args.step[:-1]) * 1e-12)
    # a collapsed step is run again only within the first quarter of the run, each time with the warm
    # start estimated anew for the rung's method and step
    end = loopdeck.run(folder, first, retry_before=0.25 * cycles * loopdeck.T_REF, remake=None if standins else make)
    if end < cycles * loopdeck.T_REF:
        raise loopdeck.Failed(f"the run stopped at {end * 1e9:.3f} ns, before {tstop}")
    wave = loopdeck.read(folder, used["saved"], used["meters"])
    t_a = cycles_a * loopdeck.T_REF + 0.1e-9
    loopdeck.write_trace(folder, {k: v[wave["time"] <= t_a] for k, v in wave.items()}, vdd)  # the lock plot's
    if not args.keep:
        (folder / "loop.dat").unlink()  # no waveform files are kept
    found = loopdeck.figures(wave, vdd, args.read_cycles, t_end=t_a)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if run_b:
        points = linetune.tune.points if not args.warm else {}
        for name, value in step_figures(folder, header, netlist, str(cells), wave, vdd, used, kp, k_step, cycles,
                                        points).items():
            print(f"{name} = {value:.6g}")
    else:
        print("step_run = 0")
    print(f"loop_core_minutes = {(time.time() - started) / 60:.3g}")


def step_figures(folder, header, netlist, cells, wave, vdd, used, kp, k_step, cycles, points):
    """Run B's figures: the transistors' integral code after each reference edge (wave), the model's run of
    the same warm start and step (benches/stepmodel.py, fitted to the band's points and the replaced
    ring's slope), their agreement (benches/modelmeas.py, step_error) and the fit's figures; the two codes
    go to step_codes.csv beside the run."""
    _, codes_t = loopdeck.codes_at_edges(wave, vdd)
    fit, figs = stepmodel.fit_band(header, cells, folder / "step_fit", used["warm"]["BAND"], points,
                                   used["target"], vdd, used["tau_slope"])
    codes_m, cpu = stepmodel.run(folder / "step_model", header, netlist, fit, vdd, used["warm"], used["target"],
                                 kp, (k_step, STEP_DT), cycles + 1)
    with open(folder / "step_codes.csv", "w") as f:  # the two codes of run B, for the datasheet's plot
        f.write("edge,model_taps,transistor_taps\n")
        for k in range(k_step - 16, min(len(codes_t), len(codes_m))):
            f.write(f"{k},{codes_m[k]:.6f},{codes_t[k]:.6f}\n")
    agree = mm.step_error(codes_m, codes_t, k_step, read=STEP_CYCLES)
    if used["tau_slope"] is not None:
        figs["step_tau_slope_ps_per_tap"] = used["tau_slope"] * 1e12
    figs |= {"step_dt_ps": STEP_DT * 1e12, "step_change_taps": agree["change_taps"],
             "step_code_dither_taps": agree["dither_taps"], "step_change_over_dither": agree["change_dither"],
             "step_model_core_seconds": cpu, "step_settled": int(agree["settled"])}
    if agree["settled"]:  # a code still slewing compares only the slew rate: no figure
        figs["step_err_pct"] = agree["err_pct"]
    return figs


# The sampler's balance: the ring's own edge (ap - an rising crossing) minus rclk's rising crossing at
# which the decisions turn from early to late. The edge bench read -1.36, -0.74 and -1.36 ps at tt, ss
# and ff (CI run of 12792dd); the warm start aims at -1.0 ps, and the spread costs under 0.03 tap (the
# crossing moves about 15 ps a tap), which the loop takes up.
TAU_BALANCE = -1.0e-12
WARM_CYCLES = 4  # replaced cycles after the restart; the last is read (each carries 0.2 of the last's
# error: the restart's -21 ps is under 0.2 ps by the fourth)


def warm_replaced(folder, header, netlist, band, tap, vdd, most_runs=6, method="gear", step=None, start=None,
                  found=None):
    """(band, fractional tap) for the warm start, from the ring replaced at N = 16: the edge bench's deck
    (benches/edge.py: ref_rx, line, tspc_div, bbpd, outbuf, bias; the tuning inputs as ideal sources, vtp
    midway between the proportional halves as the balanced loop's mean) with the aligned entry and the
    reference at exactly 16 ring periods of 5.0 GHz. In the last of WARM_CYCLES cycles it reads tau, the
    ring's own 16th edge minus rclk, and moves the tap by secant steps (taps are continuous here: the
    RDAC's fraction comes from the MASH) until tau is within 0.5 ps of TAU_BALANCE, at most most_runs runs.
    method and step (s; None: loopdeck.STEP): the closed loop's integration, which the estimate must share:
    at ff the ring's 16th edge lies 7 ps later with gear than with trap at the same tap (docs/failures.md).
    start = (band, tap): a previous estimate to begin the secant steps from (no free run). found: a dict
    that takes every reading, {(band, tap): tau} (run B's model reads the slope from it, tau_slope)."""
    import edge
    import edgemeas
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    edges = [edge.T_RESTART + k * loopdeck.T_REF for k in range(WARM_CYCLES + 1)]
    tstop = edges[-1] + 0.6e-9
    found = {} if found is None else found

    step = step or STEP_S
    label = "" if (method, step) == ("gear", 2e-12) else f"{method}{step * 1e12:.3g}p_".replace(".", "p")
    step_text = f"{step * 1e12:.3g}p"

    def tau(b, t):
        name = f"warm_{label}b{b:02d}_t{t:.3f}".replace(".", "p")
        text = edge.deck(header, netlist, vdd, b, t, edges, [(0.0, 16)], tstop, name=name, method=method,
                         step=step_text)
        end, w = edge.run(folder, text, name, keep_method=True)
        if end < tstop * 0.999:
            raise loopdeck.Failed(f"{name} stopped at {end * 1e9:.3f} ns")
        try:
            value = edgemeas.cycles(w, edges[1:], vdd)[-1]["tau"]
        except edgemeas.Unreadable as error:
            raise loopdeck.Failed(f"{name}: {error}") from None
        found[(b, t)] = value
        print(f"{name}_tau_ps = {value * 1e12:.4g}")
        return value

    # The line bench's tap (light loads) lies 4 to 5 taps above this deck's at tt, ss and ff, some 80 ps of
    # crossing, near where a crossing can no longer be told from the next period's. So the ring first runs
    # free in this deck (replacement off) for its frequency at that tap, and the first replaced run is at
    # the tap that the usual tuning slope gives (0.45 % a tap near 5.0 GHz: 0.46, 0.47 and 0.42 % at tt,
    # ss and ff in this revision's free runs).
    if start is not None:
        band, t_a = start[0], round(start[1], 3)
    else:
        t_free = edge.T_RESTART + 3e-9
        text = edge.deck(header, netlist, vdd, band, float(tap), [edge.T_RESTART], [(0.0, 16)], t_free,
                         rep_en=False, name="warm_free", method=method, step=step_text)
        end, w = edge.run(folder, text, "warm_free", keep_method=True)
        if end < t_free * 0.999:
            raise loopdeck.Failed(f"warm_free stopped at {end * 1e9:.3f} ns")
        f_free = 1 / edgemeas.free_period(w["time"], w["ap"] - w["an"], edge.T_RESTART + 1.0e-9)
        print(f"warm_free_ghz = {f_free / 1e9:.5g}")
        t_a = round(min(63.0, max(1.0, tap + (F_OUT / f_free - 1) / 0.0045)), 3)
    # then secant steps, the first from the crossing's usual slope, about -16 ps a tap near 5.0 GHz at every
    # corner (tt -17.2, ss -18.5, ff -16.4 ps in this revision's design runs)
    x_a = tau(band, t_a)
    if abs(x_a - TAU_BALANCE) < 0.5e-12:
        return band, t_a
    t_b = round(min(64.9, max(1.0, t_a + (TAU_BALANCE - x_a) / -16e-12)), 3)
    if t_b == t_a:
        t_b = t_a + 1 if t_a < 64 else t_a - 1
    x_b = tau(band, t_b)
    while len(found) < most_runs:
        if abs(x_b - TAU_BALANCE) < 0.5e-12:
            return band, t_b
        if x_a == x_b:
            break
        guess = t_b + (TAU_BALANCE - x_b) * (t_b - t_a) / (x_b - x_a)
        if guess < 1 and band < 15:  # a larger band code is a slower line
            band, t_a, t_b = band + 1, 33.0, 34.0
        elif guess > 64.9 and band > 0:
            band, t_a, t_b = band - 1, 31.0, 32.0
        else:  # the integral code runs 0 to 63 and the tap is code + 1 + the MASH's fraction
            t_a, x_a, t_b = t_b, x_b, round(min(64.9, max(1.0, guess)), 3)
            x_b = tau(band, t_b)
            continue
        x_a, x_b = tau(band, t_a), tau(band, t_b)
    print(f"warm_search_runs = {len(found)}")
    return band, None


def tau_slope(found, band, target):
    """d tau / d tap (s a tap) from the two readings of warm_replaced in `band` nearest `target`; None
    when there are fewer than two."""
    near = sorted((abs(t - target), t, x) for (b, t), x in found.items() if b == band)[:2]
    if len(near) < 2 or near[0][1] == near[1][1]:
        return None
    return (near[0][2] - near[1][2]) / (near[0][1] - near[1][1])


def warm_code(folder, header, cells, standins, band, tap, vdd, most_runs=8):
    """(band, fractional tap) at which the free line runs at F_OUT, by secant steps over the taps;
    a target beyond a band's taps moves to the neighbouring band. Bounded by most_runs runs."""
    found = {}

    def f(b, t):
        if (b, t) not in found:
            if len(found) >= most_runs:
                raise StopIteration
            text, tstop = loopdeck.open_loop(header, cells, standins, b, t, vdd)
            try:
                found[(b, t)] = loopdeck.free_frequency(folder, text, tstop, f"free_b{b}_t{t}")
            except loopdeck.Failed as error:
                if "does not run" not in str(error):
                    raise
                print(f"free_b{b:02d}_t{t:02d}_runs = 0")  # the line itself stopped: the circuit's miss
                raise StopIteration from None
            print(f"free_b{b:02d}_t{t:02d}_ghz = {found[(b, t)] / 1e9:.6g}")
        return found[(b, t)]

    t_a, t_b = tap, min(66, tap + 4)
    try:
        return _secant(f, band, t_a, t_b, most_runs)
    except StopIteration:
        print(f"warm_search_runs = {len(found)}")
        return band, None


def _secant(f, band, t_a, t_b, most_runs):
    """The secant steps of warm_code; StopIteration when its runs are spent."""
    for _ in range(most_runs):
        f_a, f_b = f(band, t_a), f(band, t_b)
        if f_a == f_b:
            raise StopIteration
        guess = t_a + (F_OUT - f_a) / (f_b - f_a) * (t_b - t_a)
        if guess < 1 and band < 15:
            band, t_a, t_b = band + 1, 33, 37   # a larger band code is a slower line
            continue
        if guess > 65 and band > 0:
            band, t_a, t_b = band - 1, 29, 33
            continue
        low = int(min(64, max(1, guess)))
        if {t_a, t_b} == {low, low + 1}:
            return band, min(65.9, max(1.0, guess))
        t_a, t_b = low, low + 1
    raise StopIteration


if __name__ == "__main__":
    try:
        main()
    except loopdeck.Failed as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)

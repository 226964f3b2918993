"""Alom's loop bench, run A of the plan (Alom architecture, "Benches, rows and cost"): the product as wired.

At the corner that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR), it
 1. measures the line's tuning with a few short open-loop runs (benches/linetune.py) to choose the
    warm-start band and integral code for 5.0 GHz (N = 16);
 2. builds the logic (the real RTL through d_cosim) with those registers and a short lock window;
 3. runs the whole transistor deck: the boot writes the registers, the aligned entry restarts the ring
    from a reference edge, the loop tracks, the lock detector decides, then 64 reference cycles are read;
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

import loopdeck  # noqa: E402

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
# From the restart to the read window: 5 ignored decisions, acquisition from a warm start within about
# a tenth of a tap, and two 16-decision lock windows (the discrete-time model's flag rise from 0.1 tap
# off: 38 cycles after P1 at the median, docs/loop.md, "Lock detector").
SETTLE_CYCLES = 45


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
    else:
        import linetune  # a few short open-loop runs of the line at this corner
        band, tap, _ = linetune.tune(header, str(cells), str(folder / "tune"), F_OUT / 1e9)
    # The warm-start code is read off the whole analog part running free (every load of the product, as
    # in count mode): a secant search over the integral taps, then the two taps about 5.0 GHz,
    # interpolated. The loop's acquisition budget is about a third of a tap, which the line bench's
    # loads and ideal tuning sources alone do not give.
    band, target = warm_code(folder, header, str(cells), standins, band, tap, vdd)
    if target is None:
        # The line reaches no tap for 5.0 GHz at this corner: the circuit's miss, not the bench's. The loop
        # can't lock, so the bench reports that and prints no spur (the row fails at this corner).
        print("warm_found = 0")
        print("locked = 0")
        return
    code, frac = int(target) - 1, int(round((target - int(target)) * 4096)) % 4096
    print(f"warm_band = {band}")
    print(f"warm_tap = {target:.4f}")

    import cosim  # tb/cosim.py: builds the logic (Icarus) for d_cosim and gives the deck's lines
    ki_acq, ki_trk, kp = map(int, args.gains.split(",")) if args.gains else (KI_ACQ, KI_TRK, KP)
    warm = dict(BAND=band, CODE_INT=code, CODE_FRAC=frac, KI_ACQ=ki_acq, KI_TRK=ki_trk, KP=kp, NSEL=NSEL,
                LOCK_W_LOG2=LOCK_W_LOG2, LOCK_L=LOCK_L)
    cosim.build(str(folder / "logic"), warm)
    # ngspice runs in the folder: a relative path to the compiled logic (sim_args' case is not kept)
    lines = cosim.deck_lines(str(folder / "logic")).replace(str((folder / "logic").resolve()), "logic")
    names = cosim.OUT_BITS
    nodes = {name: name for name in names} | {"code": [f"code{k}" for k in range(12, 18)]}

    # Warm start: the integral filter starts charged to its mean tap (code + 1 + fraction), the
    # proportional filters to their two levels.
    ics = loopdeck.warm_ics(vdd, target, kp)
    cycles = BOOT_CYCLES + args.settle_cycles + args.read_cycles
    tstop = f"{cycles * loopdeck.T_REF * 1e9 + 0.1:.4f}n"
    text, saved, meters = loopdeck.deck(header, str(cells), standins, ([lines], nodes), ics, tstop, args.step)
    # a collapsed step is run again with the other method only within the first quarter of the run
    end = loopdeck.run(folder, text, retry_before=0.25 * cycles * loopdeck.T_REF)
    if end < cycles * loopdeck.T_REF:
        raise loopdeck.Failed(f"the run stopped at {end * 1e9:.3f} ns, before {tstop}")
    wave = loopdeck.read(folder, saved, meters)
    loopdeck.write_trace(folder, wave, vdd)  # periods and flags for the lock plot (docs/gen/plot_lock.py)
    if not args.keep:
        (folder / "loop.dat").unlink()  # no waveform files are kept
    found = loopdeck.figures(wave, vdd, args.read_cycles)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"loop_core_minutes = {(time.time() - started) / 60:.3g}")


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

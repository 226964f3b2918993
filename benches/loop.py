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

READ_CYCLES = 64
# Warm-start registers (alom_regs): N = 16, gains for a first lock (design notes in docs/loop.md).
NSEL = 2
KI_ACQ, KI_TRK, KP = 8, 6, 0
LOCK_W_LOG2, LOCK_L = 4, 1


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--standin", default="", help="all, or blocks that run as their ideal models")
    parser.add_argument("--dir", default="")
    parser.add_argument("--settle-cycles", type=int, default=40,
                        help="reference cycles after the boot before the read window")
    parser.add_argument("--step", default="4p", help="largest time step (50 a cycle at 5 GHz)")
    args = parser.parse_args()
    folder = pathlib.Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/loop")
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("run it through signoff (signoff sim signoff/alom.toml loop --corner ...), which gives "
                         "SIGNOFF_HEADER and SIGNOFF_NETLIST")
    vdd = float(os.environ["SIGNOFF_VDD"])
    standins = loopdeck.standin_list(args.standin)
    started = time.time()

    # The cells the decks see: the chosen stand-ins first (ngspice keeps a subcircuit's first definition).
    cells = folder / "cells_used.spice"
    cells.write_text("".join(f'.include "{loopdeck.ROOT}/model/standin/{name}.sp"\n' for name in standins)
                     + f'.include "{netlist}"\n')

    import linetune  # the line helper's search: a few short open-loop runs of the line at this corner
    band, tap, f_tap = linetune.find(header, str(cells), str(folder / "tune"), 5.0)
    code = max(0, min(63, tap - 1))
    print(f"warm_band = {band}")
    print(f"warm_tap = {tap}")
    print(f"warm_tap_f_ghz = {f_tap:.5g}")

    import cosim  # tb/cosim.py: builds the logic for d_cosim and gives the deck's lines
    warm = dict(BAND=band, CODE_INT=code, CODE_FRAC=2048, KI_ACQ=KI_ACQ, KI_TRK=KI_TRK, KP=KP, NSEL=NSEL,
                LOCK_W_LOG2=LOCK_W_LOG2, LOCK_L=LOCK_L)
    lines, nodes, boot_cycles = cosim.build(folder / "logic", warm, vdd)

    # Warm start: the integral filter starts charged to its tap (the code plus the modulator's mean),
    # the proportional filters to their two levels.
    v_int = vdd * (code + 1 + 0.5 + 1) / 68
    ics = {"xana.vint": v_int, "xana.vti": v_int, "xana.vupf": vdd * (97 + 16) / 225,
           "xana.vdnf": vdd * (97 + 15) / 225, "xana.vup": vdd * (97 + 16) / 225, "xana.vdn": vdd * (97 + 15) / 225}
    ics |= internal_ics(v_int, vdd)
    cycles = boot_cycles + args.settle_cycles + READ_CYCLES
    tstop = f"{cycles * loopdeck.T_REF * 1e9 + 0.1:.4f}n"
    text, saved, meters = loopdeck.deck(header, str(cells), [], (lines, nodes), ics, tstop, args.step)
    end = loopdeck.run(folder, text)
    if end < cycles * loopdeck.T_REF:
        raise loopdeck.Failed(f"the run stopped at {end * 1e9:.3f} ns, before {tstop}")
    wave = loopdeck.read(folder, saved, meters)
    found = loopdeck.figures(wave, vdd, READ_CYCLES)
    (folder / "loop.dat").unlink()  # no waveform files are kept
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"loop_core_minutes = {(time.time() - started) / 60:.3g}")


def internal_ics(v_int, vdd):
    """The integral and proportional filters' own inner nets, started at their settled voltages."""
    found = {}
    for cell, inst, volts in (("lpf_int", "xli", v_int), ("lpf_prop", "xlpu", vdd * 113 / 225),
                              ("lpf_prop", "xlpd", vdd * 112 / 225)):
        path = loopdeck.ROOT / "cells" / f"{cell}.sp"
        ports, nets = [], set()
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                ports = [w.lower() for w in words[2:]]
            elif words[0][0].lower() in "rc":
                nets.update(w.lower() for w in words[1:3])
        for net in sorted(nets - set(ports) - {"0", "vss"}):
            found[f"xana.{inst}.{net}"] = volts
    return found


if __name__ == "__main__":
    try:
        main()
    except loopdeck.Failed as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)

"""The closed Alom loop as one ngspice deck: the analog blocks of parents/alom_analog.sp, the real logic
through d_cosim, the 50 ohm reference and the supply; then the figures read from its output edges.

The deck is built around the cells that signoff hands over ($SIGNOFF_NETLIST). A stand-in of
model/standin/ named in `standins` is included before them, and ngspice keeps a subcircuit's first
definition, so that block runs as its ideal model instead (the behavioural loop, and the swaps from it
to transistors one block at a time)."""

import math
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
F_REF = 312.5e6
T_REF = 1 / F_REF
STANDINS = ["line", "tspc_div", "bbpd", "ref_rx", "outbuf", "rdac_int", "rdac_prop", "pmux", "bias"]
# Each block's supply ammeter in parents/alom_analog.sp.
METERS = ["rx", "line", "div", "pd", "ob", "bias", "dac"]


class Failed(Exception):
    """A simulation failed or did not reach its stop time: the bench must exit non-zero."""


def standin_list(text):
    if not text:
        return []
    names = STANDINS if text == "all" else text.split(",")
    unknown = [name for name in names if name not in STANDINS]
    if unknown:
        raise SystemExit(f"no stand-in for {unknown}; there are {STANDINS}")
    return names


def analog_instance(logic):
    """The alom_analog instance; `logic` maps the logic's signal names to deck nodes."""
    ports = ["ref", *[logic[f"band{k}"] for k in range(4)], *[logic[f"int_sel{k}"] for k in range(67)],
             *[logic[f"up_sel{k}"] for k in range(16)], *[logic[f"dn_sel{k}"] for k in range(16)],
             logic["nsel0"], logic["nsel1"], logic["rep_en"], logic["osc_en"], logic["ld"],
             "bb", "dv", "rclk", "sel", "outp", "outn", "vdd", "0"]
    lines, line = [], "xana"
    for port in ports:
        if len(line) > 100:
            lines.append(line)
            line = "+"
        line += " " + port
    return "\n".join(lines + [line + " alom_analog"])


def deck(header, netlist, standins, cosim, ics, tstop, tstep, title="Alom closed loop"):
    """The deck's text. cosim: (lines, {signal: node}) from tb/cosim.py. ics: {node: volts}."""
    lines, logic = cosim
    parts = [f"* {title}", f'.include "{header}"']
    parts += [f'.include "{ROOT}/model/standin/{name}.sp"' for name in standins]
    parts += [f'.include "{netlist}"']
    if "line" not in standins:
        parts.append(f'.include "{ROOT}/parents/line.sp"')
    parts += [f'.include "{ROOT}/parents/alom_analog.sp"',
              "* supply and the 312.5 MHz reference through 50 ohm with 20 ps edges (Alom specification)",
              "vsup vdd 0 {vdd}",
              "vref refsrc 0 pulse(0 {vdd} 100p 20p 20p 1.58n 3.2n)",
              "rref refsrc ref 50",
              analog_instance(logic), *lines]
    if ics:
        parts.append(".ic " + " ".join(f"v({node})={volts:.6g}" for node, volts in ics.items()))
    saved = ["outp", "outn", "rclk", "bb", "sel", logic["lock"], logic["lol"], "xana.vti", "xana.vtp",
             *logic.get("code", [])]
    meters = [f"i(v.xana.vm_{name})" for name in METERS] + ["i(vsup)"]
    parts += [f".tran {tstep} {tstop}",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
              "wrdata loop.dat " + " ".join(f"v({node})" for node in saved) + " " + " ".join(meters),
              "let tran_end = time[length(time) - 1]",
              "print tran_end", ".endc", ".end"]
    return "\n".join(parts) + "\n", saved, meters


def run(folder, text, name="loop", minutes=60):
    folder = pathlib.Path(folder)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              timeout=minutes * 60)
    out = (folder / f"{name}.log").read_text(errors="replace")
    bad = re.findall(r"(?m)^.*(?:Error|error:|simulation\(s\) aborted|Timestep too small).*$", out)
    if done.returncode or bad:
        raise Failed(f"ngspice failed in {folder}/{name}.log: {(bad or ['exit code %d' % done.returncode])[0][:200]}")
    end = re.search(r"(?m)^tran_end\s*=\s*(\S+)", out)
    if not end:
        raise Failed(f"ngspice printed no end time in {folder}/{name}.log")
    return float(end[1])


def read(folder, saved, meters):
    path = pathlib.Path(folder) / "loop.dat"
    data = np.loadtxt(path, skiprows=1)
    names = ["time"] + saved + meters
    if data.ndim != 2 or data.shape[1] != len(names):
        raise Failed(f"{path} has {data.shape} columns, expected {len(names)}")
    return {name: data[:, k] for k, name in enumerate(names)}


def crossings(t, v, level=0.0, rising=True):
    """Times where v crosses level, linearly interpolated between time points."""
    s = v - level
    k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[k] + (t[k + 1] - t[k]) * (-s[k]) / (s[k + 1] - s[k])


def tones(edges, f0):
    """Phase-modulation tones of an edge sequence, in dBc, at every multiple of f_ref / cycles.
    x_k is each edge's time error after the best straight line; a tone of amplitude A seconds at offset f
    is a sideband of 20 log10(pi f0 A) dBc (a sawtooth of peak-to-peak dt gives 20 log10(f0 dt))."""
    k = np.arange(len(edges))
    fit = np.polyfit(k, edges, 1)
    x = edges - np.polyval(fit, k)
    span = edges[-1] - edges[0]
    cycles = int(round(span / T_REF))
    found = {}
    for j in range(1, int(cycles * f0 / F_REF / 2)):
        f = j * F_REF / cycles
        a = 2 / len(x) * abs(np.sum(x * np.exp(-2j * math.pi * f * edges)))
        found[f] = 20 * math.log10(max(math.pi * f0 * a, 1e-30))
    return found, x


def figures(wave, vdd, read_cycles=64, period_limit=3.5e-12):
    """Lock, spur, power and the largest other tone over the last read_cycles reference cycles."""
    t = wave["time"]
    t_end = t[-1]
    t_read = t_end - read_cycles * T_REF
    edges = crossings(t, wave["outp"] - wave["outn"])
    window = edges[edges >= t_read]
    lock_node = [name for name in wave if name.endswith("lock")][0]
    inside = t >= t_read
    flag_up = bool(np.all(wave[lock_node][inside] > vdd / 2))
    rises = crossings(t, wave[lock_node], vdd / 2)
    out = {"lock_flag_cycle": (rises[0] - wave["time"][0]) / T_REF if len(rises) else -1}
    if len(window) < 10:
        out.update(locked=0, edges_in_window=len(window))
        return out
    periods = np.diff(window)
    mean = periods.mean()
    worst = np.max(np.abs(periods - mean))
    out.update(mean_period_ps=mean * 1e12, worst_period_dev_ps=worst * 1e12,
               f_out_ghz=1e-9 / mean, locked=int(flag_up and worst <= period_limit))
    if flag_up:
        found, _ = tones(window, 1 / mean)
        spur = max(v for f, v in found.items() if abs(f - F_REF) < 1e3)
        others = {f: v for f, v in found.items() if abs(f - F_REF) >= 1e3}
        f_other = max(others, key=others.get)
        out.update(spur_dbc=spur, other_tone_dbc=others[f_other], other_tone_mhz=f_other / 1e6)
    power = {}
    for name in METERS:
        i = wave[f"i(v.xana.vm_{name})"][inside]  # vm_* runs from vdd into the block: positive
        power[name] = abs(np.trapezoid(i, t[inside]) / (t[inside][-1] - t[inside][0])) * vdd * 1e3
    out.update({f"power_{name}_mw": value for name, value in power.items()})
    out["analog_power_mw"] = sum(power.values())
    return out

import math
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
F_REF = 312.5e6
T_REF = 1 / F_REF
STANDINS = ["line", "tspc_div", "bbpd", "ref_rx", "sel_ff", "outbuf", "rdac_int", "rdac_prop", "pmux", "bias"]
# supply ammeters of alom_analog
METERS = ["rx", "sf", "line", "div", "pd", "ob", "bias", "dac"]
# the largest time step is 2 ps (100 a cycle at 5 GHz). At 4 ps the run stopped on collapsed time
# steps at the ring's restart with either method.
STEP = "2p"


# serializer input, 20 fF a side
SERIALIZER = ["cser_p outp 0 20f", "cser_n outn 0 20f"]


class Failed(Exception):
    """a simulation failed or stopped early; the bench exits non-zero"""


def standin_list(text):
    if not text:
        return []
    names = STANDINS if text == "all" else text.split(",")
    unknown = [name for name in names if name not in STANDINS]
    if unknown:
        raise SystemExit(f"no stand-in for {unknown}; there are {STANDINS}")
    return names


def ring_model(folder, standins):
    """compile the line stand-in's ring in folder and return the control lines that load it"""
    if "line" not in standins:
        return ""
    # load by absolute path, as ngspice resolves an OSDI file from its working folder
    osdi = pathlib.Path(folder).resolve() / "ring_phase.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "ring_phase.va"), "-o", str(osdi)],
                          capture_output=True, text=True)
    if done.returncode:
        raise Failed(f"openvaf failed on model/ring_phase.va: {(done.stderr or done.stdout)[-300:]}")
    return f".control\npre_osdi {osdi}\n.endc\n"


# the placed logic's output delays, by port and library corner (benches/out_delays.csv, generated)
OUT_DELAYS = ROOT / "benches" / "out_delays.csv"
FLOW_CORNER = {"tt": "typ", "ss": "slow", "ff": "fast"}


def output_delays(corner, path=OUT_DELAYS):
    """{output bit: s} for a corner (tt, ss, ff): each analog-facing port's late delay from the logic's
    clock pin at the flow's library corner for it (typ, slow, fast)"""
    lib = FLOW_CORNER[corner]
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#") or line.startswith("port,"):
            continue
        port, where, _, late = line.split(",")
        if where != lib:
            continue
        m = re.fullmatch(r"([a-z_]+)(?:\[(\d+)\])?", port)
        if not m:
            raise ValueError(f"{path}: unread port {port!r}")
        found[m[1] + (m[2] or "")] = float(late) * 1e-12
    if not found:
        raise ValueError(f"{path}: no output delays at the {lib} library")
    return found


def logic_pins():
    """the .param card of parents/alom_analog.sp that holds the placed logic's pin and route loads, for
    decks that wire part of the parent themselves"""
    text = (ROOT / "parents" / "alom_analog.sp").read_text()
    cards = re.findall(r"(?m)^\.param c_lclk=.*$", text)
    if len(cards) != 1:
        raise Failed("parents/alom_analog.sp: no single .param card of the logic's pin loads")
    return cards[0]


def analog_instance(logic):
    """alom_analog instance; `logic` maps the logic's signal names to deck nodes"""
    ports = ["ref", *[logic[f"band{k}"] for k in range(4)], *[logic[f"int_sel{k}"] for k in range(67)],
             *[logic[f"up_sel{k}"] for k in range(16)], *[logic[f"dn_sel{k}"] for k in range(16)],
             logic["nsel0"], logic["nsel1"], logic["rep_en"], logic["osc_en"], logic["ld"],
             "bb", "dv", "rclk", "lclk", "sel", "sel_q", "outp", "outn", "vsupply", "0"]
    lines, line = [], "xana"
    for port in ports:
        if len(line) > 100:
            lines.append(line)
            line = "+"
        line += " " + port
    return "\n".join(lines + [line + " alom_analog"])


# reference pulse: edge j crosses vdd/2 at T_EDGE0 + j T_REF
T_DELAY, T_EDGE, T_HIGH = 100e-12, 20e-12, 1.58e-9
T_EDGE0 = T_DELAY + T_EDGE / 2
# the reference pin's pad and wire: 1 ps with the 50 ohm. Without it trap and gear collapsed the time
# step at reference edges at ff (loop deck 6.5, 9.718, 12.919, 89.718 ns; edge deck 23.46 ns).
REF_PIN = "cref ref 0 20f"


def reference():
    """reference pulse source, and run B's in series at zero amplitude until step_control moves it"""
    # use pulse sources, not a PWL, as a PWL of the same edges collapsed the time step at a reference
    # edge (ss, 20.9 ns). Run B's source is parked on the first one's schedule because a pulse source
    # arms its next breakpoint only once the run reaches its last. Parked with a delay of 1 s, it armed
    # nothing after an alter and the deck collapsed on the second late edge.
    shape = f"{_ns(T_DELAY)} {_ns(T_EDGE)} {_ns(T_EDGE)} {_ns(T_HIGH)} {_ns(T_REF)}"
    return "\n".join([f"vref refsrc refstep pulse(0 {{vdd}} {shape} 1000000)", f"vref_step refstep 0 pulse(0 0 {shape})"])


def _ns(seconds):
    return f"{seconds * 1e9:.6f}n"


def step_control(after, dt, vdd):
    """control lines that make every reference period from the first edge after `after` dt longer;
    the first late edge (from 0) is left in the vector step_edge and its start in step_at"""
    shape = f"{_ns(T_EDGE)} {_ns(T_EDGE)} {_ns(T_HIGH)}"
    return [f"let step_edge = floor(({after} - {T_DELAY:.6g}) / {T_REF:.9g}) + 1",
            f"let step_at = {T_DELAY:.6g} + step_edge * {T_REF:.9g} + {dt:.6g}",
            f"alter @vref[pulse] = [ 0 {vdd:.6g} {_ns(T_DELAY)} {shape} {_ns(T_REF)} $&step_edge ]",
            f"alter @vref_step[pulse] = [ 0 {vdd:.6g} $&step_at {shape} {_ns(T_REF + dt)} ]"]


def lock_control(vdd, cap, read, step=None, node="lock"):
    """closed-run control: run to the lock flag or cap (s), read on `read` s (run A), then with
    step = (dt, cycles, gap) run B; prints lock_stop, read_end, step_edge and step_end"""
    lines = [f"stop when v({node}) > {vdd / 2:.6g}", f"stop when time > {cap:.6g}", "run",
             "let lock_stop = time[length(time) - 1]", "print lock_stop", f"let flag = v({node})",
             f"if flag[length(flag) - 1] > {vdd / 2:.6g}",
             f"let read_end = lock_stop + {read:.6g}", "delete all", "stop when time > $&read_end", "resume",
             "print read_end", "echo run_a_end", "rusage time"]
    if step:
        dt, cycles, gap = step
        lines += [f"let step_after = read_end + {gap:.6g}", *step_control("step_after", dt, vdd),
                  f"let step_end = step_at + {cycles} * {T_REF + dt:.9g} + 1.1e-9", "delete all",
                  "stop when time > $&step_end", "resume", "print step_edge", "print step_end"]
    return lines + ["else", "echo run_a_end", "rusage time", "end"]


def deck(header, netlist, standins, cosim, ics, tstop, tstep, title="Alom closed loop", control=("run",),
         method="gear", extra=(), data="loop.dat"):
    """(text, saved nodes, ammeters); cosim is (lines, {signal: node}) from cosim.deck_lines, ics is
    {node: volts}"""
    lines, logic = cosim
    parts = [f"* {title}", f'.include "{header}"']
    parts += [f'.include "{netlist}"']
    if "line" not in standins:
        parts.append(f'.include "{ROOT}/parents/line.sp"')
    parts += [f'.include "{ROOT}/parents/alom_analog.sp"',
              "* supply, reference through 50 ohm",
              # name the supply node vsupply. ngspice 45 reads a node of a long instance line named like
              # a parameter (vdd) as its value and leaves the block unpowered.
              "vsup vsupply 0 {vdd}",
              reference(),
              "rref refsrc ref 50",
              REF_PIN,
              analog_instance(logic), *SERIALIZER, *lines]
    if ics:
        parts.append(".ic " + " ".join(f"v({node})={volts:.6g}" for node, volts in ics.items()))
    # hold the integral filter for 5 ns while the supply, bias and logic come up. The power-up's
    # coupling through the stages' vti gates would otherwise move vti by about 40 mV.
    parts += hold_lines(ics, 5e-9)
    # rshunt because the held ring's off devices leak too little for the solver at some settings
    parts.append(f".option method={method} rshunt=1e9")
    saved = ["outp", "outn", "rclk", "bb", "sel", "osc_en", logic["lock"], logic["lol"], "xana.vti", "xana.vtp",
             *logic.get("code", []), *extra]
    meters = [f"i(v.xana.vm_{name})" for name in METERS] + ["i(vsup)"]
    # start with uic, as the operating point with the logic's bridges did not always converge. The
    # boot's 2 cycles before the restart let the rest settle.
    parts += [f".tran {tstep} {tstop} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", *control,
              f"wrdata {data} " + " ".join(f"v({node})" for node in saved) + " " + " ".join(meters),
              "let tran_end = time[length(time) - 1]",
              "print tran_end", ".endc", ".end"]
    return "\n".join(parts) + "\n", saved, meters


def hold_lines(ics, until, prefix="xana."):
    """ideal switches holding the integral filter's nodes of ics until `until` (s, None for the whole run)"""
    held = [node for node in ics if node in (prefix + "vint", prefix + "vti") or node.startswith(prefix + "xli.")]
    if not held:
        return []
    lines = ["* warm-start hold of the integral filter (bench fixture)",
             ".model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e13",
             "vhold hold 0 dc 1" if until is None else
             f"vhold hold 0 pwl(0 1 {until * 1e9:.4g}n 1 {(until + 10e-12) * 1e9:.4g}n 0)"]
    for k, node in enumerate(held):
        lines += [f"shold{k} {node} hsrc{k} hold 0 swhold", f"vhsrc{k} hsrc{k} 0 {ics[node]:.6g}"]
    return lines


def warm_ics(vdd, tap, kp, prefix="xana."):
    """settled filter voltages {node: volts} for the integral code at fractional `tap` and for kp"""
    v_int = vdd * (tap + 1) / 68
    v_up, v_dn = vdd * (97 + 16 + kp) / 225, vdd * (97 + 15 - kp) / 225
    return {f"{prefix}{node}": volts for node, volts in (("vint", v_int), ("vti", v_int), ("vup", v_up),
                                                          ("vupf", v_up), ("vdn", v_dn), ("vdnf", v_dn))} \
        | internal_ics(v_int, v_up, v_dn, prefix)


def internal_ics(v_int, v_up, v_dn, prefix="xana."):
    """inner nets of the integral and proportional filters at their settled voltages"""
    found = {}
    for cell, inst, volts in (("lpf_int", "xli", v_int), ("lpf_prop", "xlpu", v_up), ("lpf_prop", "xlpd", v_dn)):
        path = ROOT / "build" / "netlists" / f"{cell}.sp"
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
            found[f"{prefix}{inst}.{net}"] = volts
    return found


def run(folder, text, name="loop", retry_before=None, remake=None, keep_method=False, printed=None):
    """run a deck in folder and return the time it reached; remake(method, step) gives a retry's text,
    printed takes the values the run printed"""
    # A run that stops on a collapsed time step (ngspice 45 on BSIM-CMG, near 1e-24 s) runs again with
    # the other method, then with the step 10 % shorter. A third collapse, or one after retry_before,
    # fails. keep_method keeps the method, because the ring's frequency differs between the methods by
    # up to 0.2 % at ff.
    method = "gear" if "method=gear" in text else "trap"
    step = tran_step(text)
    other = method if keep_method else ("trap" if method == "gear" else "gear")
    # shorten the step on the last try. Both methods collapsed at the same instant at ff (the ring's
    # restart, 9.718 ns), and a shorter step moves every time point.
    second = step if not keep_method else _ps(step * 0.9)
    ladder = [(method, step, name), (other, second, f"{name}_{other}" if not keep_method else f"{name}_s1"),
              (other, _ps(second * 0.9), f"{name}_short")]
    remake = remake or _same_text(text)
    for k, (m, s, label) in enumerate(ladder):
        if k:
            print(f"note: {ladder[k - 1][2]} stopped on a collapsed time step; run again with method={m}, "
                  f"largest step {s * 1e12:.3g} ps", file=sys.stderr)
            text = remake(m, s)
        try:
            end = _run_once(folder, text, label)
        except Failed as error:
            if k == len(ladder) - 1 or not _early_collapse(folder, label, error, retry_before):
                raise
            continue
        if printed is not None:
            printed.update(printed_values((pathlib.Path(folder) / f"{label}.log").read_text(errors="replace")))
        return end


def printed_values(log):
    """{name: value} of a run log's print lines, with run_a_cpu_s from the rusage after run_a_end"""
    found = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+) = (\S+)$", log)
             if re.fullmatch(r"[-+]?\d+(\.\d*)?([eE][-+]?\d+)?", m[2])}
    cpu = re.search(r"(?m)^run_a_end\s*\n(?:.*\n)*?Total analysis time \(seconds\) = (\S+)", log)
    if cpu:
        found["run_a_cpu_s"] = float(cpu[1])
    return found


def tran_step(text):
    """largest time step (s) of a deck's .tran line"""
    words = re.search(r"(?m)^\.tran .*$", text)[0].split()
    word = words[4] if len(words) > 4 and words[4].endswith("p") else words[1]
    if not re.fullmatch(r"\d+(\.\d+)?p", word):
        raise Failed(f"the .tran line's largest step is not in ps: {word}")
    return float(word[:-1]) * 1e-12


def _ps(seconds):
    return float(f"{seconds * 1e12:.3g}") * 1e-12


def _same_text(text):
    """default remake: text with its method and largest step replaced"""
    def remake(method, step):
        out = re.sub(r"method=(gear|trap)", f"method={method}", text)
        if f"method={method}" not in out:
            out = out.replace("\n.tran", f"\n.option method={method}\n.tran", 1)

        def tran(match):
            words = match[0].split()
            k = 4 if len(words) > 4 and words[4].endswith("p") else 1
            words[k] = f"{step * 1e12:.3g}p"
            return " ".join(words)
        return re.sub(r"(?m)^\.tran .*$", tran, out, count=1)
    return remake


def _early_collapse(folder, name, error, retry_before):
    """whether run `name` collapsed before retry_before (s, None for any time); raises Failed after it"""
    if "timestep too small" not in str(error).lower():
        return False
    at = re.search(r"time = (\S+?),", (pathlib.Path(folder) / f"{name}.log").read_text(errors="replace"))
    if retry_before is not None and (not at or float(at[1]) > retry_before):
        raise Failed(f"{error}; it collapsed at {at[1] if at else 'an unread time'} s, after "
                     f"{retry_before:.3g} s, so it is not run again") from None
    return True


def _run_once(folder, text, name):
    folder = pathlib.Path(folder)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    out = (folder / f"{name}.log").read_text(errors="replace")
    bad = re.findall(r"(?m)^.*(?:Error|error:|simulation\(s\) aborted|Timestep too small).*$", out)
    if done.returncode or bad:
        raise Failed(f"ngspice failed in {folder}/{name}.log: {(bad or ['exit code %d' % done.returncode])[0][:200]}")
    end = re.search(r"(?m)^tran_end\s*=\s*(\S+)", out)
    if not end:
        raise Failed(f"ngspice printed no end time in {folder}/{name}.log")
    return float(end[1])


def read(folder, saved, meters, data="loop.dat"):
    path = pathlib.Path(folder) / data
    data = np.loadtxt(path, skiprows=1)
    names = ["time"] + saved + meters
    if data.ndim != 2 or data.shape[1] != len(names):
        raise Failed(f"{path} has {data.shape} columns, expected {len(names)}")
    return {name: data[:, k] for k, name in enumerate(names)}


def write_trace(folder, wave, vdd):
    """periods.csv and cycles.csv beside the run, for the lock plot"""
    t = wave["time"]
    edges = crossings(t, wave["outp"] - wave["outn"])
    with open(pathlib.Path(folder) / "periods.csv", "w") as f:
        f.write("t_ns,period_ps\n")
        for end, length in zip(edges[1:], np.diff(edges)):
            f.write(f"{end * 1e9:.4f},{length * 1e12:.4f}\n")
    lock = [name for name in wave if name.endswith("lock")][0]
    lol = [name for name in wave if name.endswith("lol")][0]
    clk, codes = codes_at_edges(wave, vdd) if "code0" in wave else (None, None)
    own = crossings(t, wave["xana.ap"] - wave["xana.an"]) if "xana.ap" in wave else None
    with open(pathlib.Path(folder) / "cycles.csv", "w") as f:
        f.write("t_ns,vti_mv,lock,lol,code_taps,tau_ps\n")
        for j, edge in enumerate(crossings(t, wave["rclk"], vdd / 2, hysteresis=0.1 * vdd)):
            k = min(np.searchsorted(t, edge), len(t) - 1)
            code = f"{codes[j]:.6f}" if codes is not None and j < len(codes) else ""
            tau = ""
            if own is not None and len(own):
                near = own[np.argmin(np.abs(own - edge))]
                tau = f"{(near - edge) * 1e12:.4f}" if abs(near - edge) < 100e-12 else ""
            f.write(f"{edge * 1e9:.4f},{wave['xana.vti'][k] * 1e3:.3f},{int(wave[lock][k] > vdd / 2)},"
                    f"{int(wave[lol][k] > vdd / 2)},{code},{tau}\n")


def crossings(t, v, level=0.0, rising=True, hysteresis=0.1):
    """interpolated times where v crosses level, each only after v has been past level -+ hysteresis"""
    # at 50 steps a cycle a fast edge can wobble across the level between two points
    s = (v - level) if rising else (level - v)
    armed, found = False, []
    for k in range(len(s) - 1):
        if s[k] < -hysteresis:
            armed = True
        if armed and s[k] < 0 <= s[k + 1]:
            found.append(t[k] + (t[k + 1] - t[k]) * (-s[k]) / (s[k + 1] - s[k]))
            armed = False
    return np.array(found)


def tones(edges, f0):
    """({offset: dBc}, time errors) of an edge sequence's phase-modulation tones at multiples of
    f_ref / cycles; a tone of A seconds is 20 log10(pi f0 A) dBc"""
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


def flag_rise(wave, vdd):
    """time (s) of the lock flag's first rise, None if it never rises"""
    lock = [name for name in wave if name.endswith("lock")][0]
    rises = crossings(wave["time"], wave[lock], vdd / 2, hysteresis=0.1 * vdd)
    return float(rises[0]) if len(rises) else None


def figures(wave, vdd, read_cycles=16, period_limit=3.5e-12):
    """lock, spur, power and other-tone figures over read_cycles from the flag's rise (locked = 0 and
    no spur without a whole window)"""
    t_read = flag_rise(wave, vdd)
    lock_node = [name for name in wave if name.endswith("lock")][0]
    lol_node = [name for name in wave if name.endswith("lol")][0]
    if t_read is None or wave["time"][-1] < t_read + read_cycles * T_REF - 1e-12:
        return {"lock_flag_cycle": -1 if t_read is None else t_read / T_REF, "lol_end": int(wave[lol_node][-1] > vdd / 2),
                "locked": 0}
    t_end = t_read + read_cycles * T_REF
    keep = wave["time"] <= t_end + 1e-12
    wave = {name: values[keep] for name, values in wave.items()}
    t = wave["time"]
    edges = crossings(t, wave["outp"] - wave["outn"])
    window = edges[edges >= t_read]
    inside = t >= t_read + 10e-12  # past the flag's own ramp (5 ps)
    flag_up = bool(np.all(wave[lock_node][inside] > vdd / 2))
    out = {"lock_flag_cycle": t_read / T_REF,
           "lock_read_pct": 100 * float(np.mean(wave[lock_node][inside] > vdd / 2)),
           "lol_end": int(wave[lol_node][-1] > vdd / 2)}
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


def codes_at_edges(wave, vdd, delay=1.0e-9):
    """(rclk rising edges, integral code in taps read `delay` after each)"""
    t = wave["time"]
    edges = crossings(t, wave["rclk"], vdd / 2, hysteresis=0.1 * vdd)
    codes = []
    for edge in edges:
        k = np.searchsorted(t, edge + delay)
        if k >= len(t):
            break
        codes.append(sum(1 << i for i in range(18) if wave[f"code{i}"][k] > vdd / 2) / 4096)
    return edges[:len(codes)], np.array(codes)

#!/usr/bin/env python3
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

WARM_KEYS = ("BAND", "CODE_INT", "CODE_FRAC", "NSEL", "LOCK_W_LOG2", "LOCK_L", "KI_MAN", "KI_ACQ")

# alom_logic's parameter defaults under the wrapper's define names, read from the RTL (build takes only
# WARM_KEYS; the other gains are here to be printed, not set)
DEFINE_OF = {"BAND": "RST_BAND", "CODE_INT": "RST_CODE_INT", "CODE_FRAC": "RST_CODE_FRAC", "NSEL": "RST_NSEL",
             "LOCK_W_LOG2": "RST_W_LOG2", "LOCK_L": "RST_L_CNT", "KI_MAN": "RST_KI_MAN", "KI_ACQ": "RST_KI_ACQ",
             "KI_TRK": "RST_KI_TRK", "KP": "RST_KP", "CAL_TGT": "RST_CAL_TGT"}


def reset_values():
    """alom_logic's parameter defaults (rtl/alom_logic.sv), by define name."""
    with open(os.path.join(ROOT, "rtl", "alom_logic.sv")) as f:
        text = f.read()
    found = {m[1]: int(m[2]) for m in re.finditer(r"parameter int unsigned (RST_\w+)\s*=\s*(\d+)", text)}
    missing = [p for p in DEFINE_OF.values() if p not in found]
    if missing:
        raise RuntimeError(f"rtl/alom_logic.sv has no default for {', '.join(missing)}")
    return {key: found[p] for key, p in DEFINE_OF.items()}


WARM_DEFAULTS = reset_values()

# --smoke with no KEY=VALUE: the values tb/cosim_smoke.sp is written for (its taps 12 to 31 about code 20,
# a lock window short enough to lock within its 400 ns); rtl/rtl.mk's cosim-smoke passes the same
SMOKE_WARM = {"BAND": 5, "CODE_INT": 20, "CODE_FRAC": 1000, "NSEL": 2, "LOCK_W_LOG2": 4, "LOCK_L": 2}

# the output vector ov[159:0] of tb/alom_cosim.sv, LSB first (ov[159:132] are zero)
OUT_BITS = ([f"int_sel{i}" for i in range(67)] + [f"up_sel{i}" for i in range(16)]
            + [f"dn_sel{i}" for i in range(16)] + [f"band{i}" for i in range(4)]
            + ["nsel0", "nsel1", "rep_en", "osc_en", "ld", "pd_en", "lock", "lol"]
            + [f"code{i}" for i in range(18)] + ["tracking", "running", "boot_done"])
STATUS = 18 + 3  # the last bits of OUT_BITS: code, tracking, running, boot_done
NOUT = 160
IN_BITS = ["lclk", "bb", "dv", "sel_q"]  # in[3] .. in[0]


def build(folder, warm=None):
    """Write folder/warm.vh and compile the wrapper and the RTL to folder/alom_cosim.vvp."""
    values = {}
    for key, val in (warm or {}).items():
        if key not in WARM_KEYS:
            raise KeyError(f"unknown warm-start define {key} (gains are alom_logic's defaults; "
                           f"defines: {', '.join(WARM_KEYS)})")
        values[key] = int(val)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "warm.vh"), "w") as f:
        for key, val in values.items():
            f.write(f"`define {key} 16'd{val}\n")
    rtl = sorted(os.path.join(ROOT, "rtl", n) for n in os.listdir(os.path.join(ROOT, "rtl"))
                 if n.endswith(".sv"))
    cmd = ["iverilog", "-g2012", "-s", "alom_cosim", "-I", folder, "-o",
           os.path.join(folder, "alom_cosim.vvp"), os.path.join(ROOT, "tb", "alom_cosim.sv")] + rtl
    res = subprocess.run(cmd, capture_output=True, text=True)
    with open(os.path.join(folder, "cosim_build.log"), "w") as f:
        f.write(" ".join(cmd) + "\n" + res.stdout + res.stderr)
    if res.returncode != 0:
        raise RuntimeError("iverilog failed:\n" + res.stderr)
    return values


def wrap(line, width=100):
    """Split a long card into ngspice continuation lines."""
    out, cur = [], ""
    for word in line.split(" "):
        if cur and len(cur) + 1 + len(word) > width:
            out.append(cur)
            cur = "+ " + word
        else:
            cur = f"{cur} {word}" if cur else word
    out.append(cur)
    return "\n".join(out)


def deck_lines(folder, prefix="", vdd="vdd", status=True, delays=None):
    """The .model lines and A-devices that put the logic into a deck. status=False leaves the
    status bits (code, tracking, running, boot_done) digital: each bridge costs about 0.3 s of
    CPU per simulated microsecond at a 4 ps step (tb/cosim_smoke.sp). delays {output: s} puts a
    digital buffer of that delay between the logic and an output's bridge (the placed logic's
    delay from its clock pin, less the wrapper's own 1 ps)."""
    vvp = os.path.join(os.path.abspath(folder), "alom_cosim.vvp")
    p = prefix
    d_in = " ".join(f"{p}d_{n}" for n in IN_BITS)
    outs = OUT_BITS + [f"pad{i}" for i in range(NOUT - len(OUT_BITS))]
    d_out = " ".join(f"{p}d_{n}" for n in reversed(outs))           # ov[159] first
    a_in = " ".join(f"{p}{n}" for n in IN_BITS)
    names = OUT_BITS if status else OUT_BITS[:-STATUS]
    delays = delays or {}
    unknown = sorted(set(delays) - set(names))
    if unknown:
        raise KeyError(f"delays for outputs the deck does not bridge: {', '.join(unknown)}")
    buffers = []
    for n in names:
        if n in delays:
            dt = max(delays[n] - 1e-12, 1e-15)
            buffers += [f".model {p}dly_{n} d_buffer rise_delay={dt:.4g} fall_delay={dt:.4g}",
                        f"a{p}dly_{n} {p}d_{n} {p}d_{n}_dly {p}dly_{n}"]
    bridged = " ".join(f"{p}d_{n}_dly" if n in delays else f"{p}d_{n}" for n in names)
    a_out = " ".join(f"{p}{n}" for n in names)
    return "\n".join([
        f"* alom_logic through d_cosim (tb/cosim.py, {vvp})",
        f".model {p}cosim_vvp d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=1e-12",
        f".model {p}cosim_in adc_bridge in_low={{{vdd}/2}} in_high={{{vdd}/2}} rise_delay=1e-12 fall_delay=1e-12",
        f".model {p}cosim_out dac_bridge out_low=0 out_high={{{vdd}}} out_undef=0 t_rise=5e-12 t_fall=5e-12",
        wrap(f"a{p}cosim_in [{a_in}] [{d_in}] {p}cosim_in"),
        wrap(f"a{p}cosim [{d_in}] [{d_out}] {p}cosim_vvp"),
        *buffers,
        wrap(f"a{p}cosim_out [{bridged}] [{a_out}] {p}cosim_out"),
        "",
    ])


def _ngspice(folder, deck):
    """Run ngspice -b on deck in folder; return (log, cpu seconds)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    res = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = res.stdout + res.stderr
    with open(os.path.join(folder, os.path.splitext(deck)[0] + ".log"), "w") as f:
        f.write(log)
    return log, cpu, res.returncode


def _meas(log):
    vals = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    return vals


def smoke(folder):
    """Run tb/cosim_smoke.sp with the logic and without it; print figures, return failures."""
    tstop_us = 0.4
    shutil.copy(os.path.join(ROOT, "tb", "cosim_smoke.sp"), os.path.join(folder, "cosim_smoke.sp"))
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n"
                "osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n")
    log, cpu, rc = _ngspice(folder, "cosim_smoke.sp")
    v = _meas(log)
    # the same sources, bridges and time step without the logic: what the co-simulation adds
    with open(os.path.join(folder, "cosim_smoke.sp")) as f:
        text = f.read()
    base = []
    for line in text.splitlines():
        if line.lower().startswith((".include cosim.inc", ".meas")):
            continue
        base.append(line)
    base.insert(-1, ".meas tran base_end find v(lclk) at=400n")
    with open(os.path.join(folder, "cosim_base.sp"), "w") as f:
        f.write("\n".join(base) + "\n")
    blog, bcpu, brc = _ngspice(folder, "cosim_base.sp")
    bv = _meas(blog)

    t_ref = 3.2e-9
    taps = {int(k[7:]): x / 0.7 for k, x in v.items() if k.startswith("on_isel") and x > 1e-12}
    code = sum(1 << i for i in range(18) if v.get(f"code{i}_end", 0) > 0.35)
    checks = {
        "run reached 400 ns": rc == 0 and "t_end_ok" in v and "base_end" in bv,
        "osc_en rose": "t_osc" in v,
        "osc_en rose while lclk low (0 to 60 ps after its falling edge)":
            "osc_phase" in v and 0.5 * t_ref <= v["osc_phase"] <= 0.5 * t_ref + 60e-12
            and v.get("lclk_at_osc", 1.0) < 0.35,
        "osc_en rose T/2 after ld fell": "osc_minus_ld" in v and abs(v["osc_minus_ld"] - 0.5 * t_ref) < 20e-12,
        "ld fell at lclk's second rising edge (P0)": "t_ld_fall" in v and abs(v["t_ld_fall"] - (1e-9 + t_ref)) < 40e-12,
        "int_sel moved (two or more taps high, 100 to 400 ns)": len(taps) >= 2,
        "int_sel one-hot (the taps' high time adds to 300 ns)": abs(sum(taps.values()) - 300e-9) < 1e-9,
        "lock rose on the balanced square bb": "t_lock" in v,
        "the integer code read back fits the taps seen (c <= tap <= c + 3)":
            all(f"code{i}_end" in v for i in range(18)) and bool(taps)
            and (code >> 12) <= min(taps) and max(taps) <= (code >> 12) + 3,
    }
    fails = 0
    for what, ok in checks.items():
        print(f"* {'ok  ' if ok else 'FAIL'} {what}")
        fails += 0 if ok else 1
    for key in ("t_ld_fall", "t_osc", "osc_phase", "osc_minus_ld", "t_lock"):
        if key in v:
            print(f"{key} = {v[key]:.6g}")
    print(f"code_end = {code >> 12} + {code & 4095}/4096")
    print("taps_high_ns = " + " ".join(f"{k}:{x * 1e9:.1f}" for k, x in sorted(taps.items())))
    print(f"cpu_cosim_s_per_us = {cpu / tstop_us:.3f}")
    print(f"cpu_base_s_per_us = {bcpu / tstop_us:.3f}")
    print(f"cpu_added_s_per_us = {(cpu - bcpu) / tstop_us:.3f}")
    print(f"smoke_failures = {fails}")
    return fails


def main(argv):
    args = [a for a in argv if a != "--smoke"]
    if not args:
        print("usage: python3 tb/cosim.py [--smoke] BUILD [KEY=VALUE ...]")
        return 2
    folder = os.path.abspath(args[0])
    warm = dict(a.split("=", 1) for a in args[1:])
    if "--smoke" in argv and not warm:
        warm = dict(SMOKE_WARM)
    build(folder, warm)
    text = deck_lines(folder)
    with open(os.path.join(folder, "cosim.inc"), "w") as f:
        f.write(text)
    if "--smoke" in argv:
        return 1 if smoke(folder) else 0
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

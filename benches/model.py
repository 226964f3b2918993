#!/usr/bin/env python3
"""Alom model bench (signoff command bench `model`): the fitted behavioural loop (Alom architecture, "Model").

At the corner that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_VDD, $SIGNOFF_DIR) it
 1. measures the line's tuning surface with short transistor decks (benches/linetune.py's free-running
    line, loaded by the cells it drives): every band at integral taps 0, 33 and 66, the bands that reach a
    target frequency (N f_ref, N = 14, 15, 16) nearest their mid tap (two a target) at taps 16 and 50 as
    well, 4 taps either side of each target's lock point, and vtp's gain at the band and tap nearest
    5.0 GHz;
    lpf_int's R and C are read from the cells at the corner's rscale and cscale (lpf_prop's levels are static
    and its 370 MHz pole is left out of L(z)), the RDACs' output resistances are the stand-ins'
    (model/standin/rdac_int.sp, rdac_prop.sp); the detector's static offset is not measured (see
    model/README.md, "The fitted model"); on the edge deck (benches/edge.py, replaced_ring) at the band and
    tap nearest 5.0 GHz, the replacement's memory m and the replaced ring's gain a tap [R14]; the noise
    budget (model/noise.py) at the same point, the register reset gains and m: the detector's own error
    sources a cycle (the ring's N-period error at each N, the reference path's) and rj_ps [R17];
 2. fits the surface (a polynomial in vti a band, benches/modelmeas.py) into model/ring_phase.va's parameters
    and writes the fitted stand-in (line_fit.sp) into its run folder;
 3. runs the behavioural loop in ngspice (benches/modeldeck.py: the fitted ring with the counter inside,
    the stand-ins of ref_rx, bbpd and pmux, the cells' RC filters, the real RTL through d_cosim, the
    budget's ring and reference errors every reference cycle, fixed seeds, the ring's memory m): a cold
    start (control register reset mode cold: band search, code search and refinement of alom_search, then
    lock) at
    N = 14, 15 and 16, each with the band register reset to each extreme (0 and 15) [R5]; after lock,
    HOLD reference cycles of lock (the detector's error is read there: its rms is the loop's own
    jitter), then in the band-0 runs a monitor reading with the line locked and in the band-15 runs one
    with the line 1 % fast (N = 14, 16) or 1 % slow (N = 15), then the imbalance test: the line's
    frequency steps by IMB_STEP, which the loop cannot follow within a lock window, so the in-lock flag
    must fall;
 4. linearises the loop at the measured detector error: L(z) = Kbb P C(z) F(z) z^-d with
    Kbb = sqrt(2/pi)/sigma [R7], the register reset gains (rtl/alom_logic.sv) with the mantissa that each
    run's calibration chose, the hardware's steps and latencies (rtl/alom_logic.sv's header: d = 3), the
    memory as a plant pole, lpf_int's cycle-mean response; bandwidth and peaking of H = L/(1 + L), worst
    over N.
Printed (`name = number`): lock_time_us (worst; the model's time from supply-on to the lock flag, plus
the plan's bias start-up BIAS_START_US, which the stand-in bias does not model) and each case's,
bw_mhz (the N with the least margin to the row's 3 to 8 MHz), bw_min_mhz, bw_max_mhz, peaking_db (worst),
each N's figures, detector sigma and Kbb, memory, the model's and the replaced ring's gain a tap and their
ratio, rj_ps,
mon_count_err, mon_flag_misses, mon_inlock_misses, the fit's figures and model_core_minutes.
Exits non-zero when a run fails, stops early or prints no event that a figure needs.
"""
import concurrent.futures
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import linetune  # noqa: E402
import modeldeck as md  # noqa: E402
import modelmeas as mm  # noqa: E402

ROOT = HERE.parent
F_REF = 312.5e6
NS = (14, 15, 16)
TAPS_ALL = (0, 33, 66)            # every band: the band search counts at mid code (tap 33)
TAPS_NEAR = (16, 50)              # bands where a search can end: the code search and the lock point
LOCAL = 4                         # taps either side of each target's lock point
BIAS_START_US = 0.1               # the plan's bias start-up (architecture, "Loop": lock time budget)
HOLD = 256                        # reference cycles of lock before the readings: the detector's error
WAIT = 64                         # cycles after a monitor reading before the imbalance test
IMB_STEP = 0.02                   # the imbalance test's frequency step: about 4 codes, 280 one-sided decisions
IMB_CYCLES = 400                  # the in-lock flag must fall within this many cycles of the step
MAX_CYCLES = 1900                 # a cold start that has not locked by 6.08 us has failed (limit 6 us)
MON_SHIFT = 0.01                  # the monitor's line offset (1 %)
# (N, band register at reset, monitor reading's line offset or None for no reading); each its own seed.
# Three readings: the line locked, 1 % fast, 1 % slow (a reading costs 1024 reference cycles, about a
# minute of one core); the runs with a reading go first, two at a time.
CASES = [(14, 0, 0.0), (15, 0, +MON_SHIFT), (16, 0, -MON_SHIFT), (14, 15, None), (15, 15, None), (16, 15, None)]
PARALLEL = 1                      # ngspice processes at a time: one, as each signoff worker has one core


class Failed(Exception):
    pass


def reset_values():
    """The register reset values the loop runs with (alom_logic's parameter defaults)."""
    text = (ROOT / "rtl" / "alom_logic.sv").read_text()
    found = {m[1]: int(m[2]) for m in re.finditer(r"parameter\s+int\s+unsigned\s+(RST_\w+)\s*=\s*(\d+)", text)}
    for key in ("RST_KI_MAN", "RST_KI_TRK", "RST_KP", "RST_KI_ACQ", "RST_CAL_TGT", "RST_W_LOG2", "RST_L_CNT"):
        if key not in found:
            raise Failed(f"no {key} default in rtl/alom_logic.sv")
    return found


# ---------------------------------------------------------------- 1. the line's tuning surface
def run_points(header, netlist, folder, points, tag):
    """Free-running line runs (linetune's deck), one ngspice process; {index: f_hz}, and the indices whose
    run was too short for their frequency (rerun with a longer stop)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = linetune.header_vdd(header)
    (folder / f"{tag}.sp").write_text(linetune.deck(header, netlist, vdd, [p[1:] for p in points], tag))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    with open(folder / f"{tag}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{tag}.log").read_text(errors="replace")
    if done.returncode or "aborted" in text:
        raise Failed(f"{folder}/{tag}.log: ngspice failed")
    found, slow = {}, []
    for n, p in enumerate(points):
        path = folder / f"{tag}_{n}.dat"
        try:
            found[p[0]] = linetune.measure(str(path), p[4]) * 1e9
        except linetune.TooSlow:
            slow.append(p[0])
        finally:
            if path.exists():
                path.unlink()
    return found, slow


def measure_points(header, netlist, folder, wanted, vdd, f_guess):
    """wanted: [(band, vti, vtp)]; f_guess(band) a frequency below the band's (sets the stop time).
    Runs them in PARALLEL processes; returns [f_hz] in the order of wanted."""
    pts = [(k, b, vti, vtp, linetune.tstop_for(f_guess(b) / 1e9)) for k, (b, vti, vtp) in enumerate(wanted)]
    result = {}
    for attempt in range(3):
        halves = [pts[i::PARALLEL] for i in range(PARALLEL)]
        with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
            jobs = [pool.submit(run_points, header, netlist, folder, h, f"pt{attempt}_{i}")
                    for i, h in enumerate(halves) if h]
            slow = []
            for job in jobs:
                found, s = job.result()
                result.update(found)
                slow += s
        if not slow:
            break
        # too slow for the stop time: twice as long
        pts = [(k, b, vti, vtp, 2 * ts - linetune.SETTLE) for k, b, vti, vtp, ts in pts if k in slow]
    missing = [k for k in range(len(wanted)) if k not in result]
    if missing:
        raise Failed(f"the line did not run at {[wanted[k] for k in missing]}")
    return [result[k] for k in range(len(wanted))]


def tuning_surface(header, netlist, folder, vdd):
    """Measure and fit. Returns (fit, figures, points)."""
    tap_v = lambda t: linetune.vti_tap(t, vdd)  # noqa: E731
    mid = vdd / 2
    # pass 1: every band at taps 0, 33, 66 (stop time for 3 GHz; a slower band is run again, twice as long)
    first = [(b, tap_v(t), mid) for b in range(16) for t in TAPS_ALL]
    f1 = measure_points(header, netlist, folder / "tune1", first, vdd, lambda b: 3.0e9 + 0 * b)
    pts = [(b, v, f) for (b, v, _), f in zip(first, f1)]
    coef, _ = mm.fit_surface(pts, vdd)
    targets = [n * F_REF for n in NS]
    # for each target, the two bands that reach it nearest their mid tap (the band search's end and the
    # neighbour it is compared with)
    near = set()
    for ft in targets:
        reach = [(abs(v - mid), b) for b in range(16) for v in [mm.vti_for(coef, b, ft, vdd)] if v is not None]
        near |= {b for _, b in sorted(reach)[:2]}
    near = sorted(near)
    if not near:
        raise Failed("no band reaches any target frequency (N f_ref, N = 14..16) within its taps")
    # pass 2: the bands that reach a target at four more taps; vtp's gain at the band and tap nearest 5 GHz
    lo_of = {b: min(f for bb, _, f in pts if bb == b) for b in range(16)}
    second = [(b, tap_v(t), mid) for b in near for t in TAPS_NEAR]
    # and either side of each target's lock point, where L(z) reads the slope [R14]
    for ft in targets:
        reach = [(abs(v - mid), b, v) for b in range(16) for v in [mm.vti_for(coef, b, ft, vdd)] if v is not None]
        if reach:
            _, b, v = min(reach)
            t0 = v / vdd * 68 - 1
            second += [(b, tap_v(t), mid) for t in (max(0, round(t0) - LOCAL), min(66, round(t0) + LOCAL))]
    best = min(((b, mm.vti_for(coef, b, 5.0e9, vdd)) for b in near if mm.vti_for(coef, b, 5.0e9, vdd)),
               key=lambda bv: abs(bv[1] - mid), default=None)
    if best is None:
        raise Failed("no band reaches 5.0 GHz within its taps")
    b5, v5 = best
    tap5 = min(66, max(0, round(v5 / vdd * 68 - 1)))
    vtp_lo, vtp_hi = linetune.vtp_tap(0, vdd), linetune.vtp_tap(31, vdd)
    second += [(b5, tap_v(tap5), vtp_lo), (b5, tap_v(tap5), vtp_hi)]
    f2 = measure_points(header, netlist, folder / "tune2", second, vdd, lambda b: 0.8 * lo_of[b])
    pts += [(b, v, f) for (b, v, vtp), f in zip(second[:-2], f2[:-2])]
    coef, rms = mm.fit_surface(pts, vdd)
    # vtp's gain as a share of vti's local slope at that point
    dfdvtp = (f2[-1] - f2[-2]) / (vtp_hi - vtp_lo)
    kvtp = dfdvtp / mm.slope(coef, b5, tap_v(tap5), vdd)
    figures = {"fit_points": len(pts), "fit_rms_mhz_max": max(rms[b] for b in near) / 1e6,
               "fit_bands_near": len(near), "vtp_ratio": kvtp, "vtp_band": b5, "vtp_tap": tap5}
    for n, ft in zip(NS, targets):
        cands = [(b, mm.vti_for(coef, b, ft, vdd)) for b in range(16)]
        cands = [(b, v) for b, v in cands if v is not None]
        if cands:
            b, v = min(cands, key=lambda bv: abs(bv[1] - mid))
            figures[f"n{n}_band"] = b
            figures[f"n{n}_tap"] = v / vdd * 68 - 1
            figures[f"n{n}_mhz_per_tap"] = mm.slope(coef, b, v, vdd) * vdd / 68 / 1e6
    return {"coef": coef, "kvtp": kvtp}, figures, pts


# ---------------------------------------------------------------- 3. the behavioural loop
def run_case(folder, header, netlist, osdi, fit, vdd, case, seed, noise):
    """One cold start; noise: (ring's N-period error, reference path's error) in s. Returns (events,
    detector error samples, cpu seconds)."""
    n, band, shift = case
    name = f"n{n}_b{band:02d}"
    here = folder / name
    here.mkdir(parents=True, exist_ok=True)
    # norefvalue: no progress lines in the log (they share lines with the logic's prints)
    (here / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
    vvp = md.build_logic(here, dict(NSEL=n - 14, BAND=band, MAX_CYCLES=MAX_CYCLES, HOLD=HOLD,
                                    MEASURE=int(shift is not None), IMB=1, WAIT=WAIT, IMB_CYCLES=IMB_CYCLES))
    cycles = MAX_CYCLES + HOLD + (1100 if shift is not None else 0) + WAIT + IMB_CYCLES + 20
    text, tstop = md.deck(header, netlist, osdi, vvp, fit, vdd, cycles, seed, mon_shift=shift or 0.0,
                          dist=IMB_STEP, f_ring=n * F_REF, noise=noise)
    (here / "model.sp").write_text(text)
    out, cpu = md.run(here)
    evs = mm.events(out)
    if not any(e == "done" or e in ("imb_fall", "imb_nofall", "lock_none", "mon_none") for e, _ in evs):
        raise Failed(f"{here}/model.log: the script did not finish (events {[e for e, _ in evs]})")
    data = np.loadtxt(here / "model.dat", skiprows=1, ndmin=2)
    (here / "model.dat").unlink()  # no waveform files are kept
    return name, evs, data, cpu


def noise_budget(folder, band, tap, rst, memory):
    """model/noise.py (its own transistor decks at this corner) at the band and tap nearest 5.0 GHz, the
    register reset gains and the measured memory. Returns its figures; it must print rj_ps and the
    detector's sources, else the bench fails."""
    script = ROOT / "model" / "noise.py"
    cmd = ["python3", str(script), "--dir", str(folder), "--band", str(band), "--tap", f"{tap:.4f}",
           "--gains", str(rst["RST_KI_MAN"]), str(rst["RST_KI_TRK"]), str(rst["RST_KP"]), "--memory", f"{memory:.4f}"]
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    (folder / "noise.log").write_text(" ".join(cmd) + "\n" + done.stdout + done.stderr)
    found = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout)}
    need = ["rj_ps", "det_ref_ps"] + [f"det_ring_n{n}_ps" for n in NS]
    if done.returncode or any(k not in found for k in need):
        raise Failed(f"model/noise.py failed or printed no {', '.join(k for k in need if k not in found)} "
                     f"(see {folder}/noise.log)")
    return found


def replaced(header, netlist, vdd, band, tap, folder):
    """The edge deck's replaced ring at (band, tap): memory and gain a tap (benches/edge.py, replaced_ring)."""
    import edge
    import edgemeas
    if not hasattr(edge, "replaced_ring"):
        raise Failed("benches/edge.py has no replaced_ring: no memory and no replaced gain to fit the model to")
    try:
        return edge.replaced_ring(header, netlist, vdd, band, tap, folder)
    except (edge.Failed, edgemeas.Unreadable) as error:
        raise Failed(f"the replaced ring at band {band}, tap {tap:.2f}: {error}") from None


def mantissa(coef, band, n, vdd, target, final_tap):
    """The mantissa the logic's calibration sets on the fitted ring (alom_search, alom_regs): the count
    difference of codes 32 and 32 -+ 16 (16 when the final code lies under 32) at the code gate, ki_man
    1..7 with ki_man x dcnt nearest target, the smaller on a tie. Used where a run's event does not carry
    the mantissa the logic chose."""
    gate = 96
    count = lambda tap: math.floor(mm.surface(coef, band, (tap + 1) / 68 * vdd, vdd) / n * gate / F_REF)  # noqa: E731
    other = 16 if final_tap < 32 else 48
    dcnt = abs(count(32) - count(other))
    return mm.cal_mantissa(dcnt, target), dcnt


def main():
    started = time.time()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("run it through signoff (signoff sim signoff/alom.toml model --corner ...), which gives "
                         "SIGNOFF_HEADER and SIGNOFF_NETLIST")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or "build/model").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD") or linetune.header_vdd(header))
    params = mm.header_params(pathlib.Path(header).read_text())
    params.setdefault("rscale", 1.0)
    params.setdefault("cscale", 1.0)
    cells = pathlib.Path(netlist).read_text()
    rst = reset_values()

    # 1, 2. surface, fit, the fitted stand-in
    fit, figs, pts = tuning_surface(header, netlist, folder, vdd)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    with open(folder / "surface.csv", "w") as f:
        f.write("band,vti_v,f_ghz\n" + "".join(f"{b},{v:.6f},{fr / 1e9:.6f}\n" for b, v, fr in pts))
    osdi = folder / "ring_phase.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "ring_phase.va"), "-o", str(osdi)],
                          capture_output=True, text=True)
    if done.returncode:
        raise Failed(f"openvaf failed on model/ring_phase.va: {(done.stderr or done.stdout)[-300:]}")
    if "n16_band" not in figs:
        raise Failed("no band reaches 5.0 GHz (N = 16) within its taps: no operating point for the edge deck")
    band5, tap5 = int(figs["n16_band"]), float(figs["n16_tap"])

    # the replaced ring on the edge deck: memory, and its gain a tap against the model's [R14]
    rep = replaced(header, netlist, vdd, band5, tap5, folder / "replaced")
    memory = rep["memory"]
    fit["memory"] = memory
    model_mhz = mm.slope(fit["coef"], band5, (tap5 + 1) / 68 * vdd, vdd) * vdd / 68 / 1e6
    print(f"memory = {memory:.4g}")
    print(f"memory_resid_ps = {rep['memory_resid_ps']:.4g}")
    print(f"replaced_mhz_per_tap = {rep['mhz_per_tap']:.4g}")
    print(f"replaced_tau_ps_per_tap = {rep['tau_slope_s_per_tap'] * 1e12:.4g}")
    print(f"model_mhz_per_tap = {model_mhz:.4g}")
    print(f"gain_ratio = {model_mhz / rep['mhz_per_tap']:.4g}")
    (folder / "line_fit.sp").write_text(md.line_subckt(md.ring_card(fit, vdd)))

    # the detector's own error sources from the noise budget at the same point and the reset gains [R17]
    nb = noise_budget(folder, band5, tap5, rst, memory)
    sources = {n: (nb[f"det_ring_n{n}_ps"] * 1e-12, nb["det_ref_ps"] * 1e-12) for n in NS}
    for n in NS:
        print(f"n{n}_inject_ring_ps = {sources[n][0] * 1e12:.4g}")
    print(f"inject_ref_ps = {nb['det_ref_ps']:.4g}")

    # 3. the cold starts
    results = {}
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        jobs = [pool.submit(run_case, folder, header, netlist, str(osdi), fit, vdd, case, 100 + k, sources[case[0]])
                for k, case in enumerate(CASES)]
        for case, job in zip(CASES, jobs):
            name, evs, data, _ = job.result()
            results[case] = (name, evs, data)
    lock_times, inlock_miss, readings, sigmas = {}, 0, [], {n: [] for n in NS}
    t_edge0 = md.T_EDGE0
    for case in CASES:
        name, evs, data = results[case]
        rise = mm.first(evs, "lock_rise")
        if rise is None:
            # no lock within MAX_CYCLES: the time is given as that limit (past the row's 6 us)
            lock_times[name] = MAX_CYCLES * md.T_REF * 1e6 + BIAS_START_US
            print(f"{name}_lock_time_us = {lock_times[name]:.4g}")
            print(f"{name}_locked = 0")
            inlock_miss += 1  # never set in lock
            continue
        lock_times[name] = rise["t"] * 1e-6 + BIAS_START_US
        print(f"{name}_lock_time_us = {lock_times[name]:.4g}")
        print(f"{name}_lock_band = {rise['band']}")
        # set in lock: the flag held over HOLD, and after the monitor reading (lock_before)
        if mm.first(evs, "hold_drop") is not None:
            inlock_miss += 1
        before = mm.first(evs, "lock_before")
        if before is None or before["lock"] != 1:
            inlock_miss += 1
        # cleared on imbalance
        if mm.first(evs, "imb_fall") is None:
            inlock_miss += 1
        else:
            print(f"{name}_imb_fall_cycles = {mm.first(evs, 'imb_fall')['after']}")
        if case[2] is not None:
            mon = mm.first(evs, "mon")
            if mon is None:
                raise Failed(f"{name}: no monitor reading")
            readings.append((case[2], mon["count"], mon["err"]))
            print(f"{name}_mon_count = {mon['count']}")
            print(f"{name}_mon_err = {mon['err']}")
        # the detector's error over the hold: samples at t = k T_REF read the edge k - 1 cycles after the
        # reference's first edge at T_EDGE0 (1.0 ns after it)
        k0 = int(round((rise["t"] * 1e-12 - t_edge0) / md.T_REF)) + 4
        idx = np.searchsorted(data[:, 0], (k0 + np.arange(HOLD - 8)) * md.T_REF + t_edge0 + 1.0e-9 - 0.5 * md.T_REF)
        e = data[np.clip(idx, 0, len(data) - 1), 1]
        sigmas[case[0]].append(mm.detector_sigma(e, 0, len(e)))
    print(f"lock_time_us = {max(lock_times.values()):.4g}")
    worst, misses = mm.monitor_cases(readings)
    print(f"mon_count_err = {worst if worst is not None else 9999}")
    print(f"mon_flag_misses = {misses}")
    print(f"mon_inlock_misses = {inlock_miss}")

    # 4. bandwidth and peaking, linearised at the loop's own jitter, each run's mantissa
    lpf = mm.lpf_values(cells, "lpf_int", params)
    r1 = lpf["r1"] + md.R_INT_OUT * params["rscale"]
    filt = mm.filter_response(r1, lpf["c1"], lpf["r2"], lpf["c2"])
    kp = rst["RST_KP"]
    coef = fit["coef"]
    by_n = {n: [] for n in NS}
    for n in NS:
        if not sigmas[n]:
            print(f"note: N = {n}: no lock, so no detector error to linearise at", file=sys.stderr)
            continue
        sigma = math.sqrt(np.mean(np.square(sigmas[n]))) * 1e-12
        print(f"n{n}_sigma_ps = {sigma * 1e12:.4g}")
        print(f"n{n}_kbb_per_ps = {mm.kbb(sigma) * 1e-12:.4g}")
        ft = n * F_REF
        for case in CASES:
            name, evs, _ = results[case]
            rise = mm.first(evs, "lock_rise")
            if case[0] != n or rise is None:
                continue
            b = rise["band"]
            v = mm.vti_for(coef, b, ft, vdd)
            if v is None:
                raise Failed(f"{name}: the fit's band {b}, where the run locked, does not reach {ft / 1e9:.4g} GHz")
            if "ki_man" in rise:
                man, how = rise["ki_man"], f"the run's calibration, dcnt {rise.get('dcnt', '?')}"
            else:
                man, dcnt = mantissa(coef, b, n, vdd, rst["RST_CAL_TGT"], rise.get("code", 32))
                how = f"fit, dcnt {dcnt}"
            g = mm.slope(coef, b, v, vdd)                       # Hz/V at the lock point
            p_int = n * g * vdd / 68 / ft ** 2                  # s of N-period a tap
            p_prop = n * fit["kvtp"] * g * (2 * kp + 1) * vdd / 450 / ft ** 2   # s a decision (half the swing)
            lz = mm.loop_gain(mm.kbb(sigma), p_prop, p_int, mm.ki_taps(man, rst["RST_KI_TRK"]), filt, memory=memory)
            bw, pk = mm.bandwidth(lambda f: mm.closed(lz)(mm.z_of(f)), F_REF / 2)
            bw = (bw or F_REF / 2) / 1e6
            print(f"{name}_ki_man = {man}")
            print(f"note: {name}: ki_man {man} ({how})", file=sys.stderr)
            print(f"{name}_p_int_ps_per_tap = {p_int * 1e12:.4g}")
            print(f"{name}_p_prop_ps = {p_prop * 1e12:.4g}")
            print(f"{name}_bw_mhz = {bw:.4g}")
            print(f"{name}_peaking_db = {pk:.4g}")
            by_n[n].append((bw, pk))
    bws = [bw for rows in by_n.values() for bw, _ in rows]
    pks = [pk for rows in by_n.values() for _, pk in rows]
    if not bws:
        raise Failed("no N locked: no bandwidth or peaking")
    for n, rows in by_n.items():
        if rows:
            print(f"n{n}_bw_mhz = {min((bw for bw, _ in rows), key=lambda b: min(b - 3.0, 8.0 - b)):.4g}")
            print(f"n{n}_peaking_db = {max(pk for _, pk in rows):.4g}")
    # the row is two-sided (3 to 8 MHz): the worst case is the one with the least margin to either side
    print(f"bw_mhz = {min(bws, key=lambda b: min(b - 3.0, 8.0 - b)):.4g}")
    print(f"bw_min_mhz = {min(bws):.4g}")
    print(f"bw_max_mhz = {max(bws):.4g}")
    print(f"peaking_db = {max(pks):.4g}")
    for key in ("rj_ps", "rj_ring_ps", "rj_mash_ps", "sigma_e_ps", "loop_kbb_per_ps", "lpf_int_p1_mhz", "lpf_int_p2_mhz",
                "noise_core_minutes"):
        if key in nb:
            print(f"{key} = {nb[key]:.4g}")
    use = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    print(f"model_core_minutes = {sum(u.ru_utime + u.ru_stime for u in use) / 60:.3g}")
    print(f"model_wall_minutes = {(time.time() - started) / 60:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (Failed, md.Failed, RuntimeError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)

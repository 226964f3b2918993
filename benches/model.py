#!/usr/bin/env python3
import concurrent.futures
import math
import multiprocessing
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
TAPS_ALL = (0, 33, 66)            # every band
TAPS_NEAR = (16, 50)              # bands where a search can end
LOCAL = 4                         # taps either side of a lock point
BIAS_START_US = 0.1               # bias start-up, not in the stand-in bias
HOLD = 256                        # cycles of lock read for the detector's error
WAIT = 64                         # cycles before the imbalance test
IMB_STEP = 0.02                   # imbalance step, about 4 codes
IMB_CYCLES = 400                  # the flag must fall within these
MAX_CYCLES = 1900                 # 6.08 us, past the 6 us limit
MON_SHIFT = 0.01                  # monitor's line offset
# (N, band at reset, monitor offset or None)
CASES = [(14, 0, 0.0), (15, 0, +MON_SHIFT), (16, 0, -MON_SHIFT), (14, 15, None), (15, 15, None), (16, 15, None)]
PARALLEL = 3                      # ngspice processes at a time: the fault phase's idle cores
SLOW_TRIES = 3                    # a slow tuning point runs again, twice as long
CALFAIL_N = 16
CALFAIL_MARGIN = 1.1              # N f_ref over band 0's top tap
CALFAIL_MAX = 6000                # three tries take about 3700


class Failed(Exception):
    pass


def reset_values():
    """register reset values (alom_logic's parameter defaults)"""
    text = (ROOT / "rtl" / "alom_logic.sv").read_text()
    found = {m[1]: int(m[2]) for m in re.finditer(r"parameter\s+int\s+unsigned\s+(RST_\w+)\s*=\s*(\d+)", text)}
    for key in ("RST_KI_MAN", "RST_KI_TRK", "RST_KP", "RST_KI_ACQ", "RST_CAL_TGT", "RST_W_LOG2", "RST_L_CNT"):
        if key not in found:
            raise Failed(f"no {key} default in rtl/alom_logic.sv")
    return found


# tuning surface
def measure_points(header, netlist, folder, wanted, vdd, f_guess):
    """[f_hz] of wanted [(band, vti, vtp)]; f_guess(band) is below the band's frequency and sets the stop time"""
    folder = pathlib.Path(folder)
    pts = {k: (b, vti, vtp, linetune.tstop_for(f_guess(b) / 1e9), linetune.TMAX)
           for k, (b, vti, vtp) in enumerate(wanted)}
    result, todo = {}, sorted(pts)
    for attempt in range(SLOW_TRIES + 1):
        slow = []
        found = linetune.run(header, netlist, str(folder), [pts[k] for k in todo], f"pt{attempt}", slow=slow,
                             parallel=PARALLEL)
        own = re.compile(rf"pt{attempt}(_s\d+)?_r\d+")
        retried = sorted(q for q in folder.glob(f"pt{attempt}_*.sp") if own.fullmatch(q.stem))
        if retried:
            stopped = sum(line.startswith("tran ") for q in retried if q.stem.endswith("_r1")
                          for line in q.read_text().splitlines())
            print(f"note: {folder.name}: attempt {attempt}: {stopped} runs stopped on a collapsed time step, run again "
                  f"({', '.join(q.stem for q in retried)})", file=sys.stderr)
        result.update({k: f * 1e9 for n, (k, f) in enumerate(zip(todo, found)) if n not in slow})
        todo = [todo[n] for n in slow]
        if not todo or attempt == SLOW_TRIES:
            break
        for k in todo:
            b, vti, vtp, ts, tm = pts[k]
            pts[k] = (b, vti, vtp, 2 * ts - linetune.SETTLE, tm)
    if todo:
        raise Failed(f"the line did not run at {[wanted[k] for k in todo]} (too slow)")
    return [result[k] for k in range(len(wanted))]


def tuning_surface(header, netlist, folder, vdd):
    """measure and fit; returns (fit, figures, points)"""
    tap_v = lambda t: linetune.vti_tap(t, vdd)  # noqa: E731
    mid = vdd / 2
    # pass 1: every band
    first = [(b, tap_v(t), mid) for b in range(16) for t in TAPS_ALL]
    f1 = measure_points(header, netlist, folder / "tune1", first, vdd, lambda b: 3.0e9 + 0 * b)
    pts = [(b, v, f) for (b, v, _), f in zip(first, f1)]
    coef, _ = mm.fit_surface(pts, vdd)
    targets = [n * F_REF for n in NS]
    # two bands nearest mid tap a target
    near = set()
    for ft in targets:
        reach = [(abs(v - mid), b) for b in range(16) for v in [mm.vti_for(coef, b, ft, vdd)] if v is not None]
        near |= {b for _, b in sorted(reach)[:2]}
    near = sorted(near)
    if not near:
        raise Failed("no band reaches any target frequency (N f_ref, N = 14..16) within its taps")
    # pass 2: near bands, lock points, vtp
    lo_of = {b: min(f for bb, _, f in pts if bb == b) for b in range(16)}
    second = [(b, tap_v(t), mid) for b in near for t in TAPS_NEAR]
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
    # vtp's gain over vti's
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


# behavioural loop
def run_case(folder, header, netlist, osdi, fit, vdd, case, seed, noise, t_ref=md.T_REF, name=None):
    """(name, events, detector error samples, cpu seconds) of one cold start; noise is (ring's N-period
    error, reference path's error) in s, and a shift of "calfail" runs to the calibration-failed status"""
    n, band, shift = case
    name = name or f"n{n}_b{band:02d}"
    here = folder / name
    here.mkdir(parents=True, exist_ok=True)
    # norefvalue, as progress lines would share lines with the logic's prints
    (here / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
    if shift == "calfail":
        defines = dict(NSEL=n - 14, BAND=band, MAX_CYCLES=CALFAIL_MAX, HOLD=HOLD, MEASURE=0, IMB=0, WAIT=WAIT,
                       IMB_CYCLES=IMB_CYCLES)
        cycles, shift = CALFAIL_MAX + 20, None
    else:
        defines = dict(NSEL=n - 14, BAND=band, MAX_CYCLES=MAX_CYCLES, HOLD=HOLD, MEASURE=int(shift is not None),
                       IMB=1, WAIT=WAIT, IMB_CYCLES=IMB_CYCLES)
        cycles = MAX_CYCLES + HOLD + (1100 if shift is not None else 0) + WAIT + IMB_CYCLES + 20
    vvp = md.build_logic(here, defines)
    text, tstop = md.deck(header, netlist, osdi, vvp, fit, vdd, cycles, seed, mon_shift=shift or 0.0,
                          dist=IMB_STEP, f_ring=n / t_ref, noise=noise, t_ref=t_ref, lean=True)
    (here / "model.sp").write_text(text)
    out, cpu = md.run(here)
    evs = mm.events(out)
    ends = ("imb_fall", "imb_nofall", "lock_none", "mon_none", "cal_fail")
    if not any(e == "done" or e in ends for e, _ in evs):
        raise Failed(f"{here}/model.log: the script did not finish (events {[e for e, _ in evs]})")
    data = np.loadtxt(here / "model.dat", skiprows=1, ndmin=2)
    (here / "model.dat").unlink()  # no waveform files are kept
    return name, evs, data, cpu


def noise_budget(folder, band, tap, rst, memory):
    """noise budget figures at the band and tap nearest 5.0 GHz, reset gains and measured memory; fails
    without rj_ps and the detector's sources"""
    script = ROOT / "model" / "noise.py"
    cmd = ["python3", str(script), "--dir", str(folder), "--band", str(band), "--tap", f"{tap:.4f}",
           "--gains", str(rst["RST_KI_MAN"]), str(rst["RST_KI_TRK"]), str(rst["RST_KP"]), "--memory", f"{memory:.4f}",
           "--parallel", str(PARALLEL)]
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    (folder / "noise.log").write_text(" ".join(cmd) + "\n" + done.stdout + done.stderr)
    found = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout)}
    need = ["rj_ps", "det_ref_ps"] + [f"det_ring_n{n}_ps" for n in NS]
    if done.returncode or any(k not in found for k in need):
        raise Failed(f"model/noise.py failed or printed no {', '.join(k for k in need if k not in found)} "
                     f"(see {folder}/noise.log)")
    return found


def replaced(header, netlist, vdd, band, tap, folder):
    """memory and gain a tap of the edge deck's replaced ring at (band, tap)"""
    import edge
    import edgemeas
    if not hasattr(edge, "replaced_ring"):
        raise Failed("benches/edge.py has no replaced_ring: no memory and no replaced gain to fit the model to")
    try:
        return edge.replaced_ring(header, netlist, vdd, band, tap, folder, parallel=PARALLEL)
    except (edge.Failed, edgemeas.Unreadable) as error:
        raise Failed(f"the replaced ring at band {band}, tap {tap:.2f}: {error}") from None


def mantissa(coef, band, n, vdd, target, final_tap):
    """mantissa the logic's calibration sets on the fitted ring, for a run whose event does not carry it"""
    # count difference of codes 32 and 32 -+ 16 (16 below code 32) over the code gate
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

    # surface, fit, stand-in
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

    # memory and the replaced ring's gain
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

    # detector error sources
    nb = noise_budget(folder, band5, tap5, rst, memory)
    sources = {n: (nb[f"det_ring_n{n}_ps"] * 1e-12, nb["det_ref_ps"] * 1e-12) for n in NS}
    for n in NS:
        print(f"n{n}_inject_ring_ps = {sources[n][0] * 1e12:.4g}")
    print(f"inject_ref_ps = {nb['det_ref_ps']:.4g}")

    # cold starts, and one past band 0
    f_top = mm.surface(fit["coef"], 0, 67 / 68 * vdd, vdd)
    t_fail = CALFAIL_N / (CALFAIL_MARGIN * f_top)
    results = {}
    # worker processes, not threads: a run's cpu seconds (modeldeck.run) are its process's children's
    with concurrent.futures.ProcessPoolExecutor(PARALLEL, mp_context=multiprocessing.get_context("spawn")) as pool:
        # the give-up first, the longest run
        fail_job = pool.submit(run_case, folder, header, netlist, str(osdi), fit, vdd, (CALFAIL_N, 0, "calfail"), 99,
                               sources[CALFAIL_N], t_fail, "calfail")
        jobs = [pool.submit(run_case, folder, header, netlist, str(osdi), fit, vdd, case, 100 + k, sources[case[0]])
                for k, case in enumerate(CASES)]
        for case, job in zip(CASES, jobs):
            name, evs, data, _ = job.result()
            results[case] = (name, evs, data)
        _, fail_evs, _, fail_cpu = fail_job.result()
    lock_times, inlock_miss, readings, margins, sigmas = {}, 0, [], [], {n: [] for n in NS}
    t_edge0 = md.T_EDGE0
    for case in CASES:
        name, evs, data = results[case]
        rise = mm.first(evs, "lock_rise")
        if rise is None:
            # no lock: the limit stands for the time
            lock_times[name] = MAX_CYCLES * md.T_REF * 1e6 + BIAS_START_US
            print(f"{name}_lock_time_us = {lock_times[name]:.4g}")
            print(f"{name}_locked = 0")
            inlock_miss += 1  # never set in lock
            continue
        lock_times[name] = rise["t"] * 1e-6 + BIAS_START_US
        print(f"{name}_lock_time_us = {lock_times[name]:.4g}")
        print(f"{name}_lock_band = {rise['band']}")
        # set in lock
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
            margin = mm.first(evs, "mon_margin")
            if margin is not None:
                margins.append(margin["margin"])
                print(f"{name}_mon_margin = {margin['margin']}")
        # detector error over the hold, 1.0 ns after each edge
        k0 = int(round((rise["t"] * 1e-12 - t_edge0) / md.T_REF)) + 4
        idx = np.searchsorted(data[:, 0], (k0 + np.arange(HOLD - 8)) * md.T_REF + t_edge0 + 1.0e-9 - 0.5 * md.T_REF)
        e = data[np.clip(idx, 0, len(data) - 1), 1]
        sigmas[case[0]].append(mm.detector_sigma(e, 0, len(e)))
    print(f"lock_time_us = {max(lock_times.values()):.4g}")
    worst, misses = mm.monitor_cases(readings)
    print(f"mon_count_err = {worst if worst is not None else 9999}")
    print(f"mon_flag_misses = {misses}")
    print(f"mon_inlock_misses = {inlock_miss}")
    if len(margins) != len(readings):
        raise Failed(f"{len(readings)} monitor readings but {len(margins)} mon_margin events")
    print(f"mon_margin_min = {min(margins)}")

    # give-up
    try:
        fail, fail_misses = mm.give_up(fail_evs)
    except ValueError as error:
        raise Failed(f"{folder}/calfail/model.log, {CALFAIL_MAX} cycles: {error}") from None
    print(f"calfail_f_ref_mhz = {1e-6 / t_fail:.5g}")
    print(f"calfail_band0_top_ghz = {f_top / 1e9:.5g}")
    print(f"calfail_cycles = {fail['cycle']}")
    print(f"calfail_us = {fail['t'] * 1e-6:.4g}")
    print(f"calfail_tries = {fail['tries']}")
    print(f"calfail_band = {fail['band']}")
    print(f"calfail_misses = {fail_misses}")
    print(f"calfail_core_minutes = {fail_cpu / 60:.3g}")

    # bandwidth and peaking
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
    # two-sided row: least margin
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

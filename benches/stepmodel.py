import pathlib
import subprocess

import numpy as np

import linetune
import loopdeck
import modeldeck as md
import modelmeas as mm

ROOT = pathlib.Path(__file__).resolve().parent.parent
F_OUT = 5.0e9
T_REF = 1 / 312.5e6
EXTRA_TAPS = (16, 33, 50)  # when the search left under four points


class Failed(Exception):
    pass


def fit_band(header, netlist, folder, band, points, tap, vdd, tau_slope=None, memory=None):
    """(fit for modeldeck.ring_card, figures) from linetune.tune's points, moved to the warm tap and
    scaled to tau_slope (s a tap); the model's ring carries memory, so its own gain is tau_slope (1 - memory)"""
    folder = pathlib.Path(folder)
    mine = {t: f * 1e9 for (b, t), f in points.items() if b == band}
    runs = []
    if len(mine) < 4:
        runs += [(t, linetune.vti_tap(t, vdd), vdd / 2) for t in EXTRA_TAPS if t not in mine]
    t0 = int(round(min(66, max(0, tap))))
    vtp_lo, vtp_hi = linetune.vtp_tap(0, vdd), linetune.vtp_tap(31, vdd)
    runs += [(t0, linetune.vti_tap(t0, vdd), vtp_lo), (t0, linetune.vti_tap(t0, vdd), vtp_hi)]
    ts = linetune.tstop_for(0.8 * min(mine.values(), default=4e9) / 1e9)
    try:
        f = linetune.run(header, netlist, str(folder), [(band, v, p, ts) for _, v, p in runs], "step_fit")
    except (RuntimeError, linetune.TooSlow) as error:
        raise Failed(f"the fit's free runs failed: {error}") from None
    for (t, _, p), fr in zip(runs, f):
        if p == vdd / 2:
            mine[t] = fr * 1e9
    pts = [(0, linetune.vti_tap(t, vdd), fr) for t, fr in sorted(mine.items())]
    coef, rms = mm.fit_surface(pts, vdd, bands=1)
    # vtp's gain over vti's
    v0 = linetune.vti_tap(t0, vdd)
    kvtp = float(f[-1] - f[-2]) * 1e9 / (vtp_hi - vtp_lo) / mm.slope(coef, 0, v0, vdd)
    # moved to 5.0 GHz at the warm tap, slope scaled to the warm estimate's tau_slope
    v_warm = vdd * (tap + 1) / 68
    scale = 1.0
    if tau_slope is not None:
        own = tau_slope * (1 - memory) if memory is not None else tau_slope
        scale = -F_OUT * own / T_REF / (mm.slope(coef, 0, v_warm, vdd) * vdd / 68)
        coef[0] = [coef[0][0]] + [c * scale for c in coef[0][1:]]
    shift = F_OUT - mm.surface(coef, 0, v_warm, vdd)
    coef[0][0] += shift
    figures = {"step_fit_points": len(pts), "step_fit_shift_mhz": shift / 1e6, "step_fit_gain_scale": scale,
               "step_fit_rms_mhz": rms[0] / 1e6, "step_fit_vtp_ratio": kvtp,
               "step_fit_mhz_per_tap": float(mm.slope(coef, 0, v0, vdd)) * vdd / 68 / 1e6}
    return {"coef": [coef[0]] * 16, "kvtp": kvtp, "memory": memory or 0.0}, figures


def run(folder, header, netlist, fit, vdd, registers, target, kp, step, cycles):
    """(codes in taps after each reference edge, cpu seconds) of the model's run B from the warm
    registers and tap, step = (k, dt)"""
    folder = pathlib.Path(folder).resolve()  # ngspice loads the OSDI by this path
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "ring_phase.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "ring_phase.va"), "-o", str(osdi)],
                          capture_output=True, text=True)
    if done.returncode:
        raise Failed(f"openvaf failed on model/ring_phase.va: {(done.stderr or done.stdout)[-300:]}")
    # norefvalue, as progress lines would split the logic's prints
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
    defines = dict(registers) | dict(WARM=1, CODES=1, MAX_CYCLES=10 * cycles, HOLD=10 * cycles, MEASURE=0,
                                     IMB=0, WAIT=1, IMB_CYCLES=1)
    vvp = md.build_logic(folder, defines)
    # filters held at the warm tap until after edge 2
    ics = loopdeck.warm_ics(vdd, target, kp, prefix="")
    text, _ = md.deck(header, netlist, str(osdi), vvp, fit, vdd, cycles, seed=1, noise=None, step=step,
                      ics=ics, hold_until=md.T_EDGE0 + 4.9e-9)
    (folder / "model.sp").write_text(text)
    out, cpu = md.run(folder)
    if (folder / "model.dat").exists():
        (folder / "model.dat").unlink()  # no waveform files are kept
    codes = {f["cycle"]: f["code"] / 4096 for name, f in mm.events(out) if name == "code"}
    if not codes:
        raise Failed(f"{folder}/model.log: the model printed no code")
    last = max(codes)
    if sorted(codes) != list(range(1, last + 1)):
        raise Failed(f"{folder}/model.log: the code prints skip cycles")
    return np.array([codes[k] for k in range(1, last + 1)]), cpu

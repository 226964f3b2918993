import math
import re

import numpy as np
from scipy import linalg, optimize, signal

F_REF = 312.5e6
T_REF = 1 / F_REF


# tuning surface
def fit_surface(points, vdd, bands=16, degree=5):
    """(coef, rms) of points (band, vti, f_hz): f = sum coef[b][j] x^j with x = vti - vdd/2 (V), rms in Hz;
    raises ValueError for a band with no point"""
    # take the highest degree whose curve rises over taps 0 to 66, as a tuning curve that turns back would
    # mislead the searches.
    grid = (np.arange(67) + 1) / 68 * vdd - vdd / 2
    coef, rms = [], []
    for b in range(bands):
        mine = [(v, f) for band, v, f in points if band == b]
        if not mine:
            raise ValueError(f"band {b} has no measured point")
        x = np.array([v - vdd / 2 for v, _ in mine])
        f = np.array([f for _, f in mine])
        for deg in range(min(degree, len(x) - 1), -1, -1):
            c = np.polyfit(x, f, deg)[::-1] if deg > 0 else np.array([f.mean()])
            if deg <= 1 or np.all(np.diff(np.polyval(c[::-1], grid)) > 0):
                break
        full = np.zeros(degree + 1)
        full[:len(c)] = c
        coef.append(full.tolist())
        res = f - np.polyval(full[::-1], x)
        rms.append(float(np.sqrt(np.mean(res ** 2))))
    return coef, rms


def surface(coef, band, vti, vdd):
    """f (Hz) of the fitted surface at (band, vti)"""
    return float(np.polyval(np.asarray(coef[band])[::-1], vti - vdd / 2))


def slope(coef, band, vti, vdd):
    """df/dvti (Hz/V) of the fitted surface"""
    c = np.asarray(coef[band])
    return float(np.polyval((c[1:] * np.arange(1, len(c)))[::-1], vti - vdd / 2))


def vti_for(coef, band, f_target, vdd, lo=None, hi=None):
    """vti at which band runs at f_target, None outside the string's span"""
    lo = vdd / 68 if lo is None else lo
    hi = 67 * vdd / 68 if hi is None else hi
    g = lambda v: surface(coef, band, v, vdd) - f_target  # noqa: E731
    if g(lo) * g(hi) > 0:
        return None
    return float(optimize.brentq(g, lo, hi, xtol=1e-15, rtol=1e-14))


# filters
_VALUE = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
_SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _number(text, params):
    """value of a SPICE number or {expression} with the corner's params"""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        expr = text[1:-1]
        expr = re.sub(r"([0-9.]+)(meg|[fpnumkg])\b", lambda m: f"({m[1]}*{_SCALE[m[2].lower()]})", expr,
                      flags=re.I)
        return float(eval(expr, {"__builtins__": {}}, dict(params)))  # noqa: S307 (the cells' own values)
    m = _VALUE.match(text)
    if not m:
        raise ValueError(f"not a value: {text}")
    return float(m[1]) * _SCALE[m[2].lower()]


def lpf_values(netlist_text, subckt, params):
    """{element name: value} of subckt's R and C elements, cwire excluded"""
    found, inside = {}, False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == subckt
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0].lower() in "rc" and not words[0].lower().startswith("cw"):
            found[words[0].lower()] = _number(words[3], params)
    if not found:
        raise ValueError(f"no R or C found in subckt {subckt}")
    return found


def header_params(header_text):
    """.param values of a corner header"""
    params = {}
    for line in header_text.splitlines():
        if line.strip().lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                params[name.lower()] = _number(value, params)
    return params


def held_mean(a, b, c, t):
    """x' = A x + B u with u held over steps of t, read as the output's mean over each step
        x_{k+1} = Ad x_k + Bd u_k,   mean_k = Cm x_k + Dm u_k
    Ad = e^{At}, Bd = int_0^t e^{As} ds B, Cm = C (1/t) int_0^t e^{As} ds, Dm = C (1/t) int_0^t int_0^s e^{Ar} dr ds B,
    all from one matrix exponential of the chain [[A, I, 0], [0, 0, I], [0, 0, 0]] t"""
    a, b, c = np.atleast_2d(a), np.asarray(b, float), np.asarray(c, float)
    n = len(b)
    m = np.zeros((3 * n, 3 * n))
    m[:n, :n] = a
    m[:n, n:2 * n] = np.eye(n)
    m[n:2 * n, 2 * n:] = np.eye(n)
    e = linalg.expm(m * t)
    ad, once, twice = e[:n, :n], e[:n, n:2 * n], e[:n, 2 * n:]
    return ad, once @ b, c @ once / t, float(c @ twice @ b / t)


def discrete_response(ad, bd, cd, dd):
    """F(z) = Cd (zI - Ad)^-1 Bd + Dd as a function of complex z"""
    num, den = signal.ss2tf(ad, np.reshape(bd, (-1, 1)), np.reshape(cd, (1, -1)), [[dd]])

    def f(z):
        z = np.asarray(z, dtype=complex)
        return np.polyval(num[0], z) / np.polyval(den, z)
    return f


def filter_response(r1, c1, r2, c2, t=T_REF):
    """F(z) from u_j held over reference cycle j to lpf_int's mean output over that cycle; R1 includes the
    RDAC's output resistance"""
    a = np.array([[-1 / (r1 * c1) - 1 / (r2 * c1), 1 / (r2 * c1)], [1 / (r2 * c2), -1 / (r2 * c2)]])
    b = np.array([1 / (r1 * c1), 0.0])
    ad, bd, cb, db = held_mean(a, b, np.array([0.0, 1.0]), t)
    f = discrete_response(ad, bd, cb, db)
    f.ad, f.bd, f.cb, f.db = ad, bd, cb, db
    return f


# the loop
def loop_gain(kbb, p_prop, p_int, ki, filt, d_prop=1, d_int=3, memory=0.0):
    """L(z) per reference cycle for +-1 decisions linearised at Kbb (1/s); p_prop is s a decision, p_int s a
    tap through filt(z), and memory gives a plant pole 1/(1 - m z^-1)"""
    def l(z):
        z = np.asarray(z, dtype=complex)
        plant = p_prop * z ** (-d_prop) + p_int * ki * z ** (-d_int) * filt(z) / (1 - 1 / z)
        return kbb * plant / (1 - memory / z)
    return l


def ki_taps(man, exp):
    """integral step a decision in taps, the mantissa times 2^exp LSB of the 6.12 code"""
    if not 0 <= man <= 7 or exp < 0:
        raise ValueError(f"no integral gain {man} x 2^{exp}")
    return man * 2.0 ** exp / 4096


def cal_mantissa(dcnt, target):
    """calibration's ki_man in 1..7 with ki_man x dcnt nearest target, the smaller on a tie"""
    if dcnt < 0 or target < 0:
        raise ValueError(f"no mantissa for dcnt {dcnt}, target {target}")
    return min(range(1, 8), key=lambda k: (abs(k * dcnt - target), k))


def closed(l):
    """H = L/(1 + L)"""
    return lambda z: l(z) / (1 + l(z))


def bandwidth(h_of_f, f_max, f_min=1e3, points=4000):
    """(-3 dB frequency or None, peaking in dB) of a closed-loop response of frequency (Hz), both against
    its low-frequency value"""
    f = np.logspace(math.log10(f_min), math.log10(f_max), points)
    g = np.abs(h_of_f(f))
    g0 = g[0]
    db = 20 * np.log10(g / g0)
    below = np.nonzero(db < -20 * math.log10(math.sqrt(2)))[0]
    bw = None
    if len(below):
        i = below[0]
        if i == 0:
            bw = f[0]
        else:
            target = -10 * math.log10(2)
            lf = np.log10(f[i - 1]) + (target - db[i - 1]) / (db[i] - db[i - 1]) * (np.log10(f[i]) - np.log10(f[i - 1]))
            bw = float(10 ** lf)
    return bw, float(max(0.0, db.max()))


def z_of(f, f_ref=F_REF):
    return np.exp(2j * math.pi * np.asarray(f) / f_ref)


def kbb(sigma):
    """bang-bang gain for +-1 decisions at rms detector error sigma"""
    return math.sqrt(2 / math.pi) / sigma


def step_response(l, cycles):
    """share of a unit N-period step the closed loop has cancelled after each cycle"""
    n = 4096
    z = z_of(np.arange(n) * F_REF / n)
    h = closed(l)(z)
    h[0] = 1.0 if not np.isfinite(h[0]) else h[0]
    imp = np.real(np.fft.ifft(h))
    return np.cumsum(imp)[:cycles]


# the model's runs
_EVENT = re.compile(r"MODEL (\w+)((?: \w+=-?\d+)*)")  # not anchored: ngspice may share the line


def events(log_text):
    """[(name, {key: int})] of the script's MODEL lines, in order"""
    out = []
    for m in _EVENT.finditer(log_text):
        fields = {k: int(v) for k, v in re.findall(r"(\w+)=(-?\d+)", m[2])}
        out.append((m[1], fields))
    return out


def first(evs, name):
    for n, f in evs:
        if n == name:
            return f
    return None


def give_up(evs):
    """(cal_fail event, misses) of the give-up case, a miss unless the status rose with lock low, lol
    high and no lock flag before; raises ValueError without the event"""
    fail = first(evs, "cal_fail")
    if fail is None:
        raise ValueError(f"no cal_fail event (events {[e for e, _ in evs]})")
    good = fail.get("lock") == 0 and fail.get("lol") == 1 and first(evs, "lock_rise") is None
    return fail, 0 if good else 1


def detector_sigma(e, start, count):
    """rms of e[start:start + count] about its mean; raises with fewer samples"""
    # a static offset is the spur's, not the loop's linearisation point
    win = np.asarray(e[start:start + count], dtype=float)
    if len(win) < count or count < 8:
        raise ValueError(f"{len(win)} detector samples from {start}, {count} needed")
    return float(np.sqrt(np.mean((win - win.mean()) ** 2)))


def monitor_cases(readings, expected=1024):
    """(worst |count - expected| unshifted, flag misses) of readings [(shift share, count, err flag)]; a
    shift of 1 % or more must be flagged"""
    locked = [abs(c - expected) for s, c, e in readings if s == 0]
    misses = sum(1 for s, c, e in readings if (abs(s) >= 0.01) != bool(e))
    return (max(locked) if locked else None), misses


def step_error(model, trans, k_step, pre=16, read=40, tail=8):
    """run B's agreement of the model's and transistors' codes (taps) after each edge from k_step;
    err_pct is the largest difference over read edges as a share of the transistors' change"""
    # each code is taken from its own mean over the pre edges, as the two loops settle on their own
    # codes. settled means the last tail edges span at most a tenth of the change.
    model, trans = np.asarray(model, dtype=float), np.asarray(trans, dtype=float)
    if k_step < pre or len(trans) < k_step + read or len(model) < k_step + read:
        raise ValueError(f"codes for edges {k_step - pre} to {k_step + read - 1} needed: "
                         f"{len(model)} (model), {len(trans)} (transistors)")
    base_t, base_m = trans[k_step - pre:k_step], model[k_step - pre:k_step]
    d_t = trans[k_step:k_step + read] - base_t.mean()
    d_m = model[k_step:k_step + read] - base_m.mean()
    change = float(d_t[-tail:].mean())
    if change == 0:
        raise ValueError("the transistors' code did not move")
    dither = float(base_t.std())
    return {"err_pct": float(100 * np.max(np.abs(d_m - d_t)) / abs(change)), "change_taps": change,
            "dither_taps": dither, "change_dither": abs(change) / dither if dither > 0 else float("inf"),
            "settled": bool(np.ptp(d_t[-tail:]) <= 0.1 * abs(change))}


def settle_error(model, trans, first, last, read=16):
    """run A's agreement of the model's and transistors' integral codes (taps, after each edge) as each
    settles from the same preset error: edges first (before the code's first move) to last (exclusive),
    each code taken from its own settled mean over the last `read` edges; err_pct is the largest
    difference as a share of the transistors' total change, dither the transistors' rms over the read"""
    model, trans = np.asarray(model, dtype=float), np.asarray(trans, dtype=float)
    if first < 0 or last - first <= read or len(trans) < last or len(model) < last:
        raise ValueError(f"codes for edges {first} to {last - 1} needed, {read} of them read: "
                         f"{len(model)} (model), {len(trans)} (transistors)")
    d_t = trans[first:last] - trans[last - read:last].mean()
    d_m = model[first:last] - model[last - read:last].mean()
    change = float(d_t[0])
    if change == 0:
        raise ValueError("the transistors' code did not move from its preset")
    dither = float(trans[last - read:last].std())
    return {"err_pct": float(100 * np.max(np.abs(d_m - d_t)) / abs(change)), "change_taps": change,
            "model_change_taps": float(d_m[0]), "dither_taps": dither,
            "change_dither": abs(change) / dither if dither > 0 else float("inf")}

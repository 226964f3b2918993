import numpy as np

import loopdeck


class Unreadable(Exception):
    """a margin cannot be read from the waveforms; the bench fails rather than guess"""


def crossings(t, v, level, rising=True, hysteresis=0.0):
    return loopdeck.crossings(t, v, level, rising, hysteresis)


def held_from(t, v, level, probe, hysteresis):
    """the rising crossing of v through level that starts the high level v holds at probe: the last rising
    crossing before probe, v above level at probe"""
    if not t[0] <= probe <= t[-1]:
        raise Unreadable(f"the run does not reach {probe:.6g} s")
    if np.interp(probe, t, v) <= level:
        raise Unreadable(f"still low at {probe:.6g} s")
    ups = crossings(t, v, level, True, hysteresis)
    ups = ups[ups < probe]
    if len(ups) == 0:
        raise Unreadable(f"no rise before {probe:.6g} s")
    return float(ups[-1])


def windows(w, ref_edges, vdd, period):
    """one record a replaced edge; w has time, ap, an, rp, sel, seln, xb, wb (the mux's nodes), ref_edges
    the reference's rising edges (s), period the ring's (s). Crossings: ap - an through 0, every other node
    through vdd / 2. The ring's edge is ap - an's, as the edge bench and the sampler read it: the mux takes
    ap on its xa side and an on its wa side, so neither single-ended crossing alone is the edge.
      t_ref   rp's rising crossing nearest the edge
      t_own   the ring's own edge: ap - an's rising crossing nearest t_ref
      t_fall  ap - an's next falling crossing
      t_seln  seln's rise, t_xb xb's and t_wb wb's: each the rise that starts the high level the node holds
              T/4 after t_fall (xb and wb high: the b side let go; seln high: the a side's gates open)
      t_open  seln's last fall before t_seln: the handover opens
      rise_m  t_own - t_open
      fall_m  t_fall - max(t_seln, t_xb, t_wb), and which node was the latest
      sel_rise_m, sel_fall_m  the same read at sel, the counter's output (t_own - sel's rise before it;
              t_fall - sel's fall after that rise)
      seln_delay, xb_delay  t_seln and t_xb after sel's fall"""
    t = w["time"]
    x = w["ap"] - w["an"]
    mid, hys = vdd / 2, 0.1 * vdd
    own_up, own_down = crossings(t, x, 0.0, True, 0.05), crossings(t, x, 0.0, False, 0.05)
    ref_up = crossings(t, w["rp"], mid, True, hys)
    seln_down = crossings(t, w["seln"], mid, False, hys)
    sel_up, sel_down = crossings(t, w["sel"], mid, True, hys), crossings(t, w["sel"], mid, False, hys)
    found = []
    for e in ref_edges:
        t_ref = _nearest(ref_up, e, 50e-12, "rp's rise")
        t_own = _nearest(own_up, t_ref, period / 2, "the ring's own rising edge")
        falls = own_down[own_down > t_own + 20e-12]
        if len(falls) == 0 or falls[0] > t_own + period:
            raise Unreadable(f"no falling crossing of the ring within a period after {t_own:.6g} s")
        t_fall = float(falls[0])
        probe = t_fall + period / 4
        held = {}
        for node in ("seln", "xb", "wb"):
            try:
                held[node] = held_from(t, w[node], mid, probe, hys)
            except Unreadable as error:
                raise Unreadable(f"{node} after the ring's fall at {t_fall:.6g} s: {error}") from None
        opens = seln_down[seln_down < held["seln"]]
        if len(opens) == 0 or abs(t_own - opens[-1]) > period / 2:
            raise Unreadable(f"seln did not fall within half a period of the ring's edge at {t_own:.6g} s")
        t_open = float(opens[-1])
        rises = sel_up[sel_up < t_own]
        if len(rises) == 0 or t_own - rises[-1] > period / 2:
            raise Unreadable(f"sel did not rise within half a period before the ring's edge at {t_own:.6g} s")
        sel_closes = sel_down[sel_down > rises[-1]]
        if len(sel_closes) == 0 or sel_closes[0] > t_fall + period / 4:
            raise Unreadable(f"sel did not fall after its rise at {rises[-1]:.6g} s")
        latest = max(held, key=held.get)
        found.append(dict(t_ref=t_ref, t_own=t_own, t_fall=t_fall, t_open=t_open, tau=t_own - t_ref,
                          rise_m=t_own - t_open, fall_m=t_fall - held[latest], latest=latest,
                          sel_rise_m=t_own - float(rises[-1]), sel_fall_m=t_fall - float(sel_closes[0]),
                          seln_delay=held["seln"] - float(sel_closes[0]), xb_delay=held["xb"] - float(sel_closes[0]),
                          **{f"t_{n}": v for n, v in held.items()}))
    return found


def _nearest(times, at, within, what):
    if len(times):
        k = int(np.argmin(np.abs(times - at)))
        if abs(times[k] - at) <= within:
            return float(times[k])
    raise Unreadable(f"no {what} within {within:.3g} s of {at:.6g} s")

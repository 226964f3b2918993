"""A discrete-time model of Alom's bang-bang loop from a warm start, one step a reference cycle, used to
choose the first-cut gains of the loop bench (docs/loop.md). It is not the plan's model (the Verilog-A
ring in ngspice, next issue): it has no noise, no MASH and no band or code search.

    e[k]     = -G (v[k] - v0) - Gp (2 kp + 1)/2 s[k]        timing error of the ring's Nth edge (ps, + late)
    b[k]     = sign(e[k])                                     the sampler's decision
    s[k+1]   = b[k]                                           proportional path: the pmux, latency 1
    c[k+1]   = c[k] + b[k] 2^ki / 4096                        integral code in taps, accepted decisions only
    u[k]     = c[k - D]                                       logic latency D (capture, accumulate, MASH, decode)
    v[k+1]   = second-order RC of u (poles p1, p2)            lpf_int with the RDAC's output resistance
ki is ki_acq until the decisions first reverse, then ki_trk (alom_dlf's gear). The lock detector is
alom_lockdet's: windows of W accepted decisions, good when 3W/8 <= late <= 5W/8; lock after one window.

    python3 model/dloop.py [--g 14.4] [--gp 0.43] [--offset 0.1]
prints, for each gain set, the worst lock cycle and the worst |e| over the 64 cycles after lock, over
warm-start errors within +-offset taps and line gains from 0.7 G to 1.4 G."""

import argparse
import itertools
import math

T_REF = 3.2e-9


def run(offset, ki_acq, ki_trk, kp, g=14.4, gp=0.43, taus=(21.5e-9, 8.8e-9), cycles=200, latency=4, ignored=5):
    """The error sequence e[k] (ps) for a warm start `offset` taps from the tap that gives 5.0 GHz."""
    code = -offset
    v1 = v2 = code
    pipe = [code] * latency
    prop, last, geared, errors = 0, None, True, []
    a1, a2 = (math.exp(-T_REF / tau) for tau in taus)
    for k in range(cycles):
        e = -g * v2 - gp * (2 * kp + 1) / 2 * prop
        b = 1 if e > 0 else -1
        errors.append(e)
        prop = b
        if k >= ignored:
            if geared and last is not None and b != last:
                geared = False
            last = b
            code += b * 2 ** (ki_acq if geared else ki_trk) / 4096
        pipe.append(code)
        u = pipe.pop(0)
        v1 = u + (v1 - u) * a1
        v2 = v1 + (v2 - v1) * a2
    return errors


def lock_cycle(errors, window=16, ignored=5):
    k = ignored
    while k + window <= len(errors):
        late = sum(e > 0 for e in errors[k:k + window])
        if 3 * window / 8 <= late <= 5 * window / 8:
            return k + window
        k += window
    return None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--g", type=float, default=14.4, help="ps of N-period change a tap (tt, 5 GHz)")
    parser.add_argument("--gp", type=float, default=0.43, help="ps a proportional tap")
    parser.add_argument("--offset", type=float, default=0.1, help="warm-start error, taps")
    parser.add_argument("--show", type=int, default=10)
    args = parser.parse_args()
    rows = []
    for gains in itertools.product(range(1, 9), range(0, 7), range(0, 5)):
        if gains[1] > gains[0]:
            continue
        worst_lock, worst_error = 0, 0.0
        steps = 9
        for i, scale in itertools.product(range(steps), (0.7, 1.0, 1.4)):
            offset = -args.offset + 2 * args.offset * i / (steps - 1)
            errors = run(offset, *gains, g=args.g * scale, gp=args.gp * scale)
            locked = lock_cycle(errors)
            if locked is None:
                worst_lock = None
                break
            worst_lock = max(worst_lock, locked)
            worst_error = max(worst_error, max(abs(e) for e in errors[locked:locked + 64]))
        if worst_lock is not None:
            rows.append((worst_lock > 60, worst_error, worst_lock, gains))
    rows.sort()
    print("ki_acq ki_trk kp  worst_lock_cycle  worst_error_ps")
    for _, error, locked, gains in rows[:args.show]:
        print(f"{gains[0]:6d} {gains[1]:6d} {gains[2]:2d}  {locked:16d}  {error:14.2f}")


if __name__ == "__main__":
    main()

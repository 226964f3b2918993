# The loop: first-cut settings of the transistor loop bench

What the `loop` bench (benches/loop.py, run A of the plan) sets, and why. These are first-cut figures
for a lock at the typical corner; the loop's bandwidth, peaking and gains over corners are designed with
the fitted model in the next issue.

## Warm start

The plan warms the loop up at "the model's code". With no fitted model yet, the bench finds it itself:

1. `benches/linetune.py` (the line bench's decks, ideal tuning sources, estimated loads): a binary search
   over the bands at mid tap, then over the taps, for 5.0 GHz.
2. `benches/loop.py`, `warm_code`: the whole analog part (`parents/alom_analog.sp`) running free, as in
   count mode (replacement off, the logic's outputs held by sources, the real RDAC and filters), at the
   chosen band: secant steps over the integral taps, then the two taps about 5.0 GHz, interpolated to a
   fractional tap. That fraction becomes CODE_FRAC; the filters start charged to it (`.ic`). The free
   runs hold the integral filter at the tap's level throughout: the ring's start kicks vti by about
   3 mV, which relaxes over lpf_int's 20 ns, longer than a free run, and a free filter read the
   frequency 0.2 tap too high (Design failures, "Attempts at the transistor lock", attempt 4).

Step 2 exists because step 1 alone misses by many taps: at tt, band 8, tap 34 ran at 4.998 GHz in the
line bench's deck but 5.226 GHz in the whole analog part (run: `python3 benches/loop.py` at tt, log
lines `free_b08_t34_ghz`), a 4.6 % difference from the loads that the line bench estimates and from vti
sitting above its tap just after the ring starts (the ring's switching couples into the vti filter's
0.1 pF output node; a 40 ns free run shows it relaxing back onto the tap with lpf_int's time constant). The loop's acquisition budget is about a tenth of a tap (below).

## Gains

`model/dloop.py` is a discrete-time model of the bang-bang loop from a warm start (one step a reference
cycle; the logic's latency of 4 cycles before the RDAC, lpf_int's two poles, the proportional path with
latency 1, alom_dlf's gear, alom_lockdet's window). With the line's measured gain near 5 GHz at tt
(about 14 ps of N-period change a tap, from the line bench's tuning decks at band 8) and one
proportional tap about 0.43 ps (vtp's device a tenth of vti's, 3.1 mV a tap against 10.3 mV), it gives
for warm-start errors within +-0.1 tap and line gains from 0.7 to 1.4 times that (run:
`python3 model/dloop.py`):

| ki_acq | ki_trk | kp | worst lock cycle | worst error in the 64 cycles after lock |
|---|---|---|---|---|
| 5 | 4 | 1 | 37 | 1.8 ps |
| 4 | 4 | 1 | 53 | 1.45 ps |

The bench uses ki_acq = 5, ki_trk = 4, kp = 2 (kp = 1 at first; of eight settings run on the
transistor loop, only kp = 2 with ki 5, 4 kept its flag up: Design failures, "Attempts at the transistor lock", attempt 4), a lock window
of 16 decisions and one good window. The
lock flag comes from alom_lockdet in the RTL; `locked` additionally needs every output period in the
64 cycles read within 3.5 ps of their mean.

With a warm-start error of 0.3 tap no setting both locks within 60 cycles and keeps the error under
3.5 ps: the integral path's delay (4 cycles of logic and lpf_int's poles at 7.4 and 18 MHz) times any
integral step large enough to acquire sets a limit cycle of several ps. That, and the line's gain of
twice the plan's 10 MHz a tap, are the next issue's loop design.

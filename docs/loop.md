# The loop: first-cut settings of the transistor loop bench

What the `loop` bench (benches/loop.py, runs A and B of the plan) sets, and why. These are first-cut figures
for a lock at the typical corner; the loop's bandwidth, peaking and gains over corners are designed with
the fitted model in the next issue.

## Warm start

The plan warms the loop up at "the model's code". The loop bench stands in for the registers that a
previous lock left:

1. `benches/linetune.py` (the line bench's decks, ideal tuning sources, estimated loads): a binary search
   over the bands at mid tap, then over the taps, for 5.0 GHz. It lands 4 to 5 taps above the whole
   part's tap (the loads it estimates), so it gives the band only.
2. `benches/loop.py`, `warm_replaced`: the edge bench's deck (ref_rx, line, tspc_div, bbpd, outbuf,
   bias; vti and vtp at ideal sources, vtp midway between the proportional halves) first runs the ring
   free at that tap for its frequency, then with the aligned entry and the reference at exactly 16
   periods of 5.0 GHz at fractional taps, secant steps until the ring's own 16th edge sits 1.0 ps
   before rclk (the sampler's balance, -0.7 to -1.4 ps in the edge bench) in the fourth replaced cycle.
   That tap becomes the code and CODE_FRAC; the filters start charged to it (`.ic`).

A ring running free (replacement off: the first landing's `warm_code`, kept for the stand-in loop) missed
the loop's tap by 0.2 tap at tt and ss and 0.3 at ff, since every replacement shortens the next period
and the loop makes that up with a slower ring. The replaced ring lands within 0.02 tap at tt and 0.07 at
ss, but 0.42 tap high at ff, where the flag then rises late (Design failures, "Attempts at the transistor
lock", attempts 8 and 9). The loop's acquisition budget is about a tenth of a tap (below).

The ff miss was the integration, not the circuit (attempt 10): the runner's ladder had moved the closed
loop to trap at 1.8 ps after gear and trap collapsed at 2 ps, while the estimate ran gear at 2 ps, and
at ff those two integrate rings whose 16th edges lie 6.9 ps (0.42 tap) apart. Each rung of the ladder
(benches/loopdeck.py, `run`: gear at 2 ps, trap at 2 ps, trap at 1.8 ps) now gets its own warm start,
estimated with that rung's method and step from the last estimate (at most two edge runs), and the
estimate's own runs keep their method on a retry. With gear at both, ff's loop (the CI run of 834b221
at ff, until it stopped at 118.5 ns) still walked down from the estimate (tap 27.37) toward about 27.27,
its decisions mostly early (vti 306.3 to 305.7 mV over 36 cycles): about 0.1 tap that the edge deck does
not show against the whole part.

## Run B

After run A's 32 read cycles the same transient goes on: from reference edge 73 (3 + 38 + 32) every
reference period is 2.0 ps longer (2.5 ps in the CI run of 834b221), and the integral code is read at
each edge for 40 edges.

- The step is a step of the period, not of the phase: an MDLL replaces the ring's edge with every
  reference edge, so a reference that moves late once gives one early decision and nothing after. A
  longer period must be matched by 16 longer ring periods, and the integral code takes that up: about
  0.1 tap at 16 to 18.5 ps of the ring's 16th edge a tap, after the proportional path's dead band
  (about 0.8 ps on the model: its run B alone at tt, a design run before the gain's scaling; 0.45 ps
  in the transistors at tt: the loop bench's design run of 232ee72, Design failures, "Attempts at the
  step agreement", 3). A code that still moves over the last 8 edges by more than a tenth of its change
  prints `step_settled = 0` and no figure: a code still slewing compares only the slew rate, which the
  shared RTL sets.
- The reference is a pulse source of 73 pulses and a second pulse source in series from edge 73 with the
  longer period (a PWL of the same edges collapsed the loop deck at a reference edge; Design failures,
  "Run B").
- The model (benches/stepmodel.py) runs the model bench's behavioural loop (benches/modeldeck.py, the RTL
  through d_cosim) from the same warm start, registers and cycles, with the same step and no injected
  noise. Its ring is the warm band's cubic from the line's readings (linetune's search points and two
  vtp points), moved to 5.0 GHz at the warm tap and scaled to the replaced ring's slope (warm_replaced's
  last two runs), since the line alone sits about 4 taps off and 30 % low in gain.
- `step_err_pct` is the largest model-minus-transistor difference of the code over the 40 edges, each
  taken from its own mean over the 16 edges before the step, as a share of the transistors' change (their
  mean over the last 8 edges) (benches/modelmeas.py, `step_error`). Beside it: the change, the code's
  rms dither in run A's window and their ratio (the plan asks for at least ten), and the fit's figures.
- Run B runs at the nominal wire load only: with doubled wire its 40 cycles would add about 25
  core-minutes to each of three runs, past CI's time (signoff/pending, wire2).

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

## Boot of the co-simulation [review R13]

The register block's reset values are parameters of `alom_logic` (RST_MODE, RST_NSEL, RST_BAND,
RST_CODE_INT, RST_CODE_FRAC, RST_KI_ACQ, RST_KI_TRK, RST_KP, RST_W_LOG2, RST_L_CNT; defaults: the
register map's reset column), a synthesis-time configuration. RST_MODE = 1 gives the control register
a reset mode of warm: the sequencer resets into the aligned entry's hold (ring held, ld high, the
filter at the reset code, band and N latched) and no register write is needed. ld stays high one
reference period (HOLD_CYCLES 1: the counter's load pulls every flop's qb low statically and stops its
clock, a small fraction of a period). The d_cosim wrapper (tb/alom_cosim.sv) instantiates the logic with
warm.vh's values and only drives rst_n, low at the first rising edge:

| reference edge from time 0 | event |
|---|---|
| 1 | reset: ring held, ld, rep_en, pd_en high, warm-start code, band, N and tap driven |
| 2 (P0) | ld falls; osc_en rises half a period later, rclk low |
| 3 (P1) | restart edge: the ring restarts through the mux |
| 3 to 7 (P1 .. P5) | decisions ignored |
| 8 (P6) | first accepted decision |

The first landing's boot restarted at edge 14 after 7 register writes. The smoke deck
(`python3 tb/cosim.py --smoke build/cosim_smoke`) shows osc_en rising at 5.81 ns with edge 1 at 1 ns
(edge 2 + T/2), against 41.0 ns before.

## Lock detector [review R12]

A one-sided window (all early or all late) sets the sticky lol only once the loop has settled -- the
filter's gear has shifted and a good window has ended since -- or is locked. Acquisition is one-sided
by nature, and so is the start of tracking while the smaller step unwinds the acquisition's overshoot,
so arming at the gear shift alone still sets lol from healthy warm starts (column lol_trk below). The
rail and sel-miss checks stay armed while the loop runs.

The model: `model/dloop.py` (the loop above) with the detector's random timing error of the jitter
budget (ring after realignment 0.6 ps, reference path 0.4 ps, MASH, RDAC and bias 0.3 ps: 0.78 ps rms,
white), and twice it for margin, over line gains 0.7, 1.0 and 1.4 times G, with alom_lockdet's windows,
bands, count and arming. Run: `python3 model/dloop.py --lockdet --runs 3000` (seed 1, about 30 s).

Settled loop, windows outside W/4 .. 3W/4 (a false drop when locked), after 2000 cycles, 300 runs of
20 000 cycles at each line gain:

| gains (ki_acq, ki_trk, kp) | sigma | W 16 | W 32 | W 64 |
|---|---|---|---|---|
| 10, 6, 0 (reset) | 0.78 ps | 2.4e-1 | 1.1e-2 | 0 of 252 900 (< 1e-5) |
| 10, 6, 0 (reset) | 1.56 ps | 7.7e-2 | 4.1e-3 | 0 of 252 900 |
| 5, 4, 2 (loop bench) | 0.78 ps | 1.2e-5 | 0 of 505 800 (< 6e-6) | 0 |
| 5, 4, 2 (loop bench) | 1.56 ps | 6.7e-4 | 9.9e-6 | 0 |

Register defaults: w_log2 = 6 (W = 64, the shortest window under 1e-3 a window at the reset gains)
and l_cnt = 2; the good and keep bands stay. At W = 64 the flag never dropped in the 16 windows after it
rose from 3000 warm starts at each of 0.1 and 0.3 tap and each noise, at L = 1, 2 or 4; L = 2 keeps one
window's margin for what the model leaves out (MASH dither, the searches' end state) for 64 cycles of
lock time. At the reset gains the flag rises (cycles from P1, p50/p90/p99) at 262/262/326 (0.1 tap)
and 262/326/390 (0.3 tap), budget noise, L = 2.

Loop bench (gains 5, 4, 2): the flag's rise in cycles from the restart edge P1, and the share of runs
whose flag, once up, stays up for the 32 cycles after it rose (3000 runs a row; budget noise unless
shown):

| W | L | rise p50/p90/p99, 0.1 tap | rise p50/p90/p99, 0.3 tap | held 32, 0.1 / 0.3 | held 32 at 1.56 ps | lol_trk / lol, 0.3 tap |
|---|---|---|---|---|---|---|
| 16 | 1 | 38/54/70 | 70/70/102 | 0.979 / 0.999 | 0.959 / 0.954 | 0.014 / 0.001 |
| 16 | 2 | 70/86/102 | 86/102/134 | 0.999 / 1.000 | 0.988 / 0.986 | 0.013 / 0 |
| 16 | 3 | 86/102/134 | 102/118/150 | 0.999 / 1.000 | 0.996 / 0.996 | 0.013 / 0 |
| 32 | 1 | 70/70/102 | 70/102/134 | 1.000 / 1.000 | 0.999 / 0.998 | 0 / 0 |
| 32 | 2 | 102/102/134 | 102/134/166 | 1.000 / 1.000 | 1.000 / 1.000 | 0 / 0 |

The bench's present W 16, L 1 fails the 0.99 at 0.1 tap (a flag raised in the transient drops).
The shortest setting above 0.99 at the budget's noise is W 16, L 2 (LOCK_W_LOG2 4, LOCK_L 2);
recommended is W 32, L 1 (LOCK_W_LOG2 5, LOCK_L 1): the same p99 rise (102 and 134 cycles after P1)
and it still holds at twice the noise (0.998), where W 16, L 2 does not (0.986). With P1 at reference
edge 3 the read window should open no earlier than edge 3 + 134 for warm starts within 0.3 tap (edge
3 + 102 within 0.1 tap); the flag can rise only two cycles after a window's last decision (P1 + 38,
70, 102, 134, ... at W 32).

The loop bench keeps W 16, L 1 and opens its read window at edge 41 (38 settle cycles after the boot:
the flag can rise at edge 24 or 40 after a good first or second window, and a window at 56 is past it),
for its cost: run A's 73 cycles and run B's 40 are about 70 core-minutes at the 2 ps step, and the
plan's later read would double run A. (Until this revision the window opened at edge 48, 45 settle
cycles, which admitted the same flags.) In the CI run of this revision the flag, once up, held at every corner
where it rose (tt from cycle 56, ss with doubled wire load from cycle 71, tt with doubled wire load
from cycle 23), and lol stayed clear; what made it late is not the detector's window but the start-up:
vti's jump of about 8 mV when the ring starts, which the integral path walks out over about 150 ns
(Design failures, "Attempts at the transistor lock", attempt 7).

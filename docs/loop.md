# The loop: its design, and the transistor loop bench's settings

How the loop's gains, filter, calibration target and lock detector are chosen (sections "Loop design" and
"Lock detector"), and what the `loop` bench (benches/loop.py: run A in CI, run B in `make loop-step`) sets, and why.

## Warm start

The plan warms the loop up at "the model's code". The loop bench (benches/loop.py) stands in for the
registers that a previous lock left, and then starts off them so that run A shows an error settling:

1. `benches/linetune.py`, `tune`: the free line loaded by the cells it drives (the line bench's deck,
   ideal tuning sources): a binary search over the bands at mid tap, then over the taps, for 5.0 GHz.
   It gives the band and a first tap, and its readings of the band feed the model's plant.
2. `warm_tap`: on the loop deck itself (the whole analog part and the logic as in the closed run, the
   integral code fixed by a mantissa of 0 with the calibration overridden, the modulator and the
   proportional path running), with the closed run's integration. Each run restarts the ring at edge 3
   and reads tau, the ring's own 16th edge minus rclk's crossing, in the fourth replaced cycle (the
   restart's error has decayed under 0.2 ps by then). Secant steps over the fractional tap, the first
   from a slope of -16 ps a tap and the second at least 0.15 tap from the first (a reading moves by up to
   0.4 ps with the modulator's pattern). The target is the deck's own balance [R25]: every edge after
   the restart's gives a pair, tau and the sampler's inner differential 15 ps after rclk, and the balance
   is the differential's zero, interpolated (straightened by atanh) between the latest early and the
   earliest late edge once they lie within 3 ps; until then the aim is tau = 0, moved half a picosecond
   inside the sides seen, with a step of 0.06 tap towards the other sign where the secant's is smaller.
   The search ends once the balance is known and a reading lies within 0.5 ps of it, the last two
   readings bracket it or the next step is under 0.03 tap; the estimate is where the straight line
   through the band's readings meets the balance (`warm_balance_ps`). At most five runs a band, one
   move to a neighbouring band where the line leaves the taps; with no
   estimate the bench prints `warm_found = 0` and no spur. The slope of the readings within a tap of the
   estimate is printed (`tau_slope`); the model takes the replaced ring's own (below).
3. Each rung of the runner's ladder (benches/loopdeck.py, `run`: gear at the first largest step, trap at
   the same step, trap at a step 10 % shorter; at ff trap first, as gear's step collapsed at the ring's
   restart there in the rehearsal run of a7a8a46) gets its own estimate with its own method and step, from the last estimate in
   at most three runs: at ff trap and gear integrate rings whose 16th edges lie 6.9 ps (0.42 tap) apart
   (Design failures, "Attempts at the transistor lock", 10).
4. Run A starts with the integral code off the estimate (`preset_taps`); the filters start charged to that code (`.ic`), held by ideal switches
   until after edge 2. The lock window is set by register to 32 decisions (the reset's count of good
   windows kept). At the nominal wire load the preset is +0.75 / +0.55 / -0.40 tap at tt / ss / ff (the
   ring early, code high, at tt and ss; late at ff): the loop's own balance sits 0.32 / 0.20 / 0.09 tap
   above the estimate (rehearsal run of 1c9685c), so the change is 0.35 to 0.49 tap, 38 times the code's dither in the read or more.
   The acquisition gear's exponent is set to the
   tracking one (KI_ACQ = KI_TRK = 3 by register, `ki_acq_bench`) for the settling below: the flag rises
   at cycle 72 (104 at ff, whose change is the largest) and past 108 cycles the run gives up. At the doubled wire load the reset gears run from
   0.15 tap (about 2.4 ps of the 16th edge; early at tt and ff, late at ss), the flag rises at cycle 40 and the cap is 76 cycles. Run A
   reads 16 cycles from the flag's rise.

## Run A's settling (step_agreement)

The specification compares model and transistors on the loop's response to a phase or frequency step.
An MDLL's response to a phase step is one decision (the reference edge replaces the ring's own), so the
step is of frequency: run A's preset is a frequency error of about 7 ps of the 16th edge, and the
integral code's path from it is compared with the model's from the same error off its own balance.

- With the reset gears the acquisition step (0.047 tap) turns any preset into a limit cycle of about
  +-0.4 tap, left only on a balanced window of 16, whose phase follows a shift of the balance as small as
  1 MHz (Design failures, "Run A's settling against the model"); at the tracking step (0.0117 tap an
  edge) the path is a slew and a settle, set by the RTL's step and the loop's latency.
- The model (benches/stepmodel.py, the plant of the section below) runs twice: from the warm tap, its
  settled code over the last 16 of 64 edges is its own balance (`settle_model_balance_tap`); then from
  that balance plus the transistors' error, their preset code less their mean over the read
  (`settle_model_start_tap`), for as many edges as run A.
- `step_err_pct` is the largest difference of the two codes from edge 3 to the read's end, each taken
  from its own mean over the read, as a share of the transistors' change (benches/modelmeas.py,
  `settle_error`); beside it the change, the code's rms dither over the read and their ratio.
- Only the nominal wire load runs it: with doubled wire run A keeps the reset gears, as the flag at cycle
  72 would add 32 cycles to each of those runs (signoff/pending, wire2).

## Run B (`make loop-step`, not in CI)

`make loop-step` runs run A at the reset gears from 0.15 tap and then run B at the three corners. After
run A's flag and the 16 cycles read from it, the same transient goes on: from the next reference
edge every reference period is 6 ps longer, and the integral code is read at each edge for 56 edges. The
code dithers 0.007 to 0.025 tap before the step and slews about 0.012 tap an edge after it, so 6 ps moves
it about 0.45 tap (20 to 64 times its dither) and it settles by about edge 42 at every corner (the
rehearsal run of a7a8a46); the slew leaves a 32-decision window one-sided, so lol
rises 47 edges after the step and the flag drops.

- The step is a step of the period, not of the phase: an MDLL replaces the ring's edge with every
  reference edge, so a reference that moves late once gives one early decision and nothing after. A
  longer period must be matched by 16 longer ring periods, and the integral code takes that up: about
  0.45 tap at 16 to 18.5 ps of the ring's 16th edge a tap. A
  code that still moves over the last 8 edges by more than a tenth of its change prints
  `step_settled = 0` and no figure: a code still slewing compares only the slew rate, which the shared
  RTL sets.
- The reference is a pulse source and a second pulse source in series, parked at zero amplitude on the
  first one's schedule; with the run stopped after run A, the first is cut after the last edge before
  the step and the second moved into place with the longer period (benches/loopdeck.py, `reference`,
  `step_control`; a PWL of the same edges collapsed the loop deck at a reference edge, Design failures,
  "Run B").
- The model (benches/stepmodel.py) runs the model bench's behavioural loop (benches/modeldeck.py, the RTL
  through d_cosim) from the same warm start, preset code, registers and cycles, with the same step and no
  injected noise. Its ring is the warm band's polynomial from linetune's readings and two vtp points,
  moved to 5.0 GHz at the warm tap and its slope scaled to the replaced ring's own on the edge deck
  (`step_ring_tau_slope_ps_per_tap`), with the replacement's memory read on the edge deck at the loop's band and tap with the closed run's integration
  (benches/edge.py, `replaced_ring`; `step_memory`).
- `step_err_pct` is the largest model-minus-transistor difference of the code over the 56 edges, each
  taken from its own mean over the 16 edges before the step, as a share of the transistors' change (their
  mean over the last 8 edges) (benches/modelmeas.py, `step_error`). Beside it: the change, the code's
  rms dither over the 16 edges before the step and their ratio (the plan asks for at least ten), the
  memory and the fit's figures; the two codes go to `step_codes.csv`.
- Run B runs at the nominal wire load only.

## Loop design

L(z) as the part is wired (benches/modelmeas.py, `loop_gain`), one step a reference cycle:

    L(z) = Kbb (P_p z^-1 + P ki F(z) z^-3 / (1 - z^-1)) / (1 - m z^-1),   H = L/(1 + L)

- d = 3 for the integral path (rtl/alom_logic.sv: decision k in the code at edge k+1, int_sel registered
  at k+2, the ring's periods that edge k+3 samples), 1 for the proportional path.
- ki = ki_man 2^e / 4096 taps a decision (the 6.12 code), e = ki_acq while acquiring and ki_trk once a
  gear window of 16 decisions is balanced; P the free ring's N-period change a tap at the lock point.
- P_p = P_tap (2 kp + 1)/2: the pmux switches between halves 2 kp + 1 proportional taps apart, so kp = 0
  still steps one tap.
- F(z): lpf_int's mean over each reference cycle of its response to the RDAC's held tap, the RDAC's
  output resistance in the first section (benches/modelmeas.py, `filter_response`).
- m: the replacement's memory, a plant pole (benches/edge.py, `replaced_ring`, on the edge deck at the
  model bench's 5.0 GHz band and tap, in the model bench's own run): 0.167 at tt.
- Kbb = sqrt(2/pi)/sigma at the loop's own detector error: the model bench injects the noise budget's
  N-period ring error and reference-path error at the register reset gains (model/noise.py,
  `detector_sources`, at the bench's corner) and reads sigma at the sampler.

lpf_int's poles are doubled (cells/lpf_int.sch: C1 0.25 pF, C2 0.05 pF; 14.9 and 36.2 MHz at tt with the
RDAC's 8.3 kohm), so the integral path keeps its phase up to a crossover near 6 MHz. The MASH's noise
through the faster filter rises about four times and stays under the ring's own: 0.17 ps against the
ring's 0.43 ps and 0.74 ps in all at tt (the noise budget in the model bench's tt run below, at the reset
gains and memory 0.167; its .ac reads the poles at 13.5 and 36.5 MHz with the line's gates as load).

The gains (model/loopdesign.py): a sweep of L(z) over the three corners (the noise budget's line gain,
proportional step and detector sources at each, `CORNERS`), N = 14, 15, 16 (each N's gain a tap at its
lock point from the model bench's fit at tt, `P_OF_N`: N = 14 locks in a band of 28 % less gain a tap),
RC at both extremes and nominal, the RDAC's output resistance at the centre and end taps, the memory
0.12 to 0.22 (0.167 at tt), and the calibration as the logic does it (ki_man 1..7 nearest target / dcnt,
dcnt within a count of its exact value), Kbb from the budget's time-domain loop with sign() at each gain.
The target is chosen for the largest worst-case margin to 4 to 6.5 MHz and 1 dB (`python3
model/loopdesign.py --exp 2 3 4 --kp 0 1 2 --memory 0.12 0.17 0.22`; target 37 gives 3.74 to 5.72 MHz at
memory 0.2):

| ki_trk | kp | target (ki_man x dcnt) | bandwidth (MHz) | peaking (dB) | ki_man at tt, N 16 |
|---|---|---|---|---|---|
| 2 | 0 | 53 | 2.94 to 5.25 | 0.00 | 7 (at its top) |
| 2 | 1 | 53 | 2.23 to 3.21 | 0.00 | 7 (at its top) |
| 3 | 0 | 29 | 3.51 to 8.11 | 1.09 | 4 |
| **3** | **1** | **39** | **3.99 to 5.85** | **0.05** | **6** |
| 3 | 2 | 46 | 3.59 to 5.35 | 4.63 | 7 |
| 4 | 1 | 21 | 4.21 to 6.76 | 0.28 | 3 |

kp 1's flat term holds the bandwidth's growth with loop gain (H's -3 dB point lies where |L| is larger
than 1); kp 0 leaves the loop first order and its spread reaches 8.1 MHz and 1.1 dB; kp 2's term peaks
near f_ref/2. ki_trk 4 leaves the mantissa at 2 to 4, whose rounding alone is +-25 %; ki_trk 2 wants a
mantissa above 7. The spread that is left is the count's: at N = 14 the count difference over 16 codes is
about 5.6, so one count of quantisation moves the loop gain 18 % (a pair 32 codes apart would halve it).
The whole +-30 % of loop gain that the calibration is allowed gives 2.7 to 7.7 MHz (0.72 dB at most):
4 to 6.5 MHz holds about +-18 % of loop gain, so the design window rests on the calibration's real
spread (a count of quantisation and the mantissa's rounding), not on +-30 %.

Register reset values (alom_logic's defaults, one operating point): ki_man 6 (the calibration's
choice at tt, N = 16; a warm start's mantissa), ki_trk 3 (48 LSB, 0.0117 tap), ki_acq 5 (192 LSB), kp 1,
calibration target 39, lock window 64 (w_log2 6), count 1.

The design table: tt and ss from the model bench's runs, ff predicted by the sweep (model/loopdesign.py
--exp 3 --kp 1 --target 39 --memory 0.17 --table: the corner's own RC, the centre taps' R_out, the count
exact; its detector sources are the budget's before its line decks carried the real cells, about 7 % low).

| corner | N | sigma (ps) | ki_man (dcnt) | P (ps a tap) | bandwidth (MHz) | peaking (dB) | source |
|---|---|---|---|---|---|---|---|
| tt | 14 | 1.56 | 7 (4, 5) | 11.9 | 5.35 | 0.00 | model bench, tt run below |
| tt | 15 | 1.70 | 6 (6), both runs | 14.4 | 4.84 | 0.00 | model bench |
| tt | 16 | 1.61 | 6 (7), both runs | 14.3 | 5.02 | 0.00 | model bench |
| ss | 14 | 1.68 | 6 (7), both runs | 14.2 | 5.03 | 0.00 | model bench, ss run below |
| ss | 15 | 1.75 | 6 (6), both runs | 13.1 | 4.64 | 0.00 | model bench |
| ss | 16 | 1.67 | 6 (7), both runs | 15.2 | 5.28 | 0.00 | model bench |
| ff | 14 | 1.26 | 6 | 11.9 | 4.54 | 0.00 | sweep (prediction) |
| ff | 15 | 1.32 | 6 | 14.3 | 5.42 | 0.00 | sweep |
| ff | 16 | 1.35 | 6 | 14.3 | 5.34 | 0.00 | sweep |

The tt run: `signoff sim signoff/alom.toml model --corner tt_0v70_25c --at cwire=0.15f --out
build/h_model2/model_tt` (the reset values above; 17.9 core-minutes): lock_time 4.33 us, bandwidth 4.84
to 5.35 MHz, peaking 0.00 dB, random_jitter 0.744 ps (the budget at these gains and poles, memory 0.167,
its line decks loaded by the cells the line drives), the monitor rows met with 3 counts of least margin,
the give-up case in the calibration-failed status after 3679 cycles with lock low and lol high; memory
0.167, the replaced ring's gain 22.5 MHz a tap against the model's 22.4 (0.998). sigma is the detector's
error read in the model with the budget's sources injected (1.49 ps of ring at N = 16 and 0.15 ps of
reference path); the budget's own time-domain loop reads 1.65 ps. The ss run (`--out
build/h_model2/model_ss`, 19.1 core-minutes): lock_time 4.65 us, bandwidth 4.64 to 5.28 MHz, peaking
0.00 dB, random_jitter 0.807 ps, memory 0.189, the monitor's least margin 3 counts, the give-up after 3678
cycles. In the sweep's rows the count is exact; its +-1 count moves a row by up to 18 % of loop gain (the
spread above).

## Boot of the co-simulation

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

## Lock detector

A one-sided window (all early or all late) sets the sticky lol only once the loop has settled -- the
filter's gear has shifted and a good window has ended since -- or is locked. Acquisition is one-sided
by nature, and so is the start of tracking while the smaller step unwinds the acquisition's overshoot,
so arming at the gear shift alone still sets lol from healthy warm starts (column lol_trk below). The
rail and sel-miss checks stay armed while the loop runs.

The model: `model/dloop.py`, the loop one step a reference cycle as wired (d = 3, lpf_int's cycle mean at
14.9 and 36.2 MHz, the memory 0.2, the proportional path, alom_dlf's mantissa steps and gear), with the
detector's error of the noise budget at tt (the ring's N-period error 1.39 ps, the reference path's
0.15 ps, white; and the ring's at 1.5 times for margin), loop gains 0.7, 1.0 and 1.3 times the design's
(the calibration's spread), alom_lockdet's windows, bands, count and arming, the register reset gains
(ki_man 5, ki_acq 5, ki_trk 3, kp 1). Run: `python3 model/dloop.py --lockdet --acquire --runs 3000`
(seed 1, about 40 s).

Settled loop, windows outside W/4 .. 3W/4 (a false drop when locked), after 2000 cycles, 300 runs of
20 000 cycles at each loop gain:

| gains | ring sigma | W 16 | W 32 | W 64 |
|---|---|---|---|---|
| reset (5, 5, 3, kp 1) | 1.39 ps | 2.7e-2 | 2.2e-4 | 0 of 252 900 (< 1e-5) |
| reset (5, 5, 3, kp 1) | 2.08 ps | 3.2e-2 | 6.7e-4 | 0 of 252 900 |
| kp 0 | 1.39 ps | 5.3e-2 | 5.7e-4 | 0 of 252 900 |
| kp 0 | 2.08 ps | 5.0e-2 | 1.5e-3 | 0 of 252 900 |

From warm starts 0.1 and 0.5 tap off (both signs, the three loop gains, 3000 runs a row): the flag's rise
in cycles from the restart edge P1 (p50/p90/p99), the share whose flag stays up for the 16 windows after
it rose, and the share with lol set (a false drop sets it too):

| W | L | rise, 0.1 tap | rise, 0.5 tap | held, 0.1 / 0.5 | lol, 0.1 / 0.5 |
|---|---|---|---|---|---|
| 16 | 2 | 70/118/214 | 102/182/278 | 0.67 / 0.66 | 0.94 / 0.93 |
| 32 | 1 | 38/38/70 | 70/70/102 | 0.994 / 0.992 | 0.015 / 0.016 |
| 32 | 2 | 70/102/166 | 102/102/198 | 0.997 / 0.994 | 0.012 / 0.014 |
| 64 | 1 | 70/70/134 | 70/70/134 | 1.000 / 1.000 | 0 / 0 |
| 64 | 2 | 134/134/198 | 134/140/198 | 1.000 / 1.000 | 0 / 0 |

Register defaults: w_log2 = 6 (W = 64, under 1e-5 a window against the 1e-3 asked, at 1.5 times the
ring's error too) and l_cnt = 1 (a second window adds 64 cycles, 0.2 us of lock time, and no held share;
the gear's own balanced window already stands between acquisition and the flag). The acquisition at
these gains (`--acquire`): ki_acq 5 brings warm starts up to 1 tap off to the flag within 198 cycles at
W 64, L 1 (2.5 taps: 198), with no lol; ki_acq 7 leaves a limit cycle whose residual at the gear shift
sets lol in up to 41 % of warm starts at W 32.

A bench that shortens the window by register (the loop bench) should not go under W 32: W 16 drops in
2.7 % of its windows at the reset gains.

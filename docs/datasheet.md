# Alom datasheet

Ring-based multiplying DLL for ASAP7 (predictive 7 nm FinFET), 0.7 V +-5 %, -40 to 125 C. Reference
312.5 MHz through 50 ohm with 20 ps edges; output 4.375, 4.6875 or 5.0 GHz differential (N = 14, 15, 16)
into 20 fF a side. Pre-layout: every local net carries 0.15 fF of wire load.

Every figure below names the run that made it. "CI run" is `.ci/run` on a clean clone of commit 8542f35
(`signoff run signoff/alom.toml -j 8`), on the hand-written leaf subcircuits; "rehearsal run" is the same
on a clean clone of a7a8a46, whose benches read the netlists that xschem writes from the drawn cells, and
which gave the CI run's figures again (line, model and ripple to the printed digit, the edge's nominal
figures within 0.001 ps) and the flow bench's. Benches' logs are under `build/signoff/alom/spec/`. The
final commit runs the line's mismatch in CI with 3 seeds; the 10-seed figures below are the sweep
(`make line-seeds`, as those runs made them). The rehearsal run of 8f714fc is `.ci/run` on a clean clone of
that commit (the logic's own clock lclk, sel_ff, the loaded interface, the window bench); the sections that
quote it say so, and the others are of the earlier cells. The rehearsal run of ccefe8e (68.2 minutes, SIGNOFF OPEN) is the
same on that commit (run A carrying step_agreement, the model bench three processes wide): the closed
loop's section quoted it. The rehearsal run of 1c9685c is the same on that commit, the cells with
the line stage's fixed load at 5.0 fF: the frequency range, the closed loop, the fitted model, the ripple,
the window and the doubled-wire sections quote it, and the README's results table gives every row from
it; its edge bench stopped at ff, and the edge rows are design runs of the commit after it (the edge
deck's reference pin at 20 fF). Sections that quote earlier runs are of the cells before and say so.

## Frequency range (line bench, transistors, mismatch seeds at 12 mV)

The free line loaded by the cells it drives (ref_rx with its 312.5 MHz reference, tspc_div at N = 16,
bbpd clocked by rclk, outbuf into 20 fF a side, the mux's feedback), nbias from the bias cell, every band at
tap 0 (vtp at proportional tap 15) and tap 66 (vtp at tap 16), nominal devices and 3 seeds in CI.

| corner | lowest (GHz) | highest (GHz) | least band overlap (%) | limits |
|---|---|---|---|---|
| tt_0v70_25c | 2.40 | 9.03 | 11.0 | <= 4.3, >= 5.2, >= 3 |
| ss_0v665_125c | 1.59 | 6.01 | 7.9 | |
| ff_0v735_m40c | 3.76 | 13.24 | 15.8 | |
| tt, wire load doubled | 2.35 | 8.28 | 9.9 | (stretch) |
| ss, wire load doubled | 1.56 | 5.50 | 7.0 | (stretch) |
| ff, wire load doubled | 3.69 | 12.21 | 15.1 | (stretch) |
| ss, wire load doubled, 10 seeds | 1.56 | 5.38 | 6.7 | (stretch) |

Runs: rehearsal run of 1c9685c, bench `line` (3 seeds); the last line is the 10-seed sweep at that
corner and load (`ALOM_LINE_ARGS="--seeds 10" signoff sim signoff/alom.toml line --corner ss_0v665_125c
--at cwire=0.30f`, design run `/tmp/w7/line_ss2_c50`, on the same cells). Band 0 is set by the stage's
fixed 5.0 fF: with 5.6 fF the highest at ss with doubled wire was 5.1975 GHz, as the band bits' off
nodes carry the wire (Design failures, "The doubled wire load"). Tuning curves at every band and every
6th tap, nominal devices, at tt, ss, ss with doubled wire and ff: `docs/tuning_corners.png` (generators
`docs/gen/tune_sweep.py` and `docs/gen/plot_tuning.py`, design runs `/tmp/w7/sweep/*` on the same cells).

## The replaced edge (edge bench) and the replacement window (window bench), transistors

The ring with ref_rx, sel_ff, tspc_div, bbpd, outbuf (20 fF a side) and bias at a fixed control near
5.0 GHz, replacement on, the reference's period ramped through the sampler's balance (benches/edge.py);
every net to the logic (lclk, bb, dv, sel_q) carries cwire and the placed logic's pin and route
capacitance from the flow bench (4.55, 0.79, 2.11 and 0.76 fF). Then the same at the loop's operating
point: the whole integral tap nearest the balance, the real rdac_int, lpf_int, rdac_prop, lpf_prop and
pmux with the selects held, the nominal devices and 10 seeds of 12 mV, each seed's balance read from the
sampler's inner differential. The window bench (benches/window.py) runs the ring, tspc_div, sel_ff, bbpd
and outbuf with ideal rp/rn at N = 14, 15 and 16 and reads the handover where it happens, inside the mux:
the rise margin from seln's fall to the ring's own rising crossing, the fall margin from the latest of
seln's, xb's and wb's recovery to the ring's next falling crossing.

| figure | tt | ss | ff | limit (project row) |
|---|---|---|---|---|
| replaced output period's error at the sampler's balance (ps) | -0.56 | -0.24 | -0.20 | within 1.5 (edge_offset) |
| the next period's error (ps) | -0.69 | -0.83 | -0.60 | within 1.5 (edge_next) |
| sampler's balance: the ring's own edge minus rclk (ps) | -0.92 | -0.40 | -1.38 | |
| replacement's memory (a reference edge 1 ps late moves the next ring edge by m ps) | 0.150 | 0.138 | 0.155 | |
| at the loop's operating point: offset, sigma over 10 seeds (ps) | -0.69, 1.16 | +0.14, 1.28 | -0.15, 1.09 | |
| spur estimate 20 log10(f0 (abs(offset) + 3 sigma)) (dBc) | -33.64 | -34.00 | -35.36 | <= -35 (edge_spur_estimate): **missed** at tt and ss |
| cost (core-minutes) | 17.2 | 15.6 | 17.0 | |
| the handover opens before the ring's rising crossing, least over N (ps) | 43.57 | 33.43 | 50.03 | >= 20 (sel_rise_margin) |
| the handover closes before the ring's next falling crossing, same (ps) | 41.45 | 28.44 | 50.08 | >= 20 (sel_fall_margin) |
| window bench's cost (core-minutes) | 1.56 | 1.45 | 1.58 | |

Runs: the edge rows are design runs of the commit after 1c9685c, whose edge deck gives the reference
pin 20 fF as the loop deck does (`signoff sim signoff/alom.toml edge --corner CORNER --at cwire=0.15f`,
`/tmp/w7/edge_*_cref`): in the rehearsal run of 1c9685c the edge bench at ff stopped on a collapsed time
step at a reference edge, and at tt and ss it gave offsets of -0.59 and -0.24 ps and spur estimates of
-34.11 and -34.01 dBc. The window rows are that rehearsal run's, bench `window`. The spur estimate
stays missed at tt and ss: the devices' own sigma is about 1.6 ps, so the row waits for the mismatch
itself to be designed down (`signoff/pending`). A static offset dt makes a reference spur of
20 log10(f0 dt): 1.5 ps is -42.5 dBc at 5.0 GHz.

## Closed transistor loop (loop bench: run A in CI, run B in `make loop-step`)

Every analog block as transistors (sel_ff included) and the real RTL through d_cosim at its register
reset values but two. Every net to the logic carries cwire and the placed logic's pins and route, and
each of the logic's outputs reaches the analog after its placed delay at the flow's library for the
corner (typical at tt, slow at ss, fast at ff; `benches/out_delays.csv`, 134 to 404 ps). The warm start
stands for the registers that a previous lock left: the band from the loaded line's tuning, the integral
code estimated on the loop deck itself (integral code held, modulator running) with the run's own
integration, aimed at the deck's own sampler balance read from the sampler's inner differential (The
loop, "Warm start"). The bench shortens the lock window to 32 by register (reset value 64). At the
nominal wire load run A starts +0.75 / +0.55 / -0.40 tap off the estimate at tt / ss / ff and runs with
the tracking step in both gears (KI_ACQ = KI_TRK = 3 by register): its flag rises at cycle 72 (104 at ff), the
read is the 16 cycles from there, and step_agreement compares the integral code's settling with the
fitted model's from the same error off its own balance (The loop, "Run A's settling"). With the wire
load doubled run A keeps the reset gears from 0.15 tap, and its flag rises at cycle 40 (72 at tt in the
rehearsal run of 1c9685c).

| figure (nominal wire load) | tt | ss | ff | run |
|---|---|---|---|---|
| warm runs; the deck's own balance (ps) | 4; -0.86 | 4; -0.82 | 2; -1.30 | rehearsal run of 1c9685c, bench `loop` (the same figures as design runs `/tmp/w7/loop_tt_p75`, `/tmp/w7/loop_ss_p55`, `/tmp/w7/loop_ff`) |
| preset (tap); lock flag from reference cycle | +0.75; 72 | +0.55; 72 | -0.40; 104 | same |
| worst output period from the mean over the read (ps) | 1.60 | 0.83 | 1.90 | same (limit 3.5) |
| locked (transistor_lock, transistor_lock_corners) | 1 | 1 | 1 | same |
| reference spur (dBc) | -41.49 | -46.40 | -42.48 | same (limit -35) |
| largest other tone (dBc) | -47.57 | -47.29 | -45.46 | same (limit -35) |
| analog power at 5.0 GHz (mW) | 0.548 | 0.417 | 0.736 | same |
| the code's change (tap); its rms dither over the read (tap); ratio | 0.437; 0.0113; 38 | 0.346; 0.0059; 59 | -0.494; 0.0082; 61 | same |
| step_err_pct, run A's settling against the model (limit 20) | 8.39 | 15.25 | 12.76 | same |
| run A's cost, the whole bench's (core-minutes) | 35.6, 37.7 | 33.2, 33.5 | 43.1, 42.4 | same run, under CI's load (run A's figure is ngspice's own count) |

The loop's own balance sits 0.32 / 0.20 / 0.09 tap above the warm estimate at tt / ss / ff on these
cells, so the presets are chosen for a change of 0.35 to 0.49 tap; ff's, the largest, slews past the
window of decisions 40 to 71 and its flag rises at cycle 104 (Design failures, "The doubled wire load").
The loop deck's reference pin carries 20 fF (1 ps with the 50 ohm source): without it ngspice collapsed
its time step at reference edges at ff.

Run B, of the cells before the 5.0 fF fixed load (`make loop-step`: run A at the reset gears from 0.15 tap, flag at cycle 40, then every reference
period 6 ps longer for 56 edges, the code against the fitted model's same step; run of
`ALOM_LOOP_ARGS=--run-b signoff sim signoff/alom.toml loop --at cwire=0.15f -j 3 --out
/tmp/r1/loopstep`, the target's command with an output folder, on commit d7c208c's run B path):

| figure (run B) | tt | ss | ff |
|---|---|---|---|
| run A at the reset gears: spur (dBc), worst period (ps) | -44.77, 1.66 | -43.87, 1.08 | -46.05, 2.30 |
| the step's change (tap); dither before it (tap); ratio | -0.417; 0.013; 32 | -0.439; 0.043; 10.1 | -0.463; 0.0078; 60 |
| step_err_pct, run B against the model (limit 20) | 3.86 | 14.67 | 12.66 |
| lol rises after the step (edges) | 15 | 47 | 47 |
| the bench's cost (core-minutes) | 34.6 | 32.0 | 34.7 |

With the reset gears a preset of 0.3 tap or more leaves the code in the acquisition gear's limit cycle
at the flag (spur -41.36 dBc at tt, design run `/tmp/lead/loop_tt`), whose phase no model follows
(Design failures, "Run A's settling against the model"); at the tracking step the spur at tt reads
-43.06 dBc against -44.77 from 0.15 tap at the reset gears. At ff the bench starts with trap (gear's
step collapsed at the ring's restart there in the rehearsal run of a7a8a46), and its warm start is
estimated on trap; from +0.3 and +0.4 tap trap collapsed at that restart too, so ff's preset is on the
late side. Run B's step drives a 32-decision window one-sided after the step, so lol rises: the step
tests the code's path, not a small step. The analog power at tt by block (rehearsal run): line 0.236 mW, output
buffer 0.178 mW (into 20 fF a side), RDACs 0.065 mW, bias 0.030 mW, counter 0.023 mW, receiver 0.002 mW,
sampler 0.001 mW, sel_ff 0.3 uW.

## Fitted model (model bench)

At each corner the model bench fits the loaded line's tuning surface into the Verilog-A phase integrator,
carries the replacement's memory read on the edge deck at the loop's band and tap, injects at every
reference cycle the noise budget's own N-period ring error and reference error at that corner, and runs
the behavioural loop with the real RTL at the register reset values (ki_man 6 until the calibration sets
it, ki_acq 5, ki_trk 3, kp 1, window 64, one good window): cold starts at N = 14, 15, 16 from band 0 and
band 15, a monitor reading in lock, 1 % fast and 1 % slow, an imbalance test, and a cold start whose target
lies 10 % above band 0's top tap. Bandwidth and peaking are those of
L(z) = Kbb (P_p z^-1 + P ki F(z) z^-3 / (1 - z^-1)) / (1 - m z^-1) at each run's calibrated mantissa and
measured detector error (The loop, "Loop design").

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| lock from cold start, worst of N = 14, 15, 16 from band 0 and 15 (us) | 4.33 | 4.65 | 4.32 | <= 6 (lock_time) | rehearsal run of 1c9685c, bench `model` |
| bandwidth, N = 14 / 15 / 16 (MHz) | 3.51 / 3.50 / 3.62 | 4.22 / 4.59 / 4.90 | 5.03 / 5.31 / 5.27 | 3 to 8 (bandwidth) | same |
| peaking, worst of N (dB) | 0.00 | 0.00 | 0.00 | <= 1.5 (peaking) | same |
| detector error sigma, N = 14 / 15 / 16 (ps) | 1.84 / 1.97 / 1.74 | 1.62 / 1.71 / 1.62 | 1.44 / 1.54 / 1.58 | | same |
| Kbb, N = 14 / 15 / 16 (1/ps) | 0.43 / 0.41 / 0.46 | 0.49 / 0.47 / 0.49 | 0.55 / 0.52 / 0.51 | | same |
| replacement's memory m | 0.158 | 0.155 | 0.162 | | same (edge deck at the loop's tap, before the reference pin's 20 fF) |
| gain a tap near 5.0 GHz, replaced ring / model (MHz) | 15.5 / 16.3 | 18.8 / 19.4 | 23.4 / 23.9 | within 10 % of each other | same |
| monitor: count error locked, flag misses, in-lock misses | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | <= 2, 0, 0 | same |
| monitor flag's least margin (counts) | 3 | 3 | 3 | >= 3 (monitor_margin) | same |
| calibration can't succeed: status after (us), wrong outcomes | 5.93, 0 | 8.89, 0 | 3.95, 0 | 0 (cal_fail) | same |
| cost (core-minutes, noise budget included) | 17.9 | 19.3 | 19.4 | | same |

With the fixed load at 5.0 fF the lock points moved within their bands: at tt the bandwidth fell from
4.89 to 3.50 MHz and with doubled wire rose from 2.80 to 6.87 MHz (Design failures, "The doubled wire
load"); where in its band a lock lands sets the bandwidth within the calibration's count (the pending
calibration item). On the next commit's edge deck, whose reference pin moves the replaced ring's memory, the
model bench at tt gives memory 0.155, bandwidth 3.50 / 3.58 / 3.61 MHz, lock 4.33 us, random jitter 0.773
ps and monitor margin 3 (design run `/tmp/w7/model_tt_final`); ss and ff were not run again. The doubled-wire rows are in
"Nominal against doubled wire load".

## Random jitter (noise budget, model/noise.py)

10 kHz to 100 MHz at 5.0 GHz, tt: **0.775 ps** (limit 3.0; rehearsal run of 1c9685c; the breakdown below is of the CI run of 8542f35), an estimate from simulated sensitivities and
device noise (ngspice's devices are silent in transient), from the budget's time-domain loop at the
register reset values with the replacement's memory (the linear sum of sources: 0.741 ps). By source
(rms): bias (nbias) 0.508, ring devices 0.433, bang-bang dither 0.182, rdac_int and lpf_int 0.183, MASH 1-1
0.169, output buffer 0.072, reference path 0.043, detector 0.019, proportional path 0.009 ps. Run: CI run,
bench `model` at tt (its `noise/figures.txt`). lpf_int's poles at 13.5 and 36.5 MHz (its .ac with the
line's gates) let more MASH noise through than the first cut's (0.04 ps), still under the ring's own. The
phase-noise plot `docs/phase_noise_tt.png` is of the previous revision's budget (not redrawn). The bias net
is the largest source: a filter on nbias at the line is the first mend (not made).

## Ripple period jitter (ripple bench)

The RTL's MASH 1-1 at fractions 64, 2048 and 4032 of 4096 through the transistor rdac_int and lpf_int (poles
doubled in this revision), the loaded line's period sensitivity, every 16th period replaced, checked against
a direct run of the line on the filter's output. Every period's rms deviation, replaced ones included:

| corner | pj_rms (ps) | limit | run |
|---|---|---|---|
| tt_0v70_25c | 0.082 | <= 0.5 (ripple_jitter) | rehearsal run of 1c9685c, bench `ripple` |
| ss_0v665_125c | 0.063 | | same |
| ff_0v735_m40c | 0.168 | | same |

## Nominal against doubled wire load (stretch rows)

Every local net carries 0.15 fF of wire at the three corners and 0.30 fF in the stretch rows (`*_wire2`,
`at = { cwire = "0.30f" }`). The table gives every row at every corner at both loads, each figure
with its run: [R] the rehearsal run of 1c9685c (CI's `signoff run`, whose doubled-wire runs judge the
`*_wire2` rows and whose corner runs judge the others); [C] the edge bench at the nominal load on the
next commit's edge deck (`/tmp/w7/edge_*_cref`); and design runs at the doubled load on the cells of the
rehearsal, of rows that CI runs at the nominal load only: [W] the window bench (`/tmp/w7/window_*2`),
[E] the edge bench (`/tmp/w7/edge_*2`, before the reference pin's 20 fF), [S] the loop bench with run
A's settling compared (`ALOM_LOOP_ARGS=--settle`, `/tmp/w7/loop_*2_settle`, before the pin's 20 fF) and
[M] the model bench (`/tmp/w7/model_*2_c50`, the rehearsal's figures where both judge a row). Generated by `docs/gen/wire_table.py` from the runs' `spec/values.csv` (the rehearsal's
`build/signoff/alom/spec/values.csv` first); "-" where no run judged the row there (a row held at tt
alone, the flow and logic benches, which no corner or wire load bears on, and the edge rows below).

| row | limit | tt nominal | tt doubled | ss nominal | ss doubled | ff nominal | ff doubled |
|---|---|---|---|---|---|---|---|
| range_low | <= 4.3 GHz | 2.398 [R] | 2.354 [R] | 1.588 [R] | 1.558 [R] | 3.757 [R] | 3.688 [R] |
| range_high | >= 5.2 GHz | 9.029 [R] | 8.277 [R] | 6.014 [R] | 5.497 [R] | 13.24 [R] | 12.21 [R] |
| band_overlap | >= 3 % | 11.02 [R] | 9.926 [R] | 7.898 [R] | 7.002 [R] | 15.79 [R] | 15.11 [R] |
| lock_time | <= 6 us | 4.329 [R] | 4.326 [R] | 4.649 [R] | 4.653 [R] | 4.323 [R] | 4.32 [R] |
| bandwidth | >= 3, <= 8 MHz | 3.495 [R] | 6.869 [R] | 4.217 [R] | 4.831 [R] | 5.033 [R] | 4.543 [R] |
| peaking | <= 1.5 dB | 0 [R] | 0.04414 [R] | 0 [R] | 0.02193 [R] | 0 [R] | 0 [R] |
| random_jitter | <= 3 ps | 0.7748 [R] | 0.6924 [R] | - | 0.7971 [M] | - | 0.6774 [M] |
| ref_spur | <= -35 dBc | -41.49 [R] | -41.3 [R] | -46.4 [R] | -45.75 [R] | -42.48 [R] | -41.59 [R] |
| ripple_jitter | <= 0.5 ps | 0.08234 [R] | 0.1092 [R] | 0.06256 [R] | 0.07843 [R] | 0.1681 [R] | 0.1695 [R] |
| power_analog | <= 12 mW | 0.5477 [R] | 0.5524 [R] | - | 0.4205 [S] | - | 0.7394 [S] |
| power_logic | <= 12 mW | 1.03 [R] | - | - | - | - | - |
| monitor_count | <= 2 counts | 0 [R] | 0 [R] | 0 [R] | 0 [R] | 0 [R] | 0 [R] |
| monitor_flag | <= 0 cases | 0 [R] | 0 [R] | 0 [R] | 0 [R] | 0 [R] | 0 [R] |
| monitor_inlock | <= 0 cases | 0 [R] | 0 [R] | 0 [R] | 0 [R] | 0 [R] | 0 [R] |
| step_agreement | <= 20 % | 8.389 [R] | 8.145 [S] | 15.25 [R] | 5.667 [S] | 12.76 [R] | 11.76 [S] |
| transistor_lock | >= 1 flag | 1 [R] | 1 [R] | - | 1 [S] | - | 1 [S] |
| transistor_lock_corners | >= 1 flag | 1 [R] | 1 [S] | 1 [R] | 1 [S] | 1 [R] | 1 [S] |
| logic_bench | <= 0 failures | 0 [R] | - | - | - | - | - |
| flow_setup | >= 0 ns | 0.3963 [R] | - | - | - | - | - |
| flow_hold | >= 0 ns | 0.022 [R] | - | - | - | - | - |
| flow_violations | <= 0 count | 0 [R] | - | - | - | - | - |
| edge_offset | <= 1.5 ps | 0.5581 [C] | - | 0.2447 [C] | - | 0.1989 [C] | 0.5267 [E] |
| edge_next | <= 1.5 ps | 0.687 [C] | - | 0.8327 [C] | - | 0.5975 [C] | 0.4778 [E] |
| sel_rise_margin | >= 20 ps | 43.57 [R] | 39.2 [W] | 33.43 [R] | 25.53 [W] | 50.03 [R] | 47.05 [W] |
| sel_fall_margin | >= 20 ps | 41.45 [R] | 36.14 [W] | 28.44 [R] | 21.72 [W] | 50.08 [R] | 46.38 [W] |
| other_tone | <= -35 dBc | -47.57 [R] | -47.4 [S] | -47.29 [R] | -52.51 [S] | -45.46 [R] | -47.32 [S] |
| edge_spur_estimate | <= -35 dBc | -33.64 [C] | - | -34 [C] | - | -35.36 [C] | -34.45 [E] |
| cal_fail | <= 0 cases | 0 [R] | 0 [M] | 0 [R] | 0 [M] | 0 [R] | 0 [M] |
| monitor_margin | >= 3 counts | 3 [R] | 3 [M] | 3 [R] | 3 [M] | 3 [R] | 3 [M] |

Command: `python3 docs/gen/wire_table.py R=build/signoff/alom/spec/values.csv C=... W=... E=... S=...
M=...` with the runs' `spec/values.csv` in the order of the labels above. With doubled wire the edge
bench at tt and ss printed its replaced edge at the sampler's balance (offset -1.22 and +0.10 ps, next
period -0.54 and -0.82 ps, both within 1.5) and then stopped in the seeds at the loop's operating point:
a seed's ramp read the sampler's inner differential on both sides of zero 15 ps after rclk while every
latch decision was early, so the bench could not place that seed's balance (edgemeas: "the records miss
the balance"); those rows have no figure there. step_agreement_wire2 is met in the design runs [S] and
not run in CI, for CI's time (`signoff/pending`, `wire2`).

Wire-sensitive nets, read through the rows at both loads: the band bank's off nodes in line_stage set
the line's top at ss (R28, the one change: the fixed load 5.6 to 5.0 fF); the mux's internal nodes and
the counter's first stage take the window's fall margin at ss from 28.4 to 21.7 ps (met); the sampler's
nodes take the edge offset at tt from -0.59 to -1.22 ps (met); the buffer's and the ring's nodes move
the analog power at tt by under 1 %. No other size was changed.

## Blocks at tt (block decks)

Runs: `bash benches/blocks/run.sh benches/blocks/NAME.sp tt` on the cells of the first landing: bbpd has
since gained its dummy input pair, ref_rx its 2-fin rp/rn drivers and tspc_div its fast sel fall, so
their rows below are of those earlier cells (the edge bench above measures the present ones).

| block | figure | value |
|---|---|---|
| bbpd (with ref_rx) | flip point from clk's crossing, ring-like ramps (0.17 V to vdd, 50 ps) | 0.13 ps (0.26 ps from the mux's rp) |
| bbpd | flip point for 35 / 65 ps ramps, rail-to-rail 30 ps ramp | 0.22 / 0.10 / 1.66 ps |
| bbpd | hysteresis (flip after a 0 minus after a 1) | 0.00 ps |
| bbpd | 10 mismatch seeds at 12 mV: mean, sigma (against rp) | -0.06 ps, 0.62 ps |
| bbpd | clk to q, 1 to 20 ps from the flip | 30 to 43 ps (budget 50) |
| bbpd | supply power at 312.5 MHz | 0.9 uW |
| outbuf | duty, single-ended and differential, at the ring's swing (0.15 V to vdd) | 49.8 %, 50.0 % |
| outbuf | 20-80 % rise / fall into 20 fF; op/on skew | 9.1 / 7.8 ps; 0.4 ps |
| outbuf | supply power at 5 GHz | 176 uW |
| tspc_div | highest clock at which N = 14, 15, 16 count and the sel window holds | 10.5 GHz |
| tspc_div | sel window for N = 14 to 16, from the ring's edge | opens 39.2 ps before, closes 78.2 ps after |
| tspc_div | supply power at 5 GHz | 17.4 uW |

## Logic

| figure | value | run |
|---|---|---|
| logic bench | 0 failures of 485 checks (433 Verilator, 52 Icarus reset test) | rehearsal run of 8f714fc, bench `logic` (`bash benches/logic.sh`) |
| cases where calibration can't succeed | a line too slow at every band: cal_fail 3684 cycles after the start; too fast: 3340 | same |
| synthesised size | 4325 generic cells, 599 flip-flops, no latch | `make rtl-synth` on this revision's RTL |
| placed and routed on asap7 (ORFS) | worst setup slack +0.396 ns (slow library; fast +0.614); no routing DRC, slew, capacitance or fanout violation (clock tree leaf clusters of 10) | rehearsal run of 8f714fc, bench `flow` (`bash benches/flow.sh`, 5 % derate) |
| worst hold slack | +0.049 ns (slow library), +0.022 ns (fast): sel_q is held in the analog and taken on lclk's falling edge | same |
| logic power at 312.5 MHz | 1.03 mW at the typical library (0.83 slow, 1.32 fast; leakage 0.5 uW) | same |
| output delays from the launching edge | 134 to 404 ps over every analog-facing port, fast to slow (per port in `benches/out_delays.csv`) | same |
| inputs as placed: pin and route (fF) | lclk 0.94 + 3.61 (one root buffer), bb 0.58 + 0.21, dv 0.94 + 1.18, sel_q 0.58 + 0.18 | same |

Goals, from the rehearsal run of 8f714fc: total power 0.536 mW (analog, loop bench at tt) + 1.03 mW
(logic) = 1.57 mW; with the noise budget's 0.717 ps the jitter-power product is 0.806 ps2 mW (the goal's
bound 79.4), a figure of merit 10 log10((rj / 1 s)^2 P / 1 mW) = -240.9 dB (goal -221 dB). The jitter is the
model's estimate and the power a pre-layout one.

## Registers

Register port (lclk domain): rst_n, addr[4:0], wdata[15:0], we, rdata[15:0]. Nineteen registers of 16
bits at 0x00 to 0x12, logic version 0xA704; unused bits and addresses read 0 and ignore writes. W: write
only, reads 0; W1C: write 1 to clear. Reset values are parameters of `alom_logic` (RST_*), a
synthesis-time choice of the integrator; the column gives the defaults.

| addr | name      | access | bits  | field       | reset | meaning                                                    |
|------|-----------|--------|-------|-------------|-------|------------------------------------------------------------|
| 0x0  | CTRL      | W      | 0     | start       | -     | 1: start over in the mode of bits 2:1                      |
|      |           | R/W    | 2:1   | mode        | 0     | 0 off, 1 warm start, 2 cold start (searches); 3 -> 0, flagged |
|      |           | W      | 3     | measure     | -     | 1: a monitor reading (in acquire/track only); a write with measure and no start keeps mode |
| 0x1  | NSEL      | R/W    | 1:0   | nsel        | 2     | N = 14 + nsel; 3 -> 2, flagged; a change while not off is no quick retune: the loop starts over in the mode it was started in, after a cold start a full band and code search from a cold start (the model's cold starts at N = 14, 15, 16 from band 0 and 15 take 4.32 to 4.65 us at the worst of each corner, CI run, bench `model`), after a warm start a warm entry at the registers' band and code, which the host sets for the new N first |
| 0x2  | BAND      | R/W    | 4:0   | band        | 8     | warm-start band 0..15 (larger: slower); >15 -> 15, flagged |
| 0x3  | CODE_INT  | R/W    | 6:0   | code_int    | 32    | warm-start integer code 0..63; >63 -> 63, flagged          |
| 0x4  | CODE_FRAC | R/W    | 11:0  | code_frac   | 0     | warm-start fraction, /4096                                 |
| 0x5  | GAIN      | R/W    | 3:0   | ki_acq      | 5     | acquisition exponent: step ki_man x 2^ki_acq LSB of the 6.12 code |
|      |           | R/W    | 7:4   | ki_trk      | 3     | tracking exponent: step ki_man x 2^ki_trk LSB              |
|      |           | R/W    | 11:8  | kp          | 1     | proportional RDAC taps 16 + kp / 15 - kp                   |
|      |           | R/W    | 14:12 | ki_man      | 6     | integral gain mantissa 0..7 (0 holds the code); set by each loop-gain reading unless cal_ovr |
|      |           | R/W    | 15    | cal_ovr     | 0     | 1: the loop-gain reading leaves ki_man as written          |
| 0x6  | LOCKCFG   | R/W    | 3:0   | w_log2      | 6     | lock window W = 2^w_log2, 4..10 (16..1024); clamped, flagged |
|      |           | R/W    | 7:4   | l_cnt       | 1     | good windows for lock, 1..15; 0 -> 1, flagged              |
| 0x7  | STATUS    | R      | 0     | lock        | 0     | locked                                                     |
|      |           | R, W1C | 1     | lol         | 0     | loss of lock, sticky; write 1 to bit 1 clears it           |
|      |           | R      | 2     | tracking    | 0     | filter gear: 0 acquire, 1 track                            |
|      |           | R      | 3     | running     | 0     | decisions accepted (acquire or track)                      |
|      |           | R      | 7:4   | band        | 8     | band driven now                                            |
|      |           | R      | 13:8  | code        | 32    | integer code now                                           |
|      |           | R      | 15:14 | nsel        | 2     | nsel driven now                                            |
| 0x8  | CODE_NOW  | R      | 11:0  | frac        | 0     | fraction of the integral code now                          |
| 0x9  | SEQ       | R      | 3:0   | state       | 0     | sequencer state: 0 off, 1 load, 2 hold (ld), 3 release, 4 ignore, 5 run, 6 settle, 7 probe, 8 stop, 9 count, 10 probe wait, 11 fail |
|      |           | R      | 4     | relock_pend | 0     | a lock-detector fault since the last start                 |
|      |           | R      | 6:5   | phase       | 0     | search: 0 idle, 1 band, 2 code, 3 refinement               |
|      |           | R      | 7     | cold        | 0     | the loop was started cold (band and code from the search)  |
|      |           | R      | 8     | cal_fail    | 0     | the cold start's attempts ran out: ring held, lock low, lol high, until a start |
|      |           | R      | 11:9  | tries       | 0     | cold attempts since the start or the last lock             |
| 0xA  | FLAGS     | R, W1C | 9:0   | clamp flags | 0     | a write was clamped: 0 nsel, 1 band, 2 code_int, 3 w_log2, 4 l_cnt, 5 mode, 6 g_band, 7 g_code, 8 ref_n, 9 tries |
| 0xB  | SRCH      | R/W    | 4:0   | g_band      | 9     | band count gate, 8 g_band reference cycles (72); 0 -> 1, flagged |
|      |           | R/W    | 9:5   | g_code      | 12    | code count gate, 8 g_code reference cycles (96); 0 -> 1, flagged |
|      |           | R/W    | 12:10 | settle      | 2     | wait after a band or code change, 8 settle reference cycles (16) |
|      |           | R/W    | 15:13 | ref_n       | 4     | refinement restarts 0..5 (first step 2^(ref_n-2) codes); 6, 7 -> 5, flagged |
| 0xC  | MON       | R      | 11:0  | count       | 0     | the last monitor reading: dv edges in 1024 reference cycles (1024 at lock; 0 when dead) |
|      |           | R      | 12    | dead        | 0     | the last reading had no acknowledge within 16 cycles       |
|      |           | R      | 13    | err         | 0     | the last reading was 6 or more off MONREF, or dead         |
|      |           | R      | 15    | valid       | 0     | a reading has completed since reset                        |
| 0xD  | TALLY     | R      | 10:0  | late        | 0     | late decisions in the last in-lock window of 1024          |
|      |           | R      | 15    | valid       | 0     | a window has completed since reset                         |
| 0xE  | EVENTS    | R, W1C | 0     | dead        | 0     | a count had no acknowledge (dead line)                     |
|      |           | R, W1C | 1     | mon_err     | 0     | a monitor reading was flagged (err)                        |
|      |           | R, W1C | 2     | imbalance   | 0     | an in-lock window's late count was more than 64 off 512    |
|      |           | R, W1C | 3     | limit       | 0     | the code search ended on a limit (code clamped to 1..62)   |
|      |           | R, W1C | 4     | relock      | 0     | a fault restarted a cold-started loop                      |
|      |           | R, W1C | 5     | cal_fail    | 0     | the cold start's attempts ran out                          |
| 0xF  | ID        | R      | 15:0  | id          | A704  | Alom, logic version 4                                      |
| 0x10 | CAL       | R/W    | 9:0   | target      | 39    | loop-gain calibration: the reading sets ki_man to the 1..7 that brings ki_man x dcnt nearest target (a tie: the smaller) |
|      |           | R/W    | 12:10 | tries       | 3     | cold attempts before cal_fail, 1..7; 0 -> 1, flagged       |
| 0x11 | CALRD     | R      | 7:0   | dcnt        | 0     | the last loop-gain reading: count difference of codes 32 and 32 +- 16 (16 codes apart) over the code gate in the final band; 255 saturates |
|      |           | R      | 10:8  | man         | 0     | the mantissa that reading chose, 7 cycles after it (0 until then, and when dcnt is 0: ki_man kept) |
|      |           | R      | 15    | valid       | 0     | a reading has completed since reset (each cold start's code search makes one) |
| 0x12 | MONREF    | R/W    | 11:0  | centre      | 1023  | the monitor flag's centre: the locked line's reading (the free ring at the locked code runs about 0.1 % slow) |

## Modes and their entry sequences

| mode | entered by | what runs |
|---|---|---|
| off | reset (RST_MODE = 0), or CTRL start with mode 0 | ring held (mux en low), bias on, the RDAC follows the code registers |
| warm start | CTRL start with mode 1, or reset with RST_MODE = 1 | the aligned entry with the registers' band, code and N, then acquire and track |
| cold start | CTRL start with mode 2, or reset with RST_MODE = 2 | band search by counting (code at mid-scale, then the nearer neighbour), code search to +-1.5 % with the loop-gain reading (ki_man from the counts at codes 32 and 32 +- 16), refinement to 0.5 % by aligned restarts, then the aligned entry; at most CAL tries attempts, then cal_fail with the ring held |
| count | inside the searches and a monitor reading | replacement paused (sel low), the ring free, dv counted in its own domain and handed over by a toggle handshake |
| acquire, track | after every aligned entry | the PI filter's two gears: acquisition (step ki_man x 2^ki_acq) until the first balanced window of 16 decisions, then tracking (ki_man x 2^ki_trk) |

The aligned entry [R2], edge by edge from the lclk rising edge P0 on which ld falls: the ring is held
and the counter loaded with its terminal state (ld high one cycle), osc_en rises half a period after
P0 while the reference is low, the next reference edge P1 restarts the ring through the mux's b input,
the decisions taken at P1 to P5 are ignored and P6's is the first accepted. Every entry into
replacement takes it: after the searches, after a monitor reading, on a warm start, on relock, on a new
N and on a restart from off.

## Lock and loss of lock

- lock rises after l_cnt consecutive good windows of W = 2^w_log2 accepted decisions: a window is good
  when its late count is within 3W/8 to 5W/8, sel was high at every reference edge, and the integer code
  stayed off its rails. Once locked it holds while each window stays within W/4 to 3W/4.
- lol (STATUS bit 1, sticky until written 1) is set by a window that drops lock, by the integer code at a
  rail, by a reference edge that finds sel low, and, once the loop has settled (a good window ended
  while tracking) or locked, by a one-sided window [R12]. A cold-started loop starts over on such a fault
  (EVENTS relock); a warm-started one raises lol and waits for the host's start.
- The band (the search's in a cold start, the BAND register's in a warm one) is held while the loop
  runs, and only the integral code follows a later change of temperature or supply; a drift over much
  of the stated ranges can take the code to a rail, which is a fault as above.
- Defaults W = 64, l_cnt = 1: a settled loop's false drop is under 1e-5 a window (none in 252,900
  settled windows at the noise budget's detector error and at 1.5 times it), and from warm starts up to
  2.5 taps off the flag rises within 134 to 198 cycles (99th percentile) and holds
  (`python3 model/dloop.py --lockdet --runs 3000`). The loop bench shortens the window to 32 by register
  to keep its transient short (a false drop about 2e-4 a window) and prints that it did.

## Not yet characterised

The replaced edge's spur estimate at tt and ss, step_agreement_wire2 in CI, CI's time and the crossings'
misses: see `signoff/pending`.

## Crossings of the ranges

Each block's shortest bench, run once outside CI at the crossings that the specification's ranges
allow, on the cells of commit 84c9686. ref_rx (lclk), edge_mux (its sel devices), tspc_div (sel's early
fall) and the new sel_ff have changed since; the crossings were not run again on them (`crossings` on
`signoff/pending`).

| case | devices | vdd (V) | temp (C) | rscale | cscale |
|---|---|---|---|---|---|
| ss_cold (slow and cold) | SS | 0.665 | -40 | 1.15 | 1.10 |
| ff_hot_low (fast and hot at low supply) | FF | 0.665 | 125 | 0.85 | 0.90 |
| ss_rcff (passives against transistors) | SS | 0.665 | 125 | 0.85 | 0.90 |
| ff_rcss (passives against transistors) | FF | 0.735 | -40 | 1.15 | 1.10 |

Block decks: `benches/blocks/run.sh benches/blocks/DECK.sp CASE build/h_cross/DECK_CASE` (the cases are
run.sh's corners; `CROSS_OUT=build/h_cross benches/blocks/crossings.sh blocks` runs them all), printout and
CPU time in `build/h_cross/DECK_CASE.out`; the tt, ss and ff columns are the same decks at run.sh's
corners in `build/h_cross/ref/DECK_CORNER`. Line and edge benches: `signoff sim signoff/alom.toml BENCH
--corner ss_0v665_125c --at temp=-40 --at cwire=0.15f --out build/h_cross/BENCH_ss_cold`, and for the
others `--corner ff_0v735_m40c --at temp=125 --at vdd=0.665`, `--corner ss_0v665_125c --at rscale=0.85
--at cscale=0.90`, `--corner ff_0v735_m40c --at rscale=1.15 --at cscale=1.10` (`crossings.sh edge`,
`crossings.sh line`); each run's header.spice carries the values asked for. rscale and cscale reach
only the cells that have ideal R or C (bbpd's input filter, bias, line_stage's band capacitors, the
RDACs and their filters): ref_rx, outbuf, pmux's ideal-level copy and tspc_div read the same at a
passives crossing as at the corner of its devices. The ref_rx, sel_ff and bbpd rows' tt, ss and ff
columns are design runs of this revision's cells (`benches/blocks/run.sh benches/blocks/DECK.sp CORNER
/tmp/h3/final/DECK_CORNER`, sel_ff's in `/tmp/h3/ff_CORNER`): rclk now carries the sampler alone, so the
sampler's flip moved about 2.4 ps earlier against rp, a load that the edge and loop benches never put on
rclk; at the crossings those rows are not run on this revision's cells.

Block decks (bbpd: the flip and clock-to-q part of its deck alone, see below):

| block | figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rcff | ff_rcss |
|---|---|---|---|---|---|---|---|---|
| ref_rx | rclk minus rp, rising (ps), rclk loaded by the sampler alone | -4.26 | -5.88 | -3.22 | not run | not run | not run | not run |
| ref_rx | ref to rp, rising (ps); 20 seeds: sigma of rclk minus rp (ps) | 13.5; 0.35 | 16.8; 0.43 | 11.1; 0.29 | not run | not run | not run | not run |
| ref_rx | lclk minus rp, rising (ps), 6 fF and the sel flop on lclk; 20 seeds: its sigma (ps) | +4.16; 0.39 | +6.44; 0.54 | +2.65; 0.29 | not run | not run | not run | not run |
| sel_ff | setup, worse of d's edges; hold, same (ps) | 8.1; 2.5 | 10.4; 4.3 | 6.4; 1.3 | not run | not run | not run | not run |
| sel_ff | clock-to-q rise, fall (ps); power at 312.5 MHz (uW) | 34.4, 35.9; 0.31 | 47.6, 49.2; 0.30 | 25.5, 26.7; 0.36 | not run | not run | not run | not run |
| outbuf | duty at the ring's swing (%); 20-80 % rise into 20 fF (ps) | 49.8; 9.1 | 49.6; 13.5 | 49.9; 6.4 | 49.8; 10.7 | 49.9; 8.7 | 49.6; 13.5 | 49.9; 6.4 |
| outbuf | ip to op (ps); supply power (uW) | 51.2; 176 | 62.2; 155 | 43.3; 205 | 57.9; 148 | 49.6; 172 | 62.2; 155 | 43.3; 205 |
| pmux | settling to 1 % behind rdac_prop and lpf_prop, worse edge (ns) | 0.145 | 0.166 | 0.137 | 0.157 | 0.175 | 0.192 | 0.117 |
| pmux | mean of a high half-period from the static level (% of a - b) | -1.29 | -1.39 | -1.23 | -1.43 | -1.26 | -1.41 | -1.22 |
| rdac_prop | settling to 1 % after kp 7 to 8, worse half (ns) | 1.94 | 2.66 | 1.40 | **3.14** | 1.53 | 1.81 | 2.10 |
| rdac_prop | error left one reference period (3.2 ns) after it, worse half (%) | 0.09 | 0.43 | 0.03 | **0.94** | 0.05 | 0.05 | 0.10 |
| rdac_int | error at tap 0; at tap 66 (mV; a tap is 9.8 to 10.8 mV) | +0.01; -0.02 | +0.52; -1.16 | 0.00; 0.00 | 0.00; 0.00 | +0.75; -1.17 | +0.51; -1.18 | 0.00; 0.00 |
| rdac_int | lpf_int's poles at tap 32 (MHz) | 14.3, 35.6 | 11.2, 27.8 | 18.9, 47.0 | 11.2, 27.8 | 18.5, 46.2 | 17.8, 44.8 | 11.7, 28.9 |
| rdac_int | lowest first pole over taps 0, 32, 34, 66 (MHz) | 14.0 | 10.9 | 18.4 | 10.6 | 18.2 | 17.0 | 11.5 |
| rdac_int | one-tap step to 1 % (ns); select ripple (uVpp) | 57.1; 253 | 73.2; 149 | 43.4; 456 | 73.5; 144 | 44.3; 402 | 46.1; 368 | 69.9; 180 |
| bbpd | flip from clk's crossing, ring-like ramps (ps) | -1.27 | -1.16 | -1.30 | not run | not run | not run | not run |
| bbpd | flip from rp's crossing (ps) | -5.53 | -7.04 | -4.53 | not run | not run | not run | not run |
| bbpd | clk to q, 1 ps past the flip; 20 ps past (ps) | - | 58.6; 51.2 | - | 51.2; 43.8 | 40.7; 35.6 | 58.5; 51.1 | - |
| tspc_div | least window margin, N = 14 to 16, both windows and after a 50 ns hold (ps; 25 required) | - | - | - | 34.1 | 36.5 | not run (= ss) | not run (= ff) |
| tspc_div | dv period (clock cycles, N = 14 / 15 / 16); top clock (GHz); power at 5 GHz (uW) | - | - | - | 14 / 15 / 16; 9.5; 14.2 | 14 / 15 / 16; 11.25; 18.7 | not run (= ss) | not run (= ff) |

Line and edge benches (rows of the specification and the project; the ss column is the same edge bench
at ss_0v665_125c on the same cells, `build/h_cross/ref/edge_ss`):

| row | limit | ss_cold | ff_hot_low | ss_rcff | ff_rcss | ss |
|---|---|---|---|---|---|---|
| range_low (GHz) | <= 4.3 | 1.71 | 2.88 | 1.88 | no figure: the bench stopped | (CI run: 1.55) |
| range_high (GHz) | >= 5.2 | 6.30 | 9.37 | 6.21 | no figure | (CI run: 5.40) |
| band_overlap (%) | >= 3 | 6.14 | 14.3 | 8.28 | no figure | (CI run: 7.3) |
| edge_offset (ps) | within 1.5 | -0.78 | **-1.51** | no figure: every cycle early; **-2.05** with the ramp 3 ps earlier | no figure: the bench stopped; **+2.07** with the tuning step at 0.5 ps | +0.08 |
| edge_next (ps) | within 1.5 | -0.65 | -0.21 | -1.55 to -1.86 over the ramp; **-1.54** with the ramp earlier | -1.03 (same run) | **-1.70** |
| sel_rise_margin (ps) | >= 20 | 46.3 | 48.9 | 41.8 | 55.3 (same run) | 41.2 |
| sel_fall_margin (ps) | >= 20 | 30.6 | 27.8 | 23.7 | 36.8 (same run) | 23.6 |
| sampler's balance: ring crossing minus rclk (ps) | | -0.32 | -0.79 | above +0.99; +1.92 with the ramp earlier | -4.25 (same run) | -0.59 |
| band, tap at 5.0 GHz | | 1, 18 | 6, 29 | 1, 21 | 8, 39 | 0, 23 |

Runs: `build/h_cross/line_CASE` and `build/h_cross/edge_CASE` (printout in the `.out` beside each).
Two are design runs, outside the bench as committed: at ss_rcff the sampler's balance lay beyond the
ramp's late end (the bench's -3 to +3 ps), so `benches/edge.py` was run on a copy with the ramp from -6
to 0 ps (`build/h_cross/edge_ss_rcff_ramp`, header and cells of `edge_ss_rcff`); at ff_rcss the bench
stopped in its tuning step (below), so it was run on a copy whose tuning runs take a largest step of
0.5 ps instead of 2.5 (`build/h_cross/edge_ff_rcss_tmax05`). The crossings' edge runs used the edge
bench of 84c9686; the ss column and the ramp run used that of 8a4746e, whose sweep is the same, and were
stopped in its new operating-point seeds, after the sweep's figures. Cost: line 21.8 (ss_rcff), 22.8
(ss_cold) and 18.3 (ff_hot_low) core-minutes; edge 3.3 to 3.4 a run, 5.2 with the short step; the block decks
0.1 (outbuf) to 9.2 (tspc_div at ss_cold) core-minutes a run, bbpd's whole deck about 10 (stopped, see
below).

What moved most: the sampler's balance at the passives crossings. bbpd's inputs pass through an ideal
4.4 kohm and 1 fF (its aperture delay), which follow rscale and cscale while its clock path follows the
devices: against ss the flip moved +2.6 ps with ff's R and C (block deck, -0.78 to +1.83 ps from clk's
crossing) and the edge bench's balance +2.5 ps (-0.59 to +1.92), and with ss's R and C on ff devices the
balance fell at -4.25 ps; the replaced edge follows it (slope -0.84 to -0.87), so edge_offset misses at
both passives crossings (-2.05 and +2.07 ps). The second is the receiver and mux path at ff, 125 C and
0.665 V: with no sampler offset the replaced edge would come 2.23 ps early there, against 1.45 at tt
(`build/h_analog/edge_tt2`, same sweep), 1.04 at ss_cold and 0.43 at ss, while ref_rx's rclk-to-rp skew
is the same as at tt (-2.18 ps): edge_offset -1.51 ps, over its limit by 0.01. Everything else stayed
inside the corners' spread or met its limit: the line's range and overlap (least overlap 6.1 % at
ss_cold), tspc_div's windows (34.1 ps and more, dv's period N, the state kept over a 50 ns hold at
125 C on fast devices), rdac_int's levels (at most 1.2 mV off, the hot cases' leakage as at ss) and
lpf_int's poles (10.6 to 20.8 MHz at the first, the RC's spread, the lowest at ss_cold), pmux (settled
within 0.19 ns), outbuf (duty 49.6 to 49.9 %). rdac_prop settles slowest at ss_cold (3.14 ns to 1 %,
0.94 % left after a reference period, against 2.66 ns and 0.43 % at ss): its PMOS taps at -40 C and
0.665 V; kp changes only by register, so no row depends on it. bbpd's clock-to-q 1 ps past the flip is
58.6 ps at ss itself and 51.2 at ss_cold, against the 50 ps the architecture names as nominal; the
decision is read half a reference period later.

Misses (pending, not mended here): edge_offset at ff_hot_low, ss_rcff and ff_rcss; edge_next at
ss_rcff, and at ss itself on these cells (-1.70 ps; CI's -1.31 was on earlier cells). The edge bench at
ff_0v735_m40c itself, like ff_rcss, stops in its tuning step (tune_5, 'timestep too small' at 0.30375
ns on nbias, trap and gear alike; ff_rcss's deck runs with cscale 1.09, or with a largest step of
0.5 ps, and its ring then runs at 5.29 GHz), and the line bench at ff_rcss stops the same way in its
nominal run (0.30125 ns, nbias; `build/h_cross/line_ff_rcss`, 2.1 core-minutes): the kit model's step
collapse in the benches, not the circuit (Design failures, "Crossings of the ranges").

Not run: the line bench at ff_rcss with a shorter step (a copy as for the edge bench did not fit in
the time), so the line's rows there have no figure; the edge bench at ff on these cells through to its
figures (it stops as above); bbpd's whole deck at any case (its 10 mismatch seeds,
about 10 core-minutes a run: the runs at ss_cold and ff_hot_low were stopped after the flip and
clock-to-q part, whose figures are read from their run.log), so the bbpd rows of ss_cold and
ff_hot_low are from that part, and those of ss and ss_rcff from the deck cut to it (the coarse sweep,
the other ramps and the seeds left out; `build/h_cross/diag/bbpd_off_CASE/run.sp` holds the deck);
bbpd at tt, ff and ff_rcss; tspc_div at tt, ss and ff (it has no R or C of the kit, so its passives
crossings are its ss and ff); the loop, model and ripple benches at the crossings.

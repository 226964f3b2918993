# Alom behavioural loop: the ideal stand-ins

The loop is closed first on behavioural blocks, with the real logic (the RTL through d_cosim)
driving them; the blocks are then swapped for their transistor cells one at a time. Each file of `standin/` holds one `.subckt` with exactly the name and ports of the block it
stands in for, so a bench that `.include`s it ahead of the cells makes ngspice keep it (ngspice keeps a
subcircuit's first definition and warns "redefinition of .subckt ..., ignored" for the later one):
`python3 benches/loop.py --standin all` or `--standin line,bbpd`. Polarities are those of
`docs/interfaces.md`. Every XSPICE gate and bridge has its delays and loads set (the default is 1 ns);
inputs are read at vdd/2 and digital outputs leave through dac_bridges, 0..vdd with 5 ps edges.

No stand-in is a circuit: none draws supply current except the two RDAC strings (kept for the power
meter), and none has noise or mismatch.

## line: `rp rn sel en vti vtp b0 b1 b2 b3 nbias ap an k1p k1n k2p k2n vdd vss`

(`ring_phase.va` also has the model bench's inputs ld, n0, n1, ren, fx and outputs selo, dv, apg, below
under "The fitted model"; the stand-in ties the inputs to vss and leaves the outputs open, with
`fitted = 0` and `divider = 0`.)

Stands in for `parents/line.sp` (edge_mux and three line_stage). The ring is `ring_phase.va`, a
phase integrator; XSPICE logic makes the mux's hold. The bench compiles `model/ring_phase.va` with
OpenVAF into its own run folder and loads it with `pre_osdi` (absolute path) ahead of the stand-in.

Phase `ph` in cycles; `ap` rises at every integer of `ph`:

    d ph/dt = f = fb(band) (1 + kti (vti - vdd/2) + kvtp kti (vtp - vdd/2))
    fb(band) = f_hi (f_lo / f_hi)^(band/15),  band = b0 + 2 b1 + 4 b2 + 8 b3
    kti = span / ((66/68) vdd)

| parameter | value | meaning |
|---|---|---|
| f_hi, f_lo | 7.2 GHz, 3.2 GHz | band 0 and band 15 at vti = vtp = vdd/2 (plan: tt band centres 3.2 to 7.2 GHz), geometric between |
| span | 0.13 | f moves by 13 % of fb from the integral string's tap 0 (vdd/68) to tap 66 (67/68 vdd): about 10 MHz a code near 5 GHz |
| kvtp | 0.1 | vtp's gain is 1/10 of vti's |
| t_edge | 5 ps | 10-90 % edge of every output |

These are the plan's first-cut figures, not the transistor line's: the line bench's measured tuning
surface replaces them (a fit per corner) once it exists.

Outputs keep the transistor ring's phases (each of the four stages is an eighth of the period):
`ap` high for frac(ph) in (0, 1/2) (stage 3), `k1p` in (-1/4, 1/4) (stage 1: the counter's clock and
the sel window), `k2p` in (3/8, 7/8) (stage 2: the output buffer's input), `an`, `k1n`, `k2n` the
complements. Each is `vdd (1 + tanh(k s))/2` with `s` the sine of the phase that crosses zero at the
edge, and `k` set from f for a 5 ps edge: an edge's instant is exact, not tied to a time step.

The mux. The ring's `yp` rises at ph = n + 1/8 (the mux is one eighth after `ap`).

- Hold (`en` = 0): `yp` cannot rise, so ph stops at n + 1/8 (`ap` high, `k1p` high, `k2p` low: the
  transistor ring's held state), by a one-sided clamp, `d ph/dt -= (ph - n - 1/8)/tau_clamp` past it
  (tau_clamp = 2 ps; ph waits 0.01 cycle past n + 1/8). The DC point is this held state.
- `en` counts as risen only after `rp` has been low with `en` high (an XSPICE latch open while `rp` is
  low), so the first rising edge of the selected input after `en` rises restarts the ring.
- Replacement (`sel` = 1, not held): a timer `tc` counts the ring's own cycles since `rp` rose
  through vdd/2 (`d tc/dt = f g(rp)`, `g` a logistic about vdd/2, `tc` cleared while `rp` is below
  0.2 vdd). Until `tc` reaches 1/8 the ring cannot pass n + 1/8 (an early ring waits there); from
  then on, while `rp` stays high, ph is pulled onto `n + tc` (`tau_pull` = 2 ps; a late ring jumps
  forward), so the ring's phase 0 lands on `rp`'s mid-swing crossing. (The pull is gated by `rp` high:
  `tc` needs some 50 ps to clear after `rp` falls, and a release in that time must not pull.) The
  target is a ramp of the ring's own slope, so the restarted phase does not depend on when the pull
  starts or on the time step. n = round(ph).
- `ap` in the replaced cycle is the ring's own edge (the pull acts only after `tc` = 1/8), so the
  sampler sees the ring's own early or late edge, as in the transistor ring.
- The replacement's memory (`memory` = m, 0 in the stand-in): the transistor ring's later stages
  still hold part of its own error when the mux restarts it, so the next period moves by m of that error
  (a plant pole at z = m). The model keeps q, the phase by which the ring's own edge led `rp`'s crossing:
  `ph - n - tc` for a late ring, plus `ex` for an early one (`ex` integrates the phase the sel clamp takes
  from the ring, so `ph + ex` runs on at f while it waits; cleared while sel is low). `mh` tracks q while
  `rp` is high, until `tc` reaches 0.11 (the pull starts at 1/8; `tau_mh` = 2 ps), and holds it through the
  pull, whose target becomes
  `n + tc + m mh`. A q beyond a fifth of a cycle (the first restart after a hold, when the ring has waited
  since `en` rose) is not an edge's error and is not kept.

Check of the memory (a scratch deck of the fitted ring alone, divider 1, every band at 5.001 or 4.999 GHz,
N = 16, a reference of 3.2 ns periods with one edge 2 ps late, crossings at a 0.5 ps step): with m = 0
the ring's own edge sits 0.636 ps off the reference every cycle and takes the late edge in one cycle
(+1.363 ps, then back); with m = 0.2 it sits 0.794 ps off (0.636/(1 - m) for m = 0.199), and the edge
after the late one reads +0.791 ps, then -0.481, -0.730, -0.781 (each m e + e0 with m 0.195 to 0.200);
a slow ring reads the same mirrored. (With mh tracking until the pull itself began, the pull leaked into
it and the memory read 0.19.)

Numerical choices: `ph` and `tc` are integrators of 1 nF scale (so the truncation-error control holds
`tc` to about 1e-4 cycle); both have a 1 /s leak to their rest values so the DC point exists (4 ppm of
f at 20 000 cycles); `tau_pull`, `tau_clamp` >= half the largest time step (4 ps in the loop bench),
so trapezoidal integration does not ring. OpenVAF is continuous-time only: no cross, timer,
transition, idtmod or absdelay is used; `$abstime > 0` only switches the integration on after the DC
point.

Leaves out: the line's supply current (power_line reads 0), noise and jitter, mismatch, the mux's and
stages' own delays as absolute times (each stage is T/8 at every frequency), duty-cycle error, the
frequency's dependence on nbias, rn (unused), and the mux's behaviour when `sel` rises after the
reference edge (the transistor mux passes `rp`'s level at once; the model places phase 0 at the
reference's crossing).

## tspc_div: `ckp ckn n0 n1 en ld sel dv vdd vss`

Ideal XSPICE counter. A 4-bit count c steps on `ckp`'s falling edge (so it is steady over every high
phase of `ckp`) and wraps from the terminal state T = N - 1 to 0:

    N = 14 + {n1,n0} (code 11 also 16):  T = 1 1 (n0|n1) (!n0|n1)
    next c = (c == T) ? 0 : c + 1;   ld = 1 loads T at once (asynchronous set and reset)
    sel = ckp & (c == T) & en;       dv = c3 (one rising edge every N line cycles)

`sel` is thus high over `k1p`'s high phase around every Nth rising edge of `ap`, and stays high while
the ring is held after a load. Gate delays 1 ps, flip-flops 4 ps. Leaves out the TSPC's timing spread,
its maximum frequency and its power.

## bbpd: `clk dp dn q qb vdd vss`

Ideal sampler: `q` = 1 when `dp` is below vdd/2 at `clk`'s rising crossing of vdd/2 (ring late),
else 0; `qb` = !`q`; held until the next rising edge; clk-to-q about 20 ps. The decision is timed in
analog: two timers count from each input's mid-swing crossing (logistic gates odd about vdd/2, so on a
straight or symmetric edge the gate's area equals the time since the crossing), each cleared while its
input is low, `d t/dt = g (1 - t)/1 ns`. Once `clk` has risen, `dp`'s timer is ahead exactly when `dp`
rose first and is still high; an adc_bridge reads the comparison only after it has settled (the
flip-flop's clock is `clk` delayed 7 ps). Its resolution is about 10 fs, whatever the time step. `dn`
is unused. `dp`'s timer is cleared in 5 ps (the ring's low half period is 100 ps), `clk`'s in 50 ps (its
low half is 1.6 ns; a 5 ps clear set the behavioural loop's time step at every falling clock edge).
Leaves out metastability, the StrongARM's offset, noise and kickback.

## ref_rx: `ref rp rn rclk lclk vdd vss`

Ideal buffers with equal (zero) delays: `rp` = `ref`, `rn` = vdd - `ref`, `rclk` = `lclk` = `ref`; 1 fF
input. Leaves out delay, edge sharpening, the rp-to-rclk and rp-to-lclk skews and power.

## sel_ff: `d ck q vdd vss`

An XSPICE flop on `ck`'s rising edge (threshold vdd/2): clock-to-q 34.4 ps rising and 35.9 ps falling, as
the transistor cell's at tt. Leaves out setup and hold (8.1 and 2.5 ps at tt), metastability and power.

## outbuf: `ip in op on vdd vss`

Ideal buffer: `op` = `ip`, `on` = `in`, 0.1 fF inputs. Leaves out delay, edge shaping, duty
correction and power.

## rdac_int: `s0 .. s66 out vdd vss`

One-hot tap selector, one ideal switch a tap (threshold vdd/2, 5 % of vdd of hysteresis either side)
from an ideal tap voltage (a VCVS of vdd): `I(out) = sum_k [s_k] (vdd (k+1)/68 - V(out)) / R_out`. (A
single B-source of 67 logistic terms, as first written, cost 68 x 67 tanh a Newton iteration, since
ngspice differentiates it with respect to every node it reads: 2.2 s of one core a simulated
nanosecond of the whole stand-in loop at tt; the switches cost almost nothing.) R_out = 8.3 kohm x
rscale, the string's Thevenin resistance at the centre taps plus the switch at tt, as `cells/lpf_int.sp`
counts it in its first pole (its fall towards the end taps is left out). No select high: `out` floats
(1 Gohm to vdd/2 keeps the DC point defined); two high: their mean. A 17 kohm x rscale resistor draws
the string's current for the power meter.

## rdac_prop: `up0 .. up15 dn0 .. dn15 oup odn vdd vss`

Two one-hot selectors of switches, as rdac_int: `oup` to vdd (113 + k)/225 for `up_k`, `odn` to
vdd (112 - k)/225 for `dn_k`, each through 4.6 kohm x rscale (as `cells/lpf_prop.sp` counts it);
floating and mean as rdac_int; a 13.5 kohm x rscale resistor draws the string's current.

## pmux: `a b s out vdd vss`

Ideal switch, an ideal voltage source: `out = b + (a - b) g(s)`, `g` a logistic 10 mV wide about
vdd/2: `a` when `s` is high. Leaves out on-resistance, charge injection and the load on `a`, `b`.

## bias: `nbias vdd vss`

A fixed voltage, `.param nbias_v` (default 0.435 V): the gate voltage of a diode-connected 2-fin,
L = 40 nm nmos_lvt at 20 uA, 0.435 V at tt (0.7 V, 25 C), 0.471 V at ss (0.665 V, 125 C), 0.405 V at
ff (0.735 V, -40 C). Set `nbias_v` for another corner. Leaves out start-up, supply and temperature
tracking within a run, and the bias current.

## lpf_int, lpf_prop

No stand-in: the cells are ideal RC already.

## The fitted model: the model bench (`benches/model.py`)

The bench (signoff's `model`, rows lock_time, bandwidth, peaking and the monitor rows) measures the
line at its corner, fits `ring_phase.va` to it and closes the loop on the fitted ring with the real logic.
What it runs differs from the stand-ins above in four ways, each for speed (the loop of the stand-ins
above costs about 0.6 s of one core a simulated nanosecond; a cold start is 5 us):

- The fitted surface (`fitted = 1`): each band's frequency is a polynomial in x = vti - vdd/2 (parameters
  `cK_0 .. cK_5`, Hz, K the band; the highest degree up to 5 and the band's points less one whose curve
  rises over every tap), least-squares fitted to free-running transistor lines
  (`benches/linetune.py`'s deck: the ring loaded by the counter, sampler, output buffer and mux it drives)
  at taps 0, 33, 66 of every band, 16 and 50 of the bands that reach N f_ref, and 4 taps either side of
  each N's lock point; vtp moves f by `kvtp` times vti's local slope (`kvtp` measured at the band and tap
  nearest 5.0 GHz, vtp at the proportional string's two ends). Bands mix by the product of the bits'
  logistic levels, exact at logic levels. The fit is written into the run folder as `line_fit.sp`. A
  free run that stops on a collapsed time step (the loaded line's start at ff) is run again at a largest
  step of 2.0, 1.6, then 1.2 ps.
- The counter inside the ring (`divider = 1`): tspc_div's count is a function of the phase since the
  load, c = (T + floor(ph - n_h + 3/4)) mod N, n_h held by a sample-and-hold of round(ph) while `ld` is
  high, so sel, dv and the sampler's input (`apg`: ap only over the Nth cycle, where the reference's
  edge can fall once the searches are done) are smooth periodic functions of ph, and no output toggles
  at the ring's rate: the time step is set by the reference's edges (up to 200 ps between them, about
  130 points a reference cycle). The ring's own outputs are held low. N is read from n0, n1; a change
  of N while the ring runs is not modelled.
- The RDACs take the logic's tap index: `benches/model_cosim.sv` (the RTL's wrapper for this bench)
  leaves int_sel, up_sel and dn_sel as binary indices, and the deck drives each filter from the ideal
  string's tap voltage through the stand-ins' R_out (one bridged bit costs the simulator at every step;
  99 one-hot bits became 15). The bits change at one logic event and ramp together, so the drive moves
  linearly from tap to tap.
- Noise, fixed seeds: each reference cycle the ring's frequency takes a new random share (`fx`:
  the noise budget's N-period ring error at the bench's corner, the white period noise of N periods and
  the slow part above the loop's bandwidth: 1.39, 1.44 and 1.49 ps at N = 14, 15, 16 at tt), and each
  reference edge a random time offset (the budget's rp and rclk paths and the sampler's kT/C as detector
  error, 0.15 ps at tt, over sqrt(2) an edge, since a cycle's error holds two edges). model/noise.py
  runs first in the bench at its corner (about 5 core-minutes), at the 5.0 GHz band and tap, the
  register reset gains and the measured memory, and prints these as `det_ring_nNN_ps` and `det_ref_ps`.
- The replacement's memory (`memory`, above): read in the same run on the edge deck at the 5.0 GHz band
  and tap (benches/edge.py, `replaced_ring`, about 2.3 core-minutes), with the replaced ring's own gain a
  tap there, which the bench prints beside the fit's (`replaced_mhz_per_tap`, `model_mhz_per_tap`,
  `gain_ratio`).

The deck (`benches/modeldeck.py`) keeps ref_rx, bbpd and pmux as the stand-ins above and lpf_int,
lpf_prop as the cells; the bias and outbuf are not in it. The detector's error (the ring's Nth edge at
the sampler's input against rclk, ps) is integrated inside the sel window and read once a reference
cycle. The script (in the wrapper): cold start out of reset (alom_regs' reset mode cold), the lock flag's
rise, HOLD cycles of lock (the error's rms there is the loop's own jitter, the Kbb of L(z)), a
monitor reading in the three band-0 runs (N = 14 locked, N = 15 1 % fast, N = 16 1 % slow: fx is offset
while the count runs), then a 2 % frequency
step that the loop cannot follow within a lock window, so the in-lock flag must fall.

Leaves out, beyond the stand-ins' own: the bias's start-up (the plan's 0.1 us is added to the lock
time), the detector's static offset (the edge bench's figure; it moves the lock point, not the lock
time or the loop's gain), the RDAC's output resistance at the end taps, the line's dependence on
anything but band, vti and vtp.

The give-up case: one more cold start at N = 16 from band 0 whose reference is so fast that N f_ref lies
10 % above the fitted band 0's top tap (`calfail_f_ref_mhz`, `calfail_band0_top_ghz`), with the same
noise; the logic's three attempts each end on the code search's limit, and the wrapper's `cal_fail` event
ends the script. The bench prints `calfail_cycles` and `calfail_us` (from time 0 to the status),
`calfail_tries`, and `calfail_misses`: 0 when the status rose with lock low and lol high and no lock flag
before it, else 1; a run without the event fails the bench.

The monitor's margin: after each monitor reading the wrapper prints `mon_margin` (the counts the reading
may move towards the flag's edge and keep its flag: |count - MONREF| - tol when flagged, tol - 1 -
|count - MONREF| when not); the bench prints each case's and `mon_margin_min`, the least.

Printed (`name = number`): the fit's figures (`fit_points`, `fit_rms_mhz_max`, `vtp_ratio`, each N's band,
tap and MHz a tap), the memory and the replaced ring's and model's gain a tap (`memory`,
`replaced_mhz_per_tap`, `model_mhz_per_tap`, `gain_ratio`), the injected errors (`nNN_inject_ring_ps`,
`inject_ref_ps`), each case's lock time, band, imbalance fall and monitor reading, `lock_time_us` (worst;
the model's time from supply-on to the lock flag plus the bias's 0.1 us start-up, which the stand-in
bias does not model), `mon_count_err`, `mon_flag_misses`, `mon_inlock_misses`, `mon_margin_min`, the
give-up case's figures, each N's `sigma_ps` and `kbb_per_ps`, each case's mantissa, P and bandwidth,
`bw_mhz` (the N with the least margin to 3 to 8 MHz), `bw_min_mhz`, `bw_max_mhz`, `peaking_db` (worst),
the budget's `rj_ps` and its parts, and `model_core_minutes`. The bench exits non-zero when a run fails,
stops early or prints no event that a figure needs.

Cost and figures: `signoff sim signoff/alom.toml model --corner CORNER --at cwire=0.15f --out
build/h_model2/model_tt` (and `model_ss`, `model_ff`; this revision's cells and logic, register reset
values ki_man 6, ki_acq 5, ki_trk 3, kp 1, target 39, W 64, L 1, monitor centre 1023, tol 6), then one
ngspice process at a time. The bench now runs up to three at a time (`PARALLEL`: the tuning points split
three ways, the replaced ring's two runs, the noise budget's decks and the seven cases side by side), with
every figure unchanged to its printed digits at tt, ss and ff and its wall time 6.4 to 7.5 minutes against
14.7 to 15.5 (design runs `/tmp/h5/base_*` and `/tmp/h5/par_*`):

| figure | tt_0v70_25c | ss_0v665_125c |
|---|---|---|
| lock_time_us (worst case) | 4.33 (N 16) | 4.65 (N 16) |
| bw_mhz (N 14 / 15 / 16) | 5.35 / 4.84 / 5.02 | 5.03 / 4.64 / 5.28 |
| peaking_db | 0.00 / 0.00 / 0.00 | 0.00 / 0.00 / 0.00 |
| sigma_ps at the detector (N 14 / 15 / 16) | 1.56, 1.70, 1.61 | 1.68, 1.75, 1.67 |
| Kbb, /ps (N 14 / 15 / 16) | 0.512, 0.470, 0.496 | 0.476, 0.457, 0.478 |
| ki_man the runs' calibration chose (dcnt) | 7 (4, 5); 6 (6); 6 (7) | 6 (7); 6 (6); 6 (7) |
| injected: ring's N-period error (N 14 / 15 / 16), reference path | 1.39 / 1.44 / 1.49 ps, 0.151 ps | 1.45 / 1.50 / 1.56 ps, 0.188 ps |
| memory, replaced ring's gain, model's gain, ratio | 0.167; 22.5 and 22.4 MHz a tap; 0.998 | 0.189; 23.2 and 23.8; 1.026 |
| monitor: locked, +1 %, -1 % | 1024, 1035 (flag), 1014 (flag) | 1024, 1034 (flag), 1014 (flag) |
| mon_margin_min (counts) | 3 (the -1 % reading) | 3 (the -1 % reading) |
| give-up: f_ref, band 0's top, cycles, us, tries, misses | 587.5 MHz, 8.55 GHz, 3679, 6.26, 3, 0 | 389.0 MHz, 5.66 GHz, 3678, 9.46, 3, 0 |
| rj_ps (noise budget, at the memory) | 0.744 (ring 0.43, MASH 0.17) | 0.807 (ring 0.62, MASH 0.13) |
| model_core_minutes | 17.9 (4.7 the noise budget, 1.3 the give-up) | 19.1 (4.7, 1.3) |

Every in-lock case held: the flag stayed up over the 256 cycles of lock and the monitor reading, and fell
63 to 69 cycles after the 2 % step. The -1 % reading has the least margin, 3 counts: 1014 against the
centre 1023 is 9 off, 3 past the tolerance of 6. The noise budget's line decks now carry the cells the
line drives instead of capacitor estimates: at tt rj_ps rose from 0.700 to 0.744 ps and the injected ring
error from 1.39 to 1.49 ps at N = 16, and the budget's cost from 2.3 to 4.7 core-minutes. A cubic a band
(the fit before the revision with the memory) read the slope at the lock points 6 to 15 % low (20.8
against 22.6 MHz a tap at N = 16, run build/h_model/model_tt2): the tuning curve's slope peaks near the
middle taps and falls fast above them, which a polynomial of degree 5 through the lock bands' seven
points follows (0.9 MHz rms).

## The linearised loop

The bench's bandwidth and peaking are those of L(z) (The loop, "Loop design"; benches/modelmeas.py,
`loop_gain`) at each run's lock point: the fit's slope there, the mantissa that the run's calibration
chose (from the run's event, or, where the wrapper does not print it, the calibration's rule on the fit's
counts, which the bench says), the register reset exponent and kp, d = 3, the memory as a plant pole,
lpf_int's cycle mean with the RDAC's centre-tap resistance (R and C read from the cells at the corner's
rscale and cscale; lpf_prop's 370 MHz pole is left out), and Kbb = sqrt(2/pi)/sigma at the detector
error read over HOLD cycles of lock in the two runs of each N. Not yet done: the linear figure held
against the model's own small-step response.

## The discrete-time loop: `dloop.py`

Not a stand-in: one step a reference cycle of the bang-bang loop as wired (d = 3, lpf_int's cycle mean,
the memory, the proportional path, alom_dlf's mantissa steps and balanced-window gear, alom_lockdet), with
the noise budget's detector error, for the lock detector's window and count and the acquisition gain
(`python3 model/dloop.py --lockdet --acquire --runs 3000`; The loop, "Lock detector"). It reads the
register reset gains from rtl/alom_logic.sv.

It has no band or code search and no MASH; the fitted model stands for the rows.

    own[k]   = m own[k-1] - G (v[k-1] - v0) - Gp (2 kp + 1)/2 b[k-1] + n_ring[k]   ring's own Nth edge (ps, + late)
    e[k]     = own[k] + n_ref[k]                              the sampler's error
    b[k]     = sign(e[k])                                     decision; the proportional path acts at k + 1
    c[k+1]   = c[k] + b[k] ki_man 2^ki / 4096                 integral code in taps, accepted decisions only
    v[k]     = mean over cycle k of lpf_int driven by c[k-1]  int_sel registered at k + 1: d = 3
ki is ki_acq until a gear window of GEAR_W accepted decisions is balanced (its late count within
3W/8 .. 5W/8), then ki_trk (alom_dlf). m is the replacement's memory. The lock detector is alom_lockdet's.

`--lockdet`: false drops a window of the settled loop and the flag's rise from warm starts, with the
detector's error of the noise budget; `--acquire`: the flag's rise from warm-start errors (taps) at each
ki_acq and lock window.

## The gains: `loopdesign.py`

The sweep of L(z) that chose the tracking exponent, kp and the calibration's target (The loop, "Loop
design"): `python3 model/loopdesign.py` over exponents and kp, `--target 37` for one target, `--table`
for each corner at its own RC.

## The noise budget: `noise.py`

Random jitter from 10 kHz to 100 MHz at 5.0 GHz (row random_jitter, figure rj_ps).

At one corner it runs its own short transistor decks on the cells it is handed ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST), measures from them what the budget needs, and carries every source through the MDLL
to the output's phase noise. Units are SI throughout (s, C, A, V, Hz); PSDs are one-sided unless
called two-sided. What each deck is, and the equations:

1. The ring's impulse sensitivity (ISF). A small charge q put on net j of the free-running line at
   phase phi of its period shifts every later edge by

       dt = h_j(phi) q                        h_j in s/C; Hajimiri and Lee's Gamma_j = 2 pi f0 q_max h_j

   One transient of the line (parents/line.sp: edge_mux and three line_stage, the bias cell, loaded as
   the line bench loads it: benches/linetune.py's `loads`, the real ref_rx with the reference held low,
   tspc_div counting at N = 16 with its en low, bbpd, outbuf into 20 fF a side, the wire load) carries P = 16 kicks on each net of RING_NETS (each stage's op, on
   and tail node tl; the mux's yp, yn, xa, wa): 0.1 fC triangles 2 ps wide (0.05 fC on the mux's
   first gates), 1.5 T + T/P apart, so a net's kicks fall on P phases 9/P apart; the nets are split
   over two decks, run one after the other. A kick's step is read by least squares over the crossings of the
   ring's four pairs (ap/an, k1, k2, yp/yn, rising and falling): one period, one phase for each kind
   of crossing and one offset for each gap between kicks, with crossings less than SETTLE after a
   kick left out (the ring's amplitude settles within about 150 ps). Its phase is read the same way,
   from the fitted ap/an rising crossings just before it.

2. Device noise at the cycle's bias points (.noise, no KLU). At P_N = 64 points of one nominal
   period every net is held by an ideal source at its voltage there, each transistor's drain
   current passes through its own meter, and the meters' currents are summed (F sources) into one
   1 ohm output: one .noise per bias point gives each device's drain-current noise separately
   (ngspice's per-device summary), one .ac its transconductance from a control net (nbias). Per
   device and point: S(phi, f) = S_w(phi) + A(phi)/f (A^2/Hz), fitted from 1 kHz to 10 GHz.

3. The ring's period noise. A device from net d to net s takes its current out of d and into s:
   w(phi) = h_s(phi) - h_d(phi) (a net not kicked counts as insensitive: the supplies, the ideal
   sources, and the nets named under "left out" below). Per period (T = 1/f0):

       white:    sigma_tau^2 = sum_dev int_0^T w^2 S_w / 2 dt                  (independent each period)
       flicker:  tau_fl = sum_dev c_dev n_dev,  c_dev = int_0^T w sqrt(A) dt,  S_n = 1/f
                 -> S_tau(f) = sum_dev c_dev^2 / f
       nbias:    h_nb(phi) = sum over devices gated by nbias of w gm;  white sigma^2 += int h_nb^2 S_nb,w/2 dt,
                 slow S_tau += K_nb^2 A_nb/f, K_nb = dT/dV(nbias) measured (a free run with 1 uA into nbias)
       vti, vtp: slow, S_tau += K_vti^2 S_vti(f) + K_vtp^2 S_vtp(f) below f_ref/2 (.noise of rdac_int and
                 lpf_int, of rdac_prop, lpf_prop and pmux, with the line's gates as load), the rest above
                 f_ref/2 counted as white; K_vti, K_vtp = dT/dV from free runs 1 and 8 taps off.
   Hajimiri, Limotyrakis and Lee, "Jitter and phase noise in ring oscillators", IEEE JSSC 34(6), 1999.

4. The reference path and the buffer: driven circuits, each edge on its own. ref_rx (50 ohm, 20 ps
   edges; a held edge_mux's b inputs on rp and rn, rclk's load a 3 fF estimate of the sampler's clock
   and the logic) and outbuf (driven by the ring's own k2p/k2n waveform, 20 fF a side) run with one kick an
   edge at offsets over the edge's window; h is the shift of rp-rn's rising crossing (r), rclk's (c)
   and outp-outn's rising crossing beyond its input's (o). Per edge: white covariance
   Sigma_ab = sum_dev int w_a w_b S_w/2 dt, flicker M_ab = sum_dev c_a c_b (/f); the 50 ohm source
   adds its current 4kT/R into net ref. The detector's own noise is the kT/C of the bbpd's input RC
   (two sides) over the slope of ap-an at its crossing; its StrongARM's devices are left out.

5. MASH 1-1 (alom_mash11, LSB dither): y = x + (1 - z^-1)^2 e2, e2 uniform over one tap:
   S_m(f) = (1/12)/f_ref |1 - z^-1|^4 taps^2/Hz, two-sided. The tap moves vti by vdd/68 through the
   RDAC's output resistance and lpf_int: F(s) = 1/((1 + s/p1)(1 + s/p2)), poles fitted to the cell's
   .ac at the operating tap, held over each reference period and read as the output's mean over it: F(z).

6. The MDLL. Output edge n = kN + p (p = 0 .. N-1; edge kN is the one the mux passes), U[k] the
   line's N-period change from the control over cycle k, tau the ring's period noise:

       x[kN+p] = r[k] + m y[k] + sum_{q=1..p} tau[kN+q] + (p/N) U[k] + o[kN+p]
       y[k+1]  = r[k] + m y[k] + sum_{q=1..N} tau[kN+q] + U[k] - r[k+1]     the ring's own Nth edge against rp
       e[k+1]  = y[k+1] + r[k+1] - c[k+1] + n_d[k+1]                         (+: the ring is late)
       b[k]    = sign(e[k]) = K_bb e[k] + w[k],   K_bb = E[b e]/E[e^2] (Bussgang; sqrt(2/pi)/sigma_e)
       U[k]    = -A(z) b[k] - G F(z) m[k],   A(z) = K_p + G beta z^(1-D) F(z)/(1 - z^-1)
       L(z)    = z^-1 K_bb A(z)/(1 - m z^-1),   H = L/(1 + L)

   G = N K_vti vdd/68 (per tap), K_p = N K_vtp vdd/225 (2 kp + 1)/2 (pmux's two halves), beta =
   ki_man 2^ki/4096, D = 3 (rtl/alom_logic.sv: the decision accumulated at the next edge, int_sel
   registered once), m the replacement's memory (a restart keeps m of the ring's own error). The ring's
   phase error is reset at every Nth edge (realignment: the ring's noise is high-passed, the
   reference's and the detector's low-passed by the loop): Ye, Jansson and Galton, "A multiple-
   crystal interface PLL with VCO realignment to reduce phase noise", IEEE JSSC 37(12), 2002;
   Farjad-Rad et al., "A low-power multiplying DLL for low-jitter multigigabit clock generation in
   highly integrated digital chips", IEEE JSSC 37(12), 2002. The bang-bang detector's
   linearisation: Da Dalt, IEEE TCAS-I 52(1), 2005.

   The output is periodically time-varying; its time-averaged spectrum (derived here, and checked
   against a time-domain run of the same equations in tests/test_noise.py), for a reference-rate source
   s with x[kN+p] = alpha_p(z) s[k] (z = exp(j 2 pi f/f_ref), f_out = N f_ref, S two-sided):

       S_x(f) = |Phi(f)|^2 S_s(f),   Phi(f) = (1/N) sum_p exp(-j 2 pi f p/f_out) alpha_p(z)

       with K = m/((z - m)(1 + L)), the memory's carry of a unit N-period change into the next cycle:
       r:      alpha_p = (1 - m)(1 - (p/N) H + K)     c: m H + (p/N)(z - m) H     n_d: -(c's)
       w:      alpha_p = -A ((p/N)/(1 + L) + K)
       slow period offset (per period, flicker, vti, vtp, nbias): alpha_p = p/(1 + L) + N K
       MASH (taps):  alpha_p = G F(z) ((p/N)/(1 + L) + K)
       white period noise (variance sigma^2 each period), each q = 1..N on its own:
               S_x = sigma^2/f_ref sum_q |Phi_q|^2,  Phi_q = (1/N) sum_{p>=q} e^(-j2pi f p/f_out) - H P1 + K P0,
               P0 = (1/N) sum_p e^(-j 2 pi f p/f_out),  P1 = (1/N) sum_p (p/N) e^(-j 2 pi f p/f_out)
       buffer: S_x += sigma_o^2/f_out + c_o^2/(2 f)

   Phase noise L(f) = (2 pi f_out)^2 S_x(f) (dBc/Hz); rms jitter over [f1, f2] = sqrt(2 int S_x df).
   K_bb and the spectrum of w come from a time-domain run of the same loop with sign() itself (the
   real MASH, the measured noise as seeded sequences; SIM_CYCLES reference cycles, seed 1), whose own
   output jitter is rj_sim_ps. The figure rj_ps is the larger of that and the sources' rss.

What is left out (each small against the limit; none is carried in the figures): the reference generator's own
phase noise (the specification gives 50 ohm and 20 ps edges, not a phase noise), the mux's b path
on the replaced edge, the StrongARM's own devices, supply noise, and the noise of devices whose both
channel nets were not kicked (stack nodes inside the mux's gates, the band switches' and tuning
loads' nets; a kick at stage 2's band net x2p moved the ring by 10 to 15 % of a kick at op, design
run of this module's first version).

    budget(header, netlist, folder, vdd, band=4, tap=30.57, ...) -> dict of figures and curves
    python3 model/noise.py [--band B --tap T] [--gains MAN KI KP] [--memory M] [--dir FOLDER]  ($SIGNOFF_* set)
    python3 model/noise.py --measured FOLDER/noise/measured.json [--gains MAN KI KP] [--memory M]  (the loop only)
print `name = number` lines (rj_ps, each source's rj_*_ps, noise_core_minutes and what they rest on),
kept with phase_noise.csv and phase_noise_sim.csv in FOLDER/noise (docs/gen/plot_noise.py plots them).

# Alom behavioural loop: the ideal stand-ins

The plan closes the loop first on behavioural blocks, with the real logic (the RTL through d_cosim)
driving them, then swaps the blocks for their transistor cells one at a time (Alom architecture,
"Model"). Each file of `standin/` holds one `.subckt` with exactly the name and ports of the block it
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
- The replacement's memory (`memory` = m, 0 in the stand-in) [R14]: the transistor ring's later stages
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

## ref_rx: `ref rp rn rclk vdd vss`

Ideal buffers with equal (zero) delays: `rp` = `ref`, `rn` = vdd - `ref`, `rclk` = `ref`; 1 fF input.
Leaves out delay, edge sharpening, the rp-to-rclk skew and power.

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
  logistic levels, exact at logic levels. The fit is written into the run folder as `line_fit.sp`.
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
- Noise, fixed seeds [R17]: each reference cycle the ring's frequency takes a new random share (`fx`:
  the noise budget's N-period ring error at the bench's corner, the white period noise of N periods and
  the slow part above the loop's bandwidth: 1.29, 1.34 and 1.39 ps at N = 14, 15, 16 at tt), and each
  reference edge a random time offset (the budget's rp and rclk paths and the sampler's kT/C as detector
  error, 0.15 ps at tt, over sqrt(2) an edge, since a cycle's error holds two edges). model/noise.py
  runs first in the bench at its corner (about 2 core-minutes), at the 5.0 GHz band and tap, the
  register reset gains and the measured memory, and prints these as `det_ring_nNN_ps` and `det_ref_ps`.
- The replacement's memory (`memory`, above): read in the same run on the edge deck at the 5.0 GHz band
  and tap (benches/edge.py, `replaced_ring`, about 2.3 core-minutes), with the replaced ring's own gain a
  tap there, which the bench prints beside the fit's (`replaced_mhz_per_tap`, `model_mhz_per_tap`,
  `gain_ratio`) [R14].

The deck (`benches/modeldeck.py`) keeps ref_rx, bbpd and pmux as the stand-ins above and lpf_int,
lpf_prop as the cells; the bias and outbuf are not in it. The detector's error (the ring's Nth edge at
the sampler's input against rclk, ps) is integrated inside the sel window and read once a reference
cycle. The script (in the wrapper): cold start out of reset (alom_regs' reset mode cold), the lock flag's
rise, HOLD cycles of lock (the error's rms there is the loop's own jitter, the Kbb of L(z) [R7]), a
monitor reading (locked, 1 % fast or 1 % slow: fx is offset while the count runs), then a 2 % frequency
step that the loop cannot follow within a lock window, so the in-lock flag must fall.

Leaves out, beyond the stand-ins' own: the bias's start-up (the plan's 0.1 us is added to the lock
time), the detector's static offset (the edge bench's figure; it moves the lock point, not the lock
time or the loop's gain), the RDAC's output resistance at the end taps, the line's dependence on
anything but band, vti and vtp.

Cost and figures: `signoff sim signoff/alom.toml model --corner tt_0v70_25c --at cwire=0.15f --out
build/h_model/model_tt3` (this revision's cells and logic, register reset values ki_man 6, ki_acq 5,
ki_trk 3, kp 1, target 39, W 64, L 1), one ngspice process:

| figure | tt_0v70_25c |
|---|---|
| lock_time_us (worst case) | 4.33 (N 16) |
| bw_mhz (N 14 / 15 / 16) | 5.58 / 5.15 / 5.35 |
| peaking_db | 0.00 / 0.00 / 0.00 |
| sigma_ps at the detector, Kbb (N 14 / 15 / 16) | 1.47, 1.56, 1.47 ps; 0.544, 0.512, 0.543 /ps |
| ki_man the runs' calibration chose (dcnt) | 7 (5); 6 (6); 6 (7) |
| injected: ring's N-period error (N 14 / 15 / 16), reference path | 1.29 / 1.34 / 1.39 ps, 0.147 ps |
| memory, replaced ring's gain, model's gain, ratio | 0.167; 22.5 and 22.4 MHz a tap; 0.998 |
| monitor: locked, +1 %, -1 % | 1024, 1034 (flag), 1013 (flag) |
| rj_ps (noise budget, memory 0.167) | 0.700 (ring 0.40, MASH 0.17) |
| model_core_minutes | 14.0 (2.0 of them the noise budget, about 2.3 the replaced ring) |

Every in-lock case held: the flag stayed up over the 256 cycles of lock and the monitor reading, and fell
63 to 69 cycles after the 2 % step. The budget's time-domain loop reads its own detector error at 1.56 ps,
the model 1.47 ps at N = 16: the model is linearised at the loop's own jitter. A cubic a band (the fit
before this revision) read the slope at the lock points 6 to 15 % low (20.8 against 22.6 MHz a tap at
N = 16, run build/h_model/model_tt2): the tuning curve's slope peaks near the middle taps and falls fast
above them, which a polynomial of degree 5 through the lock bands' seven points follows (0.9 MHz rms).

## The linearised loop

The bench's bandwidth and peaking are those of L(z) (docs/loop.md, "Loop design"; benches/modelmeas.py,
`loop_gain`) at each run's lock point: the fit's slope there, the mantissa that the run's calibration
chose (from the run's event, or, where the wrapper does not print it, the calibration's rule on the fit's
counts, which the bench says), the register reset exponent and kp, d = 3, the memory as a plant pole,
lpf_int's cycle mean with the RDAC's centre-tap resistance, and Kbb = sqrt(2/pi)/sigma at the detector
error read over HOLD cycles of lock in the two runs of each N. Not yet done: the linear figure held
against the model's own small-step response.

## The discrete-time loop: `dloop.py`

Not a stand-in: one step a reference cycle of the bang-bang loop as wired (d = 3, lpf_int's cycle mean,
the memory, the proportional path, alom_dlf's mantissa steps and balanced-window gear, alom_lockdet), with
the noise budget's detector error, for the lock detector's window and count and the acquisition gain
(`python3 model/dloop.py --lockdet --acquire --runs 3000`; docs/loop.md, "Lock detector"). It reads the
register reset gains from rtl/alom_logic.sv.

## The gains: `loopdesign.py`

The sweep of L(z) that chose the tracking exponent, kp and the calibration's target (docs/loop.md, "Loop
design"): `python3 model/loopdesign.py` over exponents and kp, `--target 37` for one target, `--table`
for each corner at its own RC.

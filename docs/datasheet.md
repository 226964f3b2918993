# Alom datasheet

Ring-based multiplying DLL for ASAP7 (predictive 7 nm FinFET), 0.7 V +-5 %, -40 to 125 C. Reference
312.5 MHz through 50 ohm with 20 ps edges; output 4.375, 4.6875 or 5.0 GHz differential (N = 14, 15, 16)
into 20 fF a side. Pre-layout: every local net carries 0.15 fF of wire load.

Every figure below names the run that made it. "CI run" is `signoff run signoff/alom.toml -j 8` from a
clean clone of commit 834b221 (`.ci/run`), whose line, edge, model, ripple and logic figures repeat those
of the CI run of 01b2495; its benches' logs are under `build/signoff/alom/spec/`. The later commits
change run B's step and its model's gain (Design failures, "Run B") and the documents.

## Frequency range (line bench, transistors, 10 mismatch seeds at 12 mV)

| corner | lowest (GHz) | highest (GHz) | least band overlap (%) | limits |
|---|---|---|---|---|
| tt_0v70_25c | 2.34 | 8.08 | 10.2 | <= 4.3, >= 5.2, >= 3 |
| ss_0v665_125c | 1.55 | 5.40 | 7.3 | |
| ff_0v735_m40c | 3.73 | 12.04 | 14.1 | |
| tt, wire load doubled | 2.30 | 7.47 | 9.2 | (stretch) |
| ss, wire load doubled | 1.52 | 4.99 | 6.5 | (stretch: the highest misses 5.2) |
| ff, wire load doubled | 3.67 | 11.17 | 13.2 | (stretch) |

Run: CI run, bench `line`. Tuning curves at every band and every tap at tt, ss and ff:
`docs/tuning_corners.png` (generator `docs/gen/plot_tuning.py` on the tables that `docs/gen/tune_sweep.py`
wrote in design runs on this revision's cells, nominal devices, vtp at mid-window). Each band spans
about 30 % over the integral taps at tt, rising steeply up to tap 40 and flatter above, where the
tuning loads' PMOS turn off: the integral gain near 5 GHz is about 17 to 23 MHz a tap (plan: 10), which
leaves large overlaps and a coarse integral LSB for the loop (docs/loop.md). The tail's vti device
(3 fins at 300 nm since this revision, for the start-up kick: Design failures, "Delay line") cost 0.10
to 0.18 GHz of the highest frequency and 1.9 to 2.9 points of overlap against the first cut.

## The replaced edge and the replacement window (edge bench, transistors)

The ring with ref_rx, tspc_div, bbpd, outbuf (20 fF a side) and bias at a fixed control near 5.0 GHz,
replacement on, the reference's period ramped 0.5 ps a cycle through the sampler's balance (benches/edge.py).

| figure | tt | ss | ff | limit (project row) |
|---|---|---|---|---|
| replaced output period's error at the sampler's balance (ps) | -0.20 | +0.45 | -0.08 | within 1.5 (edge_offset) |
| the next period's error (ps) | -0.76 | -1.31 | -0.83 | within 1.5 (edge_next) |
| sel's rise before the ring's own rising crossing, least over N = 14, 15, 16 (ps) | 48.1 | 39.6 | 54.4 | >= 20 (sel_rise_margin) |
| sel's fall before the ring's next falling crossing, same (ps) | 30.1 | 22.8 | 35.9 | >= 20 (sel_fall_margin) |
| ring at the fixed control (band, tap) | 4, 35 | 0, 28 | 10, 30 | |

Run: CI run, bench `edge`. With 12 mV mismatch at tt (design run `benches/edge.py --seed K`, K = 1 to 10,
on the cells before the sampler's dummy pair): replaced-edge offset mean -0.43 ps, sigma 0.90 ps over 9
seeds (one seed's balance outside the ramp); next period mean -0.59 ps, sigma 0.28 ps. A static offset
dt makes a reference spur of 20 log10(f0 dt): 1.5 ps is -42.5 dBc at 5.0 GHz.

## Closed transistor loop (loop bench, runs A and B)

Warm start at 5.0 GHz (N = 16): the band from the line's tuning, the integral code from the ring
replaced by the reference at fixed taps (the tap at which its own 16th edge sits at the sampler's
balance; benches/loop.py, warm_replaced), estimated again with the loop's own integration when the
runner moves to another method or step; the registers at reset (boot of 3 cycles, restart at
reference edge 3), 38 settle and 32 read cycles (run A), then run B: from edge 73 every reference
period 2.5 ps longer (2.0 ps since that run), the integral code read for 40 edges against the fitted
model's same step; ki_acq 5, ki_trk 4, kp 2 (the bench's own register values for its short window; the
reset gains are the model's), lock window 16, one good window.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| warm start (band, tap) | 4, 30.59 | 0, 23.62 | 10, 27.37 | CI run of 834b221, bench `loop` |
| lock flag from reference cycle | 24 | 24 | not risen by cycle 37 | same |
| worst output period from the mean over the read window (ps) | 1.57 | 2.03 | - | same |
| locked (transistor_lock, tt) | 1 | 1 | - | same |
| reference spur (dBc) | -42.68 | -43.83 | not read: the run stopped at 118.5 ns on a collapsed time step | same: read only with the flag up throughout |
| largest other tone (dBc, at MHz) | -45.14 at 146.5 | -41.53 at 156.25 | - | same |
| analog power at 5.0 GHz (mW) | 0.531 | 0.405 | - | same |
| run B: code's change (tap) over its rms dither in run A | -0.122 over 0.0026 | -0.137 over 0.0020 | - | same (2.5 ps step) |
| run B: step_err_pct (limit 20) | 15.2 | 0, both codes still slewing at the 40th edge | - | same |
| run B at 2.0 ps, the model's gain scaled (this commit) | 20.8 (change -0.100 tap, settled) | no figure: the code still moving at the 40th edge (-0.132 tap) | as CI | design runs with the CI run's corner folders |
| cost (core-minutes) | 79.1 | 69.3 | - | same (`loop_core_minutes`) |

With doubled wire load (run A alone): tt flag from cycle 39, spur -42.69 dBc, 0.552 mW; ss flag at cycle
55, after the read window; ff flag from cycle 23, spur -40.58 dBc, 0.739 mW, run with trap after gear
collapsed early, on a warm start estimated with trap (same CI run).

At ff the estimate and the loop once ran on different integrations (gear against trap), whose rings lie
0.42 tap apart there; each rung of the runner's ladder now has its own estimate (Design failures,
"Attempts at the transistor lock", attempts 10 and 11). With both on gear, the ff loop still walks about
0.1 tap from the estimate, and in this revision's run ngspice stopped at a reference edge at 118.5 ns.
Run B at tt: the transistors' code took up the step in about 30 edges, the model's (its gain then the
line's own, 20 MHz a tap against the whole part's 24 to 27: a bug since mended) 6 edges more; with the
gain mended and a 2.0 ps step the model stops 9 edges before the transistors (Design failures,
"Attempts at the step agreement"). ref_spur and
step_agreement at ff are pending.

## Fitted model (model bench)

At each corner the model bench (benches/model.py) fits the line's tuning surface from transistor free
runs into the Verilog-A phase integrator, reads lpf_int's R and C at the corner, and runs the
behavioural loop with the real RTL through d_cosim and the budget's ring (0.67 ps of N-period) and
reference (0.28 ps) jitter injected at every reference cycle, fixed seeds. Register reset gains:
ki_acq 10, ki_trk 6, kp 0; lock window 64, two good windows.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| lock from cold start, band and code search included, worst of N = 14, 15, 16 from band 0 and band 15 (us) | 5.09 | 5.62 | 5.09 | <= 6 (lock_time) | CI run, bench `model` |
| detector error sigma in lock, N = 14 / 15 / 16 (ps) | 0.91 / 0.94 / 0.88 | 1.07 / 0.98 / 1.06 | 0.90 / 0.99 / 0.89 | | same |
| bandwidth, N = 14 / 15 / 16 (MHz) | 8.10 / 7.56 / 8.04 | 7.26 / 6.76 / 7.28 | 8.70 / 8.85 / 9.18 | 3 to 8 (bandwidth): missed at tt and ff | same |
| peaking, worst of N (dB) | 16.6 | 20.9 | 13.1 | <= 1.5 (peaking): missed | same |
| monitor: count error locked, flag misses at +-1 %, in-lock misses | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | <= 2, 0, 0 | same |
| cost (core-minutes, noise budget included at tt) | 16.8 | 13.9 | 12.2 | | same |

The monitor read 1024 with the line locked, and flagged the line 1 % fast and 1 % slow; the in-lock flag
fell within 68 cycles of a 2 % frequency step in every case. Bandwidth and peaking are those of
L(z) = Kbb P C(z) F(z) z^-d at the measured sigma: at the reset gains the integral path crosses over near
lpf_int's first pole with five cycles of latency. ki_trk 5 gives 4.6 to 5.8 MHz and 1.3 to 4.6 dB but
fails the lock time and the in-lock flag at ss (Design failures, "Attempts at the loop's bandwidth and
peaking"); not met in this revision.

## Random jitter (noise budget, model/noise.py)

10 kHz to 100 MHz at 5.0 GHz, tt: **0.557 ps** (limit 3.0), from the budget's time-domain loop (the sum
of sources: 0.552 ps). By source (rms): bias (nbias) 0.384, ring devices 0.328, bang-bang dither
0.178, rdac_int and lpf_int 0.087, output buffer 0.072, reference path 0.053, MASH 1-1 0.044, detector
0.017, proportional path 0.007 ps. Run: CI run, bench `model` at tt (its `noise/figures.txt`). Phase
noise by source: `docs/phase_noise_tt.png` (generator `docs/gen/plot_noise.py` on that run's
`phase_noise.csv`). The budget's loop is linearised at the loop bench's gains (ki_trk 4, kp 2:
1.09 MHz at sigma 1.76 ps), not at the reset gains of the bandwidth row; at the reset gains a design
run of the budget gave 0.678 ps. The bias net is the largest source: nbias carries 3.2 mV rms of wide-band
noise into all three stage tails; a filter on nbias at the line is the first mend (not made).

## Ripple period jitter (ripple bench)

The RTL's MASH 1-1 at fractions 64, 2048 and 4032 of 4096 through the transistor rdac_int and lpf_int,
the transistor line's period sensitivity, every 16th period replaced; checked against a direct run of
the line on the filter's output. Every period's rms deviation, replaced ones included:

| corner | pj_rms (ps) | limit | run |
|---|---|---|---|
| tt_0v70_25c | 0.035 | <= 0.5 (ripple_jitter) | CI run, bench `ripple` |
| ss_0v665_125c | 0.023 | | same |
| ff_0v735_m40c | 0.057 | | same |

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
| logic bench | 0 failures of 397 checks | CI run, bench `logic` (Verilator, `bash benches/logic.sh`) |
| synthesised size | 3379 generic cells, 484 flip-flops, no latch | `yosys -p 'read_slang rtl/*.sv --top alom_logic; synth -top alom_logic; stat'` on this revision's RTL |

## Registers

Register port (rclk domain): rst_n, addr[3:0], wdata[15:0], we, rdata[15:0]. Sixteen registers of 16
bits; unused bits read 0 and ignore writes. The map below is copied from the header of
`rtl/alom_regs.sv` (its source), logic version 0xA702. Reset values are parameters of `alom_logic`
(RST_*), a synthesis-time choice of the integrator; the column gives the defaults.

| addr | name      | access | bits  | field       | reset | meaning                                                    |
|------|-----------|--------|-------|-------------|-------|------------------------------------------------------------|
| 0x0  | CTRL      | W      | 0     | start       | -     | 1: start over in the mode of bits 2:1                      |
|      |           | R/W    | 2:1   | mode        | 0     | 0 off, 1 warm start, 2 cold start (searches); 3 -> 0, flagged |
|      |           | W      | 3     | measure     | -     | 1: a monitor reading (in acquire/track only); a write with measure and no start keeps mode |
| 0x1  | NSEL      | R/W    | 1:0   | nsel        | 2     | N = 14 + nsel; 3 -> 2, flagged; a change while not off starts over (aligned entry) |
| 0x2  | BAND      | R/W    | 4:0   | band        | 8     | warm-start band 0..15 (larger: slower); >15 -> 15, flagged |
| 0x3  | CODE_INT  | R/W    | 6:0   | code_int    | 32    | warm-start integer code 0..63; >63 -> 63, flagged          |
| 0x4  | CODE_FRAC | R/W    | 11:0  | code_frac   | 0     | warm-start fraction, /4096                                 |
| 0x5  | GAIN      | R/W    | 3:0   | ki_acq      | 10    | acquisition step 2^ki_acq LSB of the 6.12 code             |
|      |           | R/W    | 7:4   | ki_trk      | 6     | tracking step 2^ki_trk LSB                                 |
|      |           | R/W    | 11:8  | kp          | 0     | proportional RDAC taps 16 + kp / 15 - kp                   |
| 0x6  | LOCKCFG   | R/W    | 3:0   | w_log2      | 6     | lock window W = 2^w_log2, 4..10 (16..1024); clamped, flagged |
|      |           | R/W    | 7:4   | l_cnt       | 2     | good windows for lock, 1..15; 0 -> 1, flagged              |
| 0x7  | STATUS    | R      | 0     | lock        | 0     | locked                                                     |
|      |           | R, W1C | 1     | lol         | 0     | loss of lock, sticky; write 1 to bit 1 clears it           |
|      |           | R      | 2     | tracking    | 0     | filter gear: 0 acquire, 1 track                            |
|      |           | R      | 3     | running     | 0     | decisions accepted (acquire or track)                      |
|      |           | R      | 7:4   | band        | 8     | band driven now                                            |
|      |           | R      | 13:8  | code        | 32    | integer code now                                           |
|      |           | R      | 15:14 | nsel        | 2     | nsel driven now                                            |
| 0x8  | CODE_NOW  | R      | 11:0  | frac        | 0     | fraction of the integral code now                          |
| 0x9  | SEQ       | R      | 3:0   | state       | 0     | sequencer state: 0 off, 1 load, 2 hold (ld), 3 release, 4 ignore, 5 run, 6 settle, 7 probe, 8 stop, 9 count, 10 probe wait |
|      |           | R      | 4     | relock_pend | 0     | a lock-detector fault since the last start                 |
|      |           | R      | 6:5   | phase       | 0     | search: 0 idle, 1 band, 2 code, 3 refinement               |
|      |           | R      | 7     | cold        | 0     | the loop was started cold (band and code from the search)  |
| 0xA  | FLAGS     | R, W1C | 8:0   | clamp flags | 0     | a write was clamped: 0 nsel, 1 band, 2 code_int, 3 w_log2, 4 l_cnt, 5 mode, 6 g_band, 7 g_code, 8 ref_n |
| 0xB  | SRCH      | R/W    | 4:0   | g_band      | 9     | band count gate, 8 g_band reference cycles (72); 0 -> 1, flagged |
|      |           | R/W    | 9:5   | g_code      | 12    | code count gate, 8 g_code reference cycles (96); 0 -> 1, flagged |
|      |           | R/W    | 12:10 | settle      | 2     | wait after a band or code change, 8 settle reference cycles (16) |
|      |           | R/W    | 15:13 | ref_n       | 4     | refinement restarts 0..5 (first step 2^(ref_n-2) codes); 6, 7 -> 5, flagged |
| 0xC  | MON       | R      | 11:0  | count       | 0     | the last monitor reading: dv edges in 1024 reference cycles (1024 at lock; 0 when dead) |
|      |           | R      | 12    | dead        | 0     | the last reading had no acknowledge within 16 cycles       |
|      |           | R      | 13    | err         | 0     | the last reading was 9 or more off 1024 (0.88 %), or dead  |
|      |           | R      | 15    | valid       | 0     | a reading has completed since reset                        |
| 0xD  | TALLY     | R      | 10:0  | late        | 0     | late decisions in the last in-lock window of 1024          |
|      |           | R      | 15    | valid       | 0     | a window has completed since reset                         |
| 0xE  | EVENTS    | R, W1C | 0     | dead        | 0     | a count had no acknowledge (dead line)                     |
|      |           | R, W1C | 1     | mon_err     | 0     | a monitor reading was 9 or more off 1024, or dead          |
|      |           | R, W1C | 2     | imbalance   | 0     | an in-lock window's late count was more than 64 off 512    |
|      |           | R, W1C | 3     | limit       | 0     | the code search ended on a limit (code clamped to 1..62)   |
|      |           | R, W1C | 4     | relock      | 0     | a fault restarted a cold-started loop                      |
| 0xF  | ID        | R      | 15:0  | id          | A702  | Alom, logic version 2                                      |

## Modes and their entry sequences

| mode | entered by | what runs |
|---|---|---|
| off | reset (RST_MODE = 0), or CTRL start with mode 0 | ring held (mux en low), bias on, the RDAC follows the code registers |
| warm start | CTRL start with mode 1, or reset with RST_MODE = 1 | the aligned entry with the registers' band, code and N, then acquire and track |
| cold start | CTRL start with mode 2, or reset with RST_MODE = 2 | band search by counting (code at mid-scale, then the nearer neighbour), code search to +-1.5 %, refinement to 0.5 % by aligned restarts, then the aligned entry |
| count | inside the searches and a monitor reading | replacement paused (sel low), the ring free, dv counted in its own domain and handed over by a toggle handshake |
| acquire, track | after every aligned entry | the PI filter's two gears: acquisition until the decisions first reverse, then tracking |

The aligned entry [R2], edge by edge from the rclk rising edge P0 on which ld falls: the ring is held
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
- Defaults W = 64, l_cnt = 2, set on the discrete-time model for a false drop below 1e-3 a window
  (`python3 model/dloop.py --lockdet --runs 3000`: none in 252,900 settled windows); the loop bench
  runs W = 16, l_cnt = 1 to keep its transient short.

## Not yet characterised

The reference spur and run B at ff, the logic's power and timing after place and route, bandwidth and
peaking within their limits: see `signoff/pending`.

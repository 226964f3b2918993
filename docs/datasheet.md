# Alom datasheet

Ring-based multiplying DLL for ASAP7 (predictive 7 nm FinFET), 0.7 V +-5 %, -40 to 125 C. Reference
312.5 MHz through 50 ohm with 20 ps edges; output 4.375, 4.6875 or 5.0 GHz differential (N = 14, 15, 16)
into 20 fF a side. Pre-layout: every local net carries 0.15 fF of wire load.

Every figure below names the run that made it. "CI run" is `signoff run signoff/alom.toml -j 8` from a
clean clone of this revision (`.ci/run`); its benches' logs are under `build/signoff/alom/spec/`.

## Frequency range (line bench, transistors, 10 mismatch seeds at 12 mV)

| corner | lowest (GHz) | highest (GHz) | least band overlap (%) | limits |
|---|---|---|---|---|
| tt_0v70_25c | 2.34 | 8.23 | 12.8 | <= 4.3, >= 5.2, >= 3 |
| ss_0v665_125c | 1.55 | 5.50 | 9.2 | |
| ff_0v735_m40c | 3.73 | 12.22 | 17.0 | |
| tt, wire load doubled | 2.30 | 7.61 | 11.8 | (stretch) |
| ss, wire load doubled | 1.52 | 5.08 | 8.3 | (stretch: the highest misses 5.2) |
| ff, wire load doubled | 3.67 | 11.34 | 15.8 | (stretch) |

Run: CI run, bench `line`. Tuning curves at tt: `docs/tuning_tt.png` (generator `docs/gen/plot_tuning.py`
on that run's `tuning.csv`). Each band spans about 30 % over the integral taps at tt (band 0: 6.45 to
8.41 GHz), more than twice the plan's 13 %: the integral gain near 5 GHz is about 18 to 22 MHz a tap
(plan: 10). That leaves large overlaps, and a coarse integral LSB for the loop (docs/loop.md).

## The replaced edge and the replacement window (edge bench, transistors)

The ring with ref_rx, tspc_div, bbpd, outbuf (20 fF a side) and bias at a fixed control near 5.0 GHz,
replacement on, the reference's period ramped 0.5 ps a cycle through the sampler's balance (benches/edge.py).

| figure | tt | ss | ff | limit (project row) |
|---|---|---|---|---|
| replaced output period's error at the sampler's balance (ps) | -0.14 | +0.52 | -0.19 | within 1.5 (edge_offset) |
| the next period's error (ps) | -0.76 | -1.30 | -0.83 | within 1.5 (edge_next) |
| sel's rise before the ring's own rising crossing, least over N = 14, 15, 16 (ps) | 48.4 | 39.6 | 54.4 | >= 20 (sel_rise_margin) |
| sel's fall before the ring's next falling crossing, same (ps) | 30.2 | 22.8 | 35.9 | >= 20 (sel_fall_margin) |
| ring at the fixed control (band, tap) | 4, 34 | 0, 28 | 10, 30 | |

Run: CI run, bench `edge`. With 12 mV mismatch at tt (design run `benches/edge.py --seed K`, K = 1 to 10,
on the cells before the sampler's dummy pair): replaced-edge offset mean -0.43 ps, sigma 0.90 ps over 9
seeds (one seed's balance outside the ramp); next period mean -0.59 ps, sigma 0.28 ps. A static offset
dt makes a reference spur of 20 log10(f0 dt): 1.5 ps is -42.5 dBc at 5.0 GHz.

## Closed transistor loop (loop bench, run A)

Warm start at 5.0 GHz (N = 16), the registers at reset (boot of 3 cycles, restart at reference edge 3),
45 settle and 32 read cycles, ki_acq 5, ki_trk 4, kp 2, lock window 16, one good window.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| warm start (band, tap) | 4, 30.57 | 0, 23.59 | 10, 27.46 | CI run, bench `loop` |
| worst output period from the mean over the read window (ps) | 1.75 | 2.02 | 2.23 | same |
| lock flag | from cycle 56 (75 % of the read window) | not within 80 cycles | not within 80 cycles | same |
| locked (transistor_lock, tt) | 0 | - | - | same |
| reference spur | not read | not read | not read | same: read only with the flag up throughout |
| analog power at 5.0 GHz (mW) | 0.531 | 0.405 | 0.719 | same |
| cost (core-minutes) | 53.5 | 50.1 | 55.6 | same (`loop_core_minutes`) |

The loop runs clean at every corner; what keeps the flag late is the start-up: vti jumps about 8 mV when
the ring starts and the integral path takes about 150 ns to walk it out (`docs/lock_tt.png`; Design
failures, "Attempts at the transistor lock", attempt 7). In a design run before the sampler's dummy pair
the flag rose at cycle 40 at tt and at ss (worst periods 2.87 and 1.87 ps) and the spur read -35.49
and -36.60 dBc; the dummy pair since removed the sampler's clock-following load on the ring, which
stepped the ring's period by 0.45 ps between the reference's halves (the spur's main part then).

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

Lock time from cold start, bandwidth and peaking, random jitter, ripple jitter, the monitor's rows on the
model, the logic's power after place and route, the reference spur at every corner, and the figures
with the wire load doubled beyond the line bench's: see `signoff/pending`.

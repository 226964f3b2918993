# Alom datasheet (first cut)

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

## Closed transistor loop at tt (loop bench, run A)

| figure | value | run |
|---|---|---|
| warm start (band, tap) | 4, 29.13 | CI run of this revision, bench `loop` at tt: free runs of the whole analog part with the integral filter held at the tap |
| mean output period | 200.005 ps (N f_ref = 5.0 GHz) | same run |
| lock flag | rose at reference cycle 35; up for 78 % of the 64 cycles read; lol set | same run |
| worst output period from the mean | 5.69 ps (limit 3.5) | same run |
| reference spur | not read: the flag was not up throughout | same run |
| analog power at 5.0 GHz | 0.422 mW | same run |
| cost | 87.2 core-minutes, six loop runs sharing the machine | same run (`loop_core_minutes`) |

In every cycle the period that ends on the replaced edge is a few ps short and the next one about
5 ps long, whatever the loop's gains (eight design runs): the reference's edge through the mux does
not match the ring's own (Design failures, "Attempts at the transistor lock", attempt 4). At ss the
loop bench ran and did not lock (worst period 27.4 ps from the mean, same CI run); at ff the flag
rose only at cycle 131 (worst period 5.30 ps, analog power 0.598 mW, same CI run).

The behavioural loop (every block an ideal stand-in, the real RTL) locks at cycle 35 with the worst
period 0.50 ps from the mean and a spur of -68.0 dBc (`python3 benches/loop.py --standin all` at tt, a
design run of the cells at 17:30, docs/failures.md).

## Blocks at tt (block decks)

Runs: `bash benches/blocks/run.sh benches/blocks/NAME.sp tt`, this revision's cells.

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
| logic bench | 0 failures of 233 checks | CI run, bench `logic` (Verilator, `bash benches/logic.sh`) |
| synthesised size | 1457 generic cells, 244 flip-flops | `yosys -p 'read_slang rtl/*.sv; synth -top alom_logic'` |

## Registers

The register map is the table at the top of `rtl/alom_regs.sv` (control, N, band, integral code,
gains, lock window and count, status with lock and lol, clamp flags, ID 0xA701).

## Not yet characterised

Lock time from cold start, bandwidth and peaking, random jitter, ripple jitter, the monitor, the
logic's power after place and route, and every closed-loop figure at ss and ff: see `signoff/pending`.

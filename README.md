# Alom

Alom is a ring-based multiplying DLL (MDLL) clock generator IP for the ASAP7 predictive 7 nm FinFET kit:
a 312.5 MHz reference in, a 4.375, 4.6875 or 5.0 GHz differential clock out (N = 14, 15, 16) for a
10 Gb/s half-rate serializer, at 0.7 V +-5 % and -40 to 125 C. A three-stage pseudo-differential ring
runs at N times the reference. Every Nth rising edge the edge-replacement mux passes the clean reference
edge in place of the ring's own, which resets the ring's accumulated jitter. A bang-bang sampler decides
at each reference edge whether the ring's own edge came early or late, and a digital PI filter in
SystemVerilog tunes the ring through two delta-sigma RDACs: a 12-bit MASH 1-1 around a 6-bit string
RDAC for the integral path, and a split 5-bit RDAC steered by the decision for the proportional path.
After its band and code search the logic measures the line's gain a tap and sets the integral gain's
mantissa, so the loop's bandwidth holds over corners and N. The IP carries its own lock and
loss-of-lock flags, a calibration-failed status, registers and a frequency and phase monitor.

## Block diagram

```
 ref (50 ohm, 20 ps) --> ref_rx --rp/rn-------------------+
                           |  \--rclk (bbpd clock), lclk (logic and sel_ff clock)
                           v                              v
              +--> bbpd <--+ ring feedback      +---> edge_mux --> stage1 -> stage2 -> stage3 --+--> outbuf --> outp/outn
              |     | bb (SR latch)             |     ^ sel, en    (line_stage x3: band[3:0],   |    (20 fF a side)
              |     v                           |     |              vti, vtp, nbias)           |
              |   pmux <-- lpf_prop <-- rdac_prop.up      tspc_div <--------- line clock -------+
              |     |  <-- lpf_prop <-- rdac_prop.dn      |  N = 14/15/16, half-period sel, dv = line/N
              |     +--> vtp (gain K_int/10)              v
              |   lpf_int <-- rdac_int <-- int_sel[66:0] --+      bias (beta multiplier) -> nbias
              |     +--> vti                                |
              +------ bb, dv, lclk, sel_q ----------> alom_logic (SystemVerilog: lclk domain + dv counter)
                                                      sequencer, band and code search, loop-gain
                                                      calibration, PI + MASH 1-1, lock/LOL, registers,
                                                      monitor
```

## Results

Figures of the rehearsal run: `.ci/run` on a clean clone of commit ccefe8e with an empty HOME, which set
up the tools, wrote the leaf netlists from the schematics, ran the measures' tests (153 passed) and
`signoff run signoff/alom.toml -j 8`; bench logs under `build/signoff/alom/spec/BENCH/CORNER/`. It took
68.2 minutes on this machine's 8 cores (52.3 for the benches, 15.8 for the four planted faults, which run
after them) and ended SIGNOFF OPEN: everything that failed is on the pending list. The commit after it
changes only documents and the pending list's own notes. Every figure is from transistors unless its run
says model or estimate, and only a last line of SIGNOFF PASS is signed off.

| row | limit | tt | ss | ff | run | status |
|---|---|---|---|---|---|---|
| range_low (GHz) | <= 4.3 | 2.36 | 1.56 | 3.70 | line bench, loaded ring, 3 seeds at 12 mV (the 10-seed sweep: `make line-seeds`) | met |
| range_high (GHz) | >= 5.2 | 8.55 | 5.66 | 12.65 | line bench | met |
| band_overlap (%) | >= 3 | 10.9 | 7.9 | 15.7 | line bench | met |
| lock_time (us) | <= 6 | 4.34 | 4.65 | 4.53 | model bench: cold starts, N = 14, 15, 16, band 0 and 15 | met |
| bandwidth (MHz) | 3 to 8 | 4.89 | 5.08 | 4.30 | model bench: L(z) at each run's calibrated gain and measured sigma | met |
| peaking (dB) | <= 1.5 | 0.00 | 0.00 | 0.00 | model bench | met |
| random_jitter (ps) | <= 3.0, tt | 0.718 | - | - | model bench's noise budget (an estimate) | met |
| monitor_count, _flag, _inlock | 2, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | model bench with the real logic | met |
| ripple_jitter (ps) | <= 0.5 | 0.113 | 0.082 | 0.160 | ripple bench | met |
| transistor_lock (flag) | 1, tt | 1 | - | - | loop bench run A: flag from cycle 72, worst period 1.66 ps from the mean | met |
| transistor_lock_corners (flag) | 1 | 1 | 1 | 1 | loop bench run A (flag from cycle 72; worst period 1.66, 1.17, 1.40 ps) | met |
| ref_spur (dBc) | <= -35 | -43.06 | -45.80 | -46.01 | loop bench run A on the loaded interface, read from the flag's rise | met |
| power_analog (mW) | <= 12, tt | 0.536 | - | - | loop bench at 5.0 GHz, 20 fF a side | met |
| step_agreement (%) | <= 20 | 14.98 | 11.41 | 11.16 | loop bench run A: the integral code settling from +0.45 / -0.45 / -0.40 tap against the model's from the same error off its own balance | met |
| logic_bench (failures) | 0 | 0 of 485 | - | - | logic bench (Verilator and the Icarus reset test) | met |
| other_tone (dBc, project) | <= -35 | -49.37 | -46.90 | -44.84 | loop bench run A | met |
| edge_offset (ps, project) | within 1.5 | -0.37 | +0.11 | -0.07 | edge bench at the sampler's balance, the logic's loads on its nets | met |
| edge_next (ps, project) | within 1.5 | -0.58 | -0.72 | -0.50 | edge bench | met |
| sel_rise_margin, sel_fall_margin (ps, project) | >= 20 | 43.3, 41.3 | 33.2, 28.3 | 49.9, 50.1 | window bench, at the mux's handover, least over N = 14, 15, 16 | met |
| edge_spur_estimate (dBc, project) | <= -35 | -33.83 | -33.70 | -34.47 | edge bench at the loop's operating point, 10 seeds | **missed** (pending) |
| monitor_margin (counts, project) | >= 3 | 3 | 3 | 3 | model bench | met |
| cal_fail (cases, project) | 0 | 0 | 0 | 0 | model bench | met |
| power_logic (mW) | <= 12, tt | 1.03 | - | - | flow bench: ORFS on asap7, typical library at 312.5 MHz | met |
| flow_setup (ns) | >= 0 | +0.396 | - | - | flow bench, slow and fast libraries, 5 % derate | met |
| flow_hold (ns) | >= 0 | +0.022 | - | - | flow bench: sel_q held in the analog, the logic clocked by lclk | met |
| flow_violations (count) | 0 | 0 | - | - | flow bench: routing DRC, slew, capacitance, fanout | met |
| planted faults | caught | 4 of 4 | | | mux_sel_static (window, sel_fall_margin 5.74 ps at ss), line_vtp_unscaled (model, bandwidth 1.00 to 1.28 MHz), search_code_sign (logic, 56 failures), cts_cluster_fanout (flow, 24 fanout violations) | caught |
| goals | | power 1.57 mW, rj^2 P 0.807 ps2 mW | | | signoff's goals from the rows above | computed |

Each bench's printed core-minutes in that run, under CI's load (tt / ss / ff, then with the wire load
doubled): line 7.5 / 10.4 / 8.0, 8.1 / 10.3 / 6.9; ripple 3.2 / 3.0 / 3.5, 3.3 / 3.0 / 2.9; model 15.6 /
16.9 / 16.7, 14.9 / 15.6 / 15.3 (up to three ngspice processes at a time, 9.6 to 12.7 minutes of wall
time); loop 31.2 / 28.2 / 32.9 (run A with the model's comparison, 35.8 to 38.7 minutes of wall time),
23.4 / 19.6 / 19.2; edge 17.1 / 16.2 / 17.1; window 1.8 / 1.4 / 1.8; flow 20.2 (16.8 minutes of wall
time); the logic bench a few seconds of Verilator build and run. The same loop runs alone print 25.2 to
26.1 core-minutes (design runs in Alom datasheet, "Closed transistor loop"). CI's aim of 30 minutes is
not met (`ci_time` on the pending list). The interface: the logic's clock lclk and sel_q come from
ref_rx's own inverter and sel_ff, every net to the logic carries the placed logic's pins and route (lclk
4.55, bb 0.79, dv 2.11, sel_q 0.76 fF, from the flow bench's report), and in the loop bench the logic's
outputs reach the analog after each port's placed delay (134 to 404 ps, `benches/out_delays.csv`,
generated by `tools/out_delays.py` from a flow run). At the nominal wire load run A starts +0.45 / -0.45
/ -0.40 tap off the warm estimate with the tracking step in both gears (KI_ACQ = KI_TRK by register),
the change 44 to 52 times the code's dither in the read; the estimate aims at the loop deck's own
sampler balance (-1.21, -0.78, -1.29 ps in two warm runs at each corner). Run B, the 6 ps period step,
is `make loop-step` and not in CI: its last figures, 3.86 / 14.67 / 12.66 % (Alom datasheet, "Closed
transistor loop"). The lock plot `docs/lock_tt.png` is of an earlier revision's tt run (generator
`docs/gen/plot_lock.py`).

Stretch rows (wire load doubled, same run): the line reaches 2.31 to 7.87 GHz at tt, 1.53 to 5.20 GHz at
ss (range_high_wire2 missed by 2.5 MHz) and 3.63 to 11.70 GHz at ff; the model's rows met at every
corner but bandwidth_wire2 at tt (2.80 MHz, under its 3; 3.62 at ss, 6.99 at ff; lock within 4.65 us;
random jitter 0.913 ps at tt); ripple 0.080, 0.052 and 0.171 ps; the loop bench finds its warm start
with doubled wire at every corner (in 5, 4 and 2 warm runs) and locks there at the reset gears: worst
period 1.73, 1.01 and 1.88 ps, spur -41.55, -44.17 and -42.76 dBc, other tone -47.66, -50.66 and -48.03
dBc, analog power 0.559 mW at tt; step_agreement_wire2 has no figure, as run A's settling is compared
at the nominal load only. These are listed under the project key `wire2`.

## Two commands

On a fresh machine of this project's kind (Debian with the EDA tools and `$PDK_ROOT/asap7`), from the
project's root:

    make sim     # set-up, then the main job: run A of the transistor loop at tt (lock, spur, power, settling)
    make test    # set-up, then the tests: the measures' tests, the whole sign-off and the pending list

Both run `tools/setup.sh` first, which installs what is missing (ngspice, Icarus Verilog and Verilator
from Debian's packages; numpy and scipy from PyPI) and stops where a tool can't be had. `make sim` runs
the loop bench's run A at tt with the nominal wire load, as CI does. `make test` is what CI runs
(`.ci/run`). `make line`, `make edge`, `make window`, `make model` and `make ripple` run one bench at tt;
`make line-seeds` runs the line's 10-seed mismatch sweep at every corner and load (CI runs 3 seeds);
`make loop-step` runs run B (the 6 ps period step) at the three corners; `make logic`, `make lint` and
`make reset-test` run the logic's checks. The plots' generators (`docs/gen/`) need matplotlib.

## Tools

- `signoff` (on this machine's PATH) is the project's sign-off, and a tool the project needs:
  `signoff run signoff/alom.toml` from the project's root runs every check. Its last line is the
  verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
  failed is on the pending list, `signoff/pending`, which `make test` prints.
- ngspice 45 with the kit's BSIM-CMG through OSDI, Icarus Verilog (the logic in the transistor loop
  through ngspice's d_cosim, and the reset test), Verilator (the logic bench), OpenVAF (the behavioural
  ring), Yosys, OpenROAD-flow-scripts on asap7 (the flow bench), xschem 3.4.7 (the leaf cells' netlists,
  headless; `docs/gen/plot_schematics.sh` draws their PNGs under xvfb-run).

## Files

| folder | what |
|---|---|
| `cells/` | one leaf block a file as an xschem schematic (`NAME.sch`, the reason for each size as text beside the device) and the project's device symbols (`sym/`); `make netlists` (run by the set-up) writes their SPICE to `build/netlists/`, which signoff and the benches read |
| `parents/` | `line.sp` (mux and three stages) and `alom_analog.sp` (every analog block), included by benches |
| `rtl/` | the logic, one module a file (`alom_logic` top) |
| `tb/` | the Verilator logic bench, the Icarus reset test and the d_cosim wrapper of the logic |
| `benches/` | the sign-off benches (`line.py`, `edge.py`, `window.py`, `loop.py`, `model.py`, `ripple.py`, `logic.sh`, `flow.sh`), their measures and decks, the placed logic's output delays (`out_delays.csv`, generated by `tools/out_delays.py` from a flow run), and the block decks (`blocks/`, with the crossings' driver) |
| `tests/` | the measures' tests on signals with known answers (`python3 tests/run.py`), and the planted faults (`faults/`, patches that signoff's fault check applies to a copy) |
| `model/` | the Verilog-A ring, the block stand-ins, the noise budget, the loop design sweep and the lock detector's study |
| `signoff/` | `alom.toml` (this implementation), `alom.limits.toml` (the locked specification), `pending` |
| `doc/` | `design_review.rst`, the design review's table |
| `docs/` | datasheet, `interfaces.md`, `loop.md`, `failures.md`, plots and their generators |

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

Figures of the rehearsal run: `.ci/run` on a clean clone of commit 1c9685c with an empty HOME, which set
up the tools, wrote the leaf netlists from the schematics, ran the measures' tests (155 passed) and
`signoff run signoff/alom.toml -j 8`; bench logs under `build/signoff/alom/spec/BENCH/CORNER/`. It took
78.7 minutes on this machine's 8 cores (61.4 for the benches, then 17.2 for the four planted faults, which run after them) and
ended SIGNOFF FAIL on one run: the edge bench at ff stopped on a collapsed time step at a reference edge,
so edge_offset and edge_next had no value there. The commit after it gives the edge deck's reference pin
the loop deck's 20 fF, and its edge bench runs at ff (design runs `/tmp/w7/edge_*_cref` of that commit,
in the edge rows below). `.ci/run` on a clean clone of commit 9d67b81 (those cells, logic and benches)
ended SIGNOFF OPEN, every row met but edge_spur_estimate (-33.64 dBc at tt, pending), with 155 tests
passed and the four faults caught, in 93.1 minutes (72.9 for the benches, 20.2 for the faults). Every figure is from transistors
unless its run says model or estimate, and only a last line of SIGNOFF PASS is signed off.

| row | limit | tt | ss | ff | run | status |
|---|---|---|---|---|---|---|
| range_low (GHz) | <= 4.3 | 2.40 | 1.59 | 3.76 | line bench, loaded ring, 3 seeds at 12 mV (the 10-seed sweep: `make line-seeds`) | met |
| range_high (GHz) | >= 5.2 | 9.03 | 6.01 | 13.24 | line bench | met |
| band_overlap (%) | >= 3 | 11.0 | 7.9 | 15.8 | line bench | met |
| lock_time (us) | <= 6 | 4.33 | 4.65 | 4.32 | model bench: cold starts, N = 14, 15, 16, band 0 and 15 | met |
| bandwidth (MHz) | 3 to 8 | 3.50 | 4.22 | 5.03 | model bench: L(z) at each run's calibrated gain and measured sigma (least margin over N) | met |
| peaking (dB) | <= 1.5 | 0.00 | 0.00 | 0.00 | model bench | met |
| random_jitter (ps) | <= 3.0, tt | 0.775 | - | - | model bench's noise budget (an estimate) | met |
| monitor_count, _flag, _inlock | 2, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | model bench with the real logic | met |
| ripple_jitter (ps) | <= 0.5 | 0.082 | 0.063 | 0.168 | ripple bench | met |
| transistor_lock (flag) | 1, tt | 1 | - | - | loop bench run A: flag at cycle 72, worst period 1.60 ps from the mean | met |
| transistor_lock_corners (flag) | 1 | 1 | 1 | 1 | loop bench run A (flag at cycle 72 / 72 / 104; worst period 1.60, 0.83, 1.90 ps) | met |
| ref_spur (dBc) | <= -35 | -41.49 | -46.40 | -42.48 | loop bench run A on the loaded interface, read from the flag's rise | met |
| power_analog (mW) | <= 12, tt | 0.548 | - | - | loop bench at 5.0 GHz, 20 fF a side | met |
| step_agreement (%) | <= 20 | 8.39 | 15.25 | 12.76 | loop bench run A: the integral code settling from +0.75 / +0.55 / -0.40 tap against the model's from the same error off its own balance | met |
| logic_bench (failures) | 0 | 0 of 485 | - | - | logic bench (Verilator and the Icarus reset test) | met |
| other_tone (dBc, project) | <= -35 | -47.57 | -47.29 | -45.46 | loop bench run A | met |
| edge_offset (ps, project) | within 1.5 | -0.56 | -0.24 | -0.20 | edge bench at the sampler's balance, the logic's loads on its nets: the next commit's design runs (rehearsal: -0.59 / -0.24 / no value at ff) | met in design runs |
| edge_next (ps, project) | within 1.5 | -0.69 | -0.83 | -0.60 | edge bench, the same runs (rehearsal: -0.68 / -0.83 / no value) | met in design runs |
| sel_rise_margin, sel_fall_margin (ps, project) | >= 20 | 43.6, 41.5 | 33.4, 28.4 | 50.0, 50.1 | window bench, at the mux's handover, least over N = 14, 15, 16 | met |
| edge_spur_estimate (dBc, project) | <= -35 | -33.64 | -34.00 | -35.36 | edge bench at the loop's operating point, 10 seeds, the same runs (rehearsal: -34.11 / -34.01 / no value) | **missed** (pending) |
| monitor_margin (counts, project) | >= 3 | 3 | 3 | 3 | model bench | met |
| cal_fail (cases, project) | 0 | 0 | 0 | 0 | model bench | met |
| power_logic (mW) | <= 12, tt | 1.03 | - | - | flow bench: ORFS on asap7, typical library at 312.5 MHz | met |
| flow_setup, flow_hold (ns) | >= 0 | +0.396, +0.022 | - | - | flow bench, slow and fast libraries | met |
| flow_violations (count) | 0 | 0 | - | - | flow bench: routing DRC, slew, capacitance, fanout | met |
| stretch rows, wire load doubled | as their rows | | | | every row at both loads: Alom datasheet, "Nominal against doubled wire load" | met but step_agreement_wire2 (not run in CI, pending) |
| planted faults | caught | 4 of 4 | | | mux_sel_static (window, sel_fall_margin 5.88 ps at ss), line_vtp_unscaled (model, bandwidth 1.02 to 1.39 MHz), search_code_sign (logic, 56 failures), cts_cluster_fanout (flow, 24 fanout violations) | caught |
| goals | | power 1.58 mW, rj^2 P 0.947 ps2 mW | | | signoff's goals from the rows above | computed |

Each bench's printed core-minutes in that run, under CI's load (tt / ss / ff, then with the wire load
doubled): line 8.3 / 10.9 / 8.7, 9.5 / 12.7 / 8.6; ripple 3.1 / 3.2 / 3.5, 2.8 / 2.7 / 3.0; model 17.9 / 19.3 / 19.4, 20.8 / 20.8 / 19.7 (up to three ngspice processes at a time); loop 37.7 / 33.5 / 42.4 (run A with the model's comparison, 47.8 / 43.4 / 49.9 minutes of wall time; ff's flag at cycle 104), 28.7 / 16.9 / 18.3; edge 17.7 / 15.0 (ff stopped at 4.2); window 1.6 / 1.5 / 1.6; flow 22.2 (19.3 minutes of wall time); the logic bench a few seconds. CI took 78.7 minutes (and the run of 9d67b81 above longer, ff's run A alone 57.3 minutes of wall time), past the 75 it must keep: ff's run A, whose flag rises at cycle 104, and the edge and window benches, which queue after every doubled-wire row, end its benches. CI's aim of 30 minutes is not met (`ci_time` on the pending list). The interface:
the logic's clock lclk and sel_q come from ref_rx's own inverter and sel_ff, every net to the logic
carries the placed logic's pins and route (lclk 4.55, bb 0.79, dv 2.11, sel_q 0.76 fF, from the flow
bench's report), and in the loop bench the logic's outputs reach the analog after each port's placed
delay (134 to 404 ps, `benches/out_delays.csv`, generated by `tools/out_delays.py` from a flow run). At
the nominal wire load run A starts +0.75 / +0.55 / -0.40 tap off the warm estimate with the tracking
step in both gears (KI_ACQ = KI_TRK by register), the change 38 / 59 / 61 times the code's dither in the
read. Run B, the 6 ps period step, is `make loop-step` and not in CI; its last figures (3.86 / 14.67 /
12.66 %) are of the cells before the 5.0 fF fixed load. The lock plot `docs/lock_tt.png` is of an
earlier revision's tt run (generator `docs/gen/plot_lock.py`).

Stretch rows (wire load doubled, same run): the line reaches 2.35 to 8.28 GHz at tt, 1.56 to 5.50 GHz at
ss (5.38 over 10 seeds, design run `/tmp/w7/line_ss2_c50`) and 3.69 to 12.21 GHz at ff; the model's rows
are met at every corner (bandwidth 6.87 / 4.83 / 4.54 MHz, the least margin over N; lock within 4.65 us;
random jitter 0.692 ps at tt); ripple 0.109, 0.078 and 0.169 ps; the loop bench locks at every corner
at the reset gears (spur -41.30 / -45.75 / -41.59 dBc, analog power 0.552 mW at tt). step_agreement_wire2 is
met in design runs with the tracking step in both gears (8.14 / 5.67 / 11.76 %) but not run in CI, for
CI's time: the project key `wire2` on the pending list.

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
| `parents/` | `line.sp` (mux and three stages) and `alom_analog.sp` (every analog block), included by benches. In ngspice 45, name the supply net of an `alom_analog` instance unlike any parameter of the deck (the benches use `vsupply`): on an instance line this long a net named like a parameter is read as its value and the block is left unpowered, with no message |
| `rtl/` | the logic, one module a file (`alom_logic` top) |
| `tb/` | the Verilator logic bench, the Icarus reset test and the d_cosim wrapper of the logic |
| `benches/` | the sign-off benches (`line.py`, `edge.py`, `window.py`, `loop.py`, `model.py`, `ripple.py`, `logic.sh`, `flow.sh`), their measures and decks, the placed logic's output delays (`out_delays.csv`, generated by `tools/out_delays.py` from a flow run), and the block decks (`blocks/`, with the crossings' driver) |
| `tests/` | the measures' tests on signals with known answers (`python3 tests/run.py`), and the planted faults (`faults/`, patches that signoff's fault check applies to a copy) |
| `model/` | the Verilog-A ring, the block stand-ins, the noise budget, the loop design sweep and the lock detector's study |
| `signoff/` | `alom.toml` (this implementation), `alom.limits.toml` (the locked specification), `pending` |
| `doc/` | `design_review.rst`, the design review's table |
| `docs/` | datasheet, `interfaces.md`, `loop.md`, `failures.md`, plots and their generators |

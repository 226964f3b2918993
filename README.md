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

Figures of the rehearsal run: `.ci/run` on a clean clone of commit 3cf9516 with an empty HOME, which
set up the tools, wrote the leaf netlists from the schematics, ran the measures' tests (131 passed) and
`signoff run signoff/alom.toml -j 8`; bench logs under `build/signoff/alom/spec/BENCH/CORNER/`. It took
110 minutes on this machine's 8 cores and ended SIGNOFF FAIL for one reason only: step_agreement, met now
at every corner, still stood on `signoff/pending`, and a pending row under which nothing fails is itself
a failure. The final commit removes that row and changes nothing else that runs, so every item that
failed there is on `signoff/pending` (SIGNOFF OPEN); it was not rehearsed again. The landed CI run of
a5eb205 took 97.5 minutes; CI's aim of 60 is not met (`ci_time`). Every figure is from transistors
unless its run says model or estimate, and only a last line of SIGNOFF PASS is signed off.

| row | limit | tt | ss | ff | run | status |
|---|---|---|---|---|---|---|
| range_low (GHz) | <= 4.3 | 2.36 | 1.56 | 3.69 | line bench, loaded ring, 3 seeds at 12 mV (the 10-seed sweep: `make line-seeds`) | met |
| range_high (GHz) | >= 5.2 | 8.55 | 5.66 | 12.68 | line bench | met |
| band_overlap (%) | >= 3 | 10.9 | 7.9 | 15.6 | line bench | met |
| lock_time (us) | <= 6 | 4.33 | 4.65 | 4.33 | model bench: cold starts, N = 14, 15, 16, band 0 and 15 | met |
| bandwidth (MHz) | 3 to 8 | 4.93 to 5.39 | 4.62 to 5.30 | 4.80 to 6.11 | model bench: L(z) at each run's calibrated gain and measured sigma | met |
| peaking (dB) | <= 1.5 | 0.00 | 0.00 | 0.00 | model bench | met |
| random_jitter (ps) | <= 3.0, tt | 0.744 | - | - | model bench's noise budget (an estimate) | met |
| monitor_count, _flag, _inlock | 2, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | model bench with the real logic | met |
| ripple_jitter (ps) | <= 0.5 | 0.113 | 0.082 | 0.161 | ripple bench | met |
| transistor_lock (flag) | 1, tt | 1 | - | - | loop bench run A: flag from cycle 40, worst period 1.10 ps from the mean | met |
| transistor_lock_corners (flag) | 1 | 1 | 1 | 1 | loop bench run A (flag from cycle 40; worst period 1.10, 2.11, 1.30 ps) | met |
| ref_spur (dBc) | <= -35 | -48.74 | -41.39 | -44.70 | loop bench run A, read from the flag's rise | met |
| power_analog (mW) | <= 12, tt | 0.531 | - | - | loop bench at 5.0 GHz, 20 fF a side | met |
| step_agreement (%) | <= 20 | 7.82 | 10.57 | 5.84 | loop bench run B (6 ps period step) against the model's same step, read over 48 edges in that run; the final commit reads 56 again (docs/failures.md, "Attempts at CI's time", 6) | met |
| logic_bench (failures) | 0 | 0 of 485 | - | - | logic bench (Verilator and the Icarus reset test) | met |
| other_tone (dBc, project) | <= -35 | -49.24 | -46.85 | -47.70 | loop bench run A | met |
| edge_offset (ps, project) | within 1.5 | -0.38 | +0.08 | -0.20 | edge bench at the sampler's balance | met |
| edge_next (ps, project) | within 1.5 | -0.75 | -1.70 | -0.87 | edge bench | **missed** at ss (pending) |
| sel margins (ps, project) | >= 20 | 49.7, 30.8 | 41.2, 23.6 | 55.4, 36.4 | edge bench, least over N = 14, 15, 16 | met (rise, fall) |
| edge_spur_estimate (dBc, project) | <= -35 | -35.45 | -34.70 | -37.71 | edge bench at the loop's operating point, 10 seeds | **missed** at ss (pending) |
| monitor_margin (counts, project) | >= 3 | 3 | 3 | 3 | model bench | met |
| cal_fail (cases, project) | 0 | 0 | 0 | 0 | model bench: status after 6.26 / 9.46 / 4.22 us | met |
| power_logic (mW) | <= 12, tt | 1.02 | - | - | flow bench: ORFS on asap7, typical library at 312.5 MHz | met |
| flow_setup (ns) | >= 0 | +0.077 | - | - | flow bench, slow and fast libraries, 5 % derate | met |
| flow_violations (count) | 0 | 0 | - | - | flow bench: routing DRC, slew, capacitance, fanout | met |
| flow_hold (ns) | >= 0 | -0.165 | - | - | flow bench: the flop that samples sel behind rclk's clock tree | **missed** (pending) |
| goals | | power 1.55 mW, rj^2 P 0.857 ps2 mW (FoM -240.7 dB) | | | signoff's goals from the rows above | computed |

Run A costs 32.6, 28.9 and 35.8 core-minutes at tt, ss and ff in the rehearsal run of 3cf9516, at a load
of 8 to 10 on 8 cores (13.0 at tt in a design run alone; the specification's bound for a full transistor
settling run is 30), and the whole loop bench 66.5, 63.1 and 74.2 with run B (71, 68 and 76 minutes of
wall time: CI's longest path). Run A starts with the integral code 0.15 tap off the estimate made on the
loop deck itself (early at tt and ff, late at ss), and the lock plot `docs/lock_tt.png` shows the error
settling before the flag rises (generator `docs/gen/plot_lock.py` on the tt design run
`build/h_loop/tt3`, whose run A the CI run repeats). Run B's 6 ps period step drives a 32-decision window
one-sided 47 edges after the step, so lol rises there: it is a large-step test of the code's path. At ff
the bench starts with trap, as gear's step collapsed at the ring's restart there.

Stretch rows (wire load doubled, rehearsal run of 3cf9516): the line reaches 2.31 to 7.86 GHz at tt,
1.53 to 5.19 GHz at ss (range_high_wire2 missed by 5 MHz) and 3.63 to 11.69 GHz at ff; the model's rows
are met at every corner (bandwidth 3.37 to 5.81 MHz, no peaking, lock within 4.65 us, random jitter 0.93
ps at tt); ripple 0.080, 0.049 and 0.171 ps; the loop bench found no warm start at tt and ss with doubled
wire (its estimate flattens near the balance), so transistor_lock_wire2, ref_spur_wire2 and
power_analog_wire2 are not read there; at ff it locked with doubled wire (flag from cycle 40, worst
period 1.57 ps, spur -43.23 dBc). These are listed under the project key `wire2`.

## Two commands

On a fresh machine of this project's kind (Debian with the EDA tools and `$PDK_ROOT/asap7`), from the
project's root:

    make sim     # set-up, then the main job: run A of the transistor loop at tt (lock, spur, power)
    make test    # set-up, then the tests: the measures' tests, the whole sign-off and the pending list

Both run `tools/setup.sh` first, which installs what is missing (ngspice, Icarus Verilog and Verilator
from Debian's packages; numpy and scipy from PyPI) and stops where a tool can't be had. `make sim` runs
the loop bench's run A alone at tt with the nominal wire load. `make test` is what CI runs (`.ci/run`).
`make line`, `make edge`, `make model` and `make ripple` run one bench at tt; `make line-seeds` runs the line's
10-seed mismatch sweep at every corner and load (CI runs 3 seeds); `make logic`, `make lint`
and `make reset-test` run the logic's checks. The plots' generators (`docs/gen/`) need matplotlib.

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
| `benches/` | the sign-off benches (`line.py`, `edge.py`, `loop.py`, `model.py`, `ripple.py`, `logic.sh`), their measures and decks, and the block decks (`blocks/`, with the crossings' driver) |
| `tests/` | the measures' tests on signals with known answers (`python3 tests/run.py`) |
| `model/` | the Verilog-A ring, the block stand-ins, the noise budget, the loop design sweep and the lock detector's study |
| `signoff/` | `alom.toml` (this implementation), `alom.limits.toml` (the locked specification), `pending` |
| `doc/` | `design_review.rst`, the design review's table |
| `docs/` | datasheet, `interfaces.md`, `loop.md`, `failures.md`, plots and their generators |

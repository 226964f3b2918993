# Alom

Alom is a ring-based multiplying DLL (MDLL) clock generator IP for the ASAP7 predictive 7 nm FinFET kit:
a 312.5 MHz reference in, a 4.375, 4.6875 or 5.0 GHz differential clock out (N = 14, 15, 16) for a
10 Gb/s half-rate serializer, at 0.7 V +-5 % and -40 to 125 C. A three-stage pseudo-differential ring
runs at N times the reference; every Nth rising edge the edge-replacement mux passes the clean reference
edge in place of the ring's own, which resets the ring's accumulated jitter. A bang-bang sampler decides
at each reference edge whether the ring's own edge came early or late, and a digital PI filter in
SystemVerilog tunes the ring through two delta-sigma RDACs (a 12-bit MASH 1-1 around a 6-bit string
RDAC for the integral path, a split 5-bit RDAC steered by the decision for the proportional path). The IP
carries its own lock and loss-of-lock flags, registers, band and code search, and a frequency and
phase monitor.

In this revision the whole transistor loop with the real RTL locks from a warm start at tt and ss
within the bench's window (lock flag from reference cycle 24, no output period more than 2.1 ps from
the mean, reference spur -42.7 and -43.8 dBc), and then takes a step of its reference period (run B)
against the fitted model's same step: 15.2 % apart at tt in CI (limit 20), 20.8 % with this commit's
smaller step and the model's gain corrected (design run). At ff the run stopped on a
collapsed time step at 118.5 ns, so no spur and no step were read there; with doubled wire load the ff
loop locked (-40.6 dBc), as the warm start now shares the loop's numerical integration. The replaced
edge leaves the mux within 1.5 ps of the ring's own at every corner (the edge bench), and the fitted
behavioural model, the noise budget and the ripple bench give: cold-start lock within 5.7 us at every
corner, random jitter 0.56 ps, ripple period jitter under 0.06 ps, the monitor's rows met. Not met: the
reference spur and the step at ff; the loop's bandwidth (over 8 MHz at tt and ff) and jitter peaking
(13 to 21 dB) at the register reset gains; the loop bench's cost and CI's time. Not built: the logic's
place-and-route flow, planted faults, and the leaf cells as xschem schematics. Each is on the pending
list, `signoff/pending`; the results below name their runs.

## Block diagram

```
 ref (50 ohm, 20 ps) --> ref_rx --rp/rn-------------------+
                           |  \--rclk (logic clock, bbpd clock)
                           v                              v
              +--> bbpd <--+ ring feedback      +---> edge_mux --> stage1 -> stage2 -> stage3 --+--> outbuf --> outp/outn
              |     | bb (SR latch)             |     ^ sel, en    (line_stage x3: band[3:0],   |    (20 fF a side)
              |     v                           |     |              vti, vtp, nbias)           |
              |   pmux <-- lpf_prop <-- rdac_prop.up      tspc_div <--------- line clock -------+
              |     |  <-- lpf_prop <-- rdac_prop.dn      |  N = 14/15/16, half-period sel, dv = line/N
              |     +--> vtp (gain K_int/10)              v
              |   lpf_int <-- rdac_int <-- int_sel[66:0] --+      bias (beta multiplier) -> nbias
              |     +--> vti                                |
              +------ bb, dv, rclk, sel ------------> alom_logic (SystemVerilog: rclk domain + dv counter)
                                                      sequencer, band and code search, PI + MASH 1-1,
                                                      lock/LOL, registers, monitor
```

## Results

Figures of the CI run of commit 834b221: `.ci/run` on a clean clone, with `signoff run signoff/alom.toml
-j 8`; bench logs under `build/signoff/alom/spec/BENCH/CORNER/`. It took 95 minutes on this machine's 8
cores (the plan's 75: missed, pending as ci_time) and ended SIGNOFF OPEN: every item that failed is on
the pending list. The commits after it change run B (the step 2.0 ps instead of 2.5, the model's gain
scaled as designed, no figure from a code still moving; design runs of that bench at tt and ss repeat
the CI run's run A figures and give step_err_pct 20.8 % at tt and no figure at ss: Design failures,
"Attempts at the step agreement", 3), merge two copies of the behavioural decks' runner, and bring the
documents and the pending list to that run. Every row not met is in `signoff/pending`; only a last line
of SIGNOFF PASS is signed off.

| row | limit | tt | ss | ff | run | status |
|---|---|---|---|---|---|---|
| range_low (GHz) | <= 4.3 | 2.34 | 1.55 | 3.73 | line bench, 10 seeds at 12 mV | met |
| range_high (GHz) | >= 5.2 | 8.08 | 5.40 | 12.04 | line bench, 10 seeds | met |
| band_overlap (%) | >= 3 | 10.2 | 7.3 | 14.1 | line bench, 10 seeds | met |
| edge_offset (ps, project) | within 1.5 | -0.20 | +0.45 | -0.08 | edge bench | met |
| edge_next (ps, project) | within 1.5 | -0.76 | -1.31 | -0.83 | edge bench | met |
| sel_rise_margin (ps, project) | >= 20 | 48.1 | 39.6 | 54.4 | edge bench, least over N = 14, 15, 16 | met |
| sel_fall_margin (ps, project) | >= 20 | 30.1 | 22.8 | 35.9 | edge bench, least over N = 14, 15, 16 | met |
| transistor_lock (flag) | 1, tt | 1 | - | - | loop bench, run A: flag from cycle 24, worst period 1.57 ps from the mean (limit 3.5) | met |
| ref_spur (dBc) | <= -35 | -42.68 | -43.83 | not read | loop bench, read with the flag up throughout the 32 read cycles | **missed** at ff: the run stopped on a collapsed time step at 118.5 ns (pending) |
| power_analog (mW) | <= 12, tt | 0.531 | - | - | loop bench at tt (every analog block, 5.0 GHz, 20 fF a side) | met |
| lock_time (us) | <= 6 | 5.09 | 5.62 | 5.09 | model bench: cold start, worst of N = 14, 15, 16 from band 0 and 15 | met |
| bandwidth (MHz) | 3 to 8 | 8.10 | 7.28 | 9.18 | model bench, L(z) at the measured detector error, register reset gains | **missed** at tt and ff (pending) |
| peaking (dB) | <= 1.5 | 16.6 | 20.9 | 13.1 | model bench, same L(z) | **missed** (pending) |
| random_jitter (ps) | <= 3.0, tt | 0.557 | - | - | model bench at tt (model/noise.py) | met |
| monitor_count, monitor_flag, monitor_inlock | 2, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | model bench (the RTL's monitor on the fitted loop) | met |
| ripple_jitter (ps) | <= 0.5 | 0.035 | 0.023 | 0.057 | ripple bench | met |
| logic_bench (failures) | 0 | 0 of 397 checks | - | - | logic bench (Verilator) | met |
| step_agreement (%) | <= 20 | 15.2 | (0) | not read | loop bench, run B (2.5 ps period step) against the model's same step | met at tt; at ss both codes were still slewing at the 40th edge, which the bench no longer counts; ff not read. This commit (2.0 ps, the model's gain corrected; design runs): tt 20.8, ss no figure (code still moving) (pending) |
| power_logic, flow_* | | | | | logic flow | not built (pending) |

The measures' own tests (`python3 tests/run.py`, each measure on signals with known answers): 68
passed, 0 failed (same CI run); 69 with this commit's test of a code still slewing.

Stretch rows (wire load doubled, same CI run): the line's range_high at ss is 4.99 GHz, under 5.2 (tt
2.30 to 7.47 GHz, 9.2 %; ss 1.52, 6.5 %; ff 3.67 to 11.17 GHz, 13.2 %); the loop with doubled wire load
locks at tt (flag from cycle 39, worst period 1.22 ps, spur -42.69 dBc, 0.552 mW, transistor_lock_wire2
= 1) and at ff (flag from cycle 23, spur -40.58 dBc, run with trap after gear collapsed at the start),
but at ss its flag rose at cycle 55, after the read window opened at 41, so no spur was read; run B is
not run with doubled wire (CI's time); on the model, lock time 5.10 / 5.42 / 4.89 us and the monitor
rows are met, bandwidth 8.48 / 6.13 / 8.88 MHz and peaking 20.3 / 9.2 / 10.4 dB are not; random jitter
0.569 ps at tt and ripple 0.020 / 0.010 / 0.055 ps are met (stretch rows, listed under the project key
`wire2`).

The analog power by block at tt (loop bench, CI run): line 0.236 mW, output buffer 0.179 mW (into 20 fF
a side), RDACs 0.065 mW, bias 0.030 mW, counter 0.019 mW, receiver 0.001 mW, sampler 0.001 mW. The loop
bench took 79.1 and 69.3 core-minutes at tt and ss with run B, and 45.5 to 54.7 with doubled wire (run A
alone) (`loop_core_minutes`, the machine shared with the other benches), against the plan's 35
(pending: loop_cost). The lock transient at tt: `docs/lock_tt.png` (generator `docs/gen/plot_lock.py` on
the CI run of 01b2495's `periods.csv` and `cycles.csv`, which the loop bench writes; run A at tt in the
CI run of 834b221 gives the same flag cycle and worst period). Tuning curves at every tap of every band
at tt, ss and ff: `docs/tuning_corners.png` (generators `docs/gen/tune_sweep.py` and
`docs/gen/plot_tuning.py`, design runs on this revision's cells). Phase noise by source at tt:
`docs/phase_noise_tt.png` (generator `docs/gen/plot_noise.py` on the model bench at tt of the CI run of
01b2495, whose figures the CI run of 834b221 repeats).

## Two commands

On a fresh machine of this project's kind (Debian with the EDA tools, `$PDK_ROOT/asap7`), from the
project's root:

    make sim     # set-up, then the main job: the transistor loop at tt (prints lock, spur, power)
    make test    # set-up, then the tests: the whole sign-off and the pending list (what CI runs)

Both run `tools/setup.sh` first, which installs what is missing (ngspice, Icarus Verilog, Verilator from
Debian's packages; numpy from PyPI) and stops where a tool can't be had. `make sim` runs the loop bench
at tt with the nominal wire load alone (`--at cwire=0.15f`), runs A and B: about 80 minutes of one core
(79.1 core-minutes in the CI run of 834b221). `make test` runs the measures' tests, then the whole
sign-off: 95 minutes on 8 cores in that CI run, over the 75 the plan allows (pending: ci_time); the six
loop runs, at 45 to 79 core-minutes each, and the stretch rows' runs starting after the nominal ones set
it. `make model` and
`make ripple` run those benches at tt alone. The plots' generators (`docs/gen/`) need matplotlib
(`python3 -m pip install matplotlib`).

## Tools

- `signoff` (on this machine's PATH) is the project's sign-off, and a tool the project needs:
  `signoff run signoff/alom.toml` from the project's root runs every check. Its last line is the
  verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed
  is on the pending list, `signoff/pending`, which `make test` prints.
- ngspice 45 with the kit's BSIM-CMG through OSDI, Icarus Verilog (the logic in the transistor loop, by
  ngspice's d_cosim), Verilator (the logic bench), OpenVAF (the behavioural ring), Yosys.

## Files

| folder | what |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE subcircuits with the reason for each size beside it |
| `parents/` | `line.sp` (mux and three stages) and `alom_analog.sp` (every analog block), included by benches |
| `rtl/` | the logic, one module a file (`alom_logic` top) |
| `tb/` | the Verilator logic bench and the d_cosim wrapper of the logic (registers at reset, boot of 3 cycles) |
| `benches/` | the sign-off benches (`line.py`, `edge.py`, `loop.py`, `model.py`, `ripple.py`, `logic.sh`), their measures and decks (`edgemeas.py`, `loopdeck.py`, `linetune.py`, `modeldeck.py`, `modelmeas.py`, `ripplemeas.py`; `stepmodel.py`, the model's side of the loop bench's run B; `model_cosim.sv`, the model bench's wrapper of the logic) and block decks (`blocks/`) |
| `tests/` | the measures' tests on signals with known answers (`python3 tests/run.py`) |
| `model/` | ideal stand-ins of every block and the Verilog-A ring (the behavioural loop, fitted per corner by the model bench), the noise budget `noise.py`, and `dloop.py` |
| `signoff/` | `alom.toml` (this implementation), `alom.limits.toml` (the locked specification), `pending` |
| `docs/` | datasheet, `interfaces.md`, `loop.md`, `review.md`, `failures.md`, plots and their generators |

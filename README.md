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

In this revision the replaced edge leaves the mux within 1.5 ps of the ring's own at every corner (the
edge bench), and the whole transistor loop with the real RTL runs clean from a warm start at tt, ss and
ff (no output period more than 2.3 ps from the mean), but its lock flag comes too late for the lock
row: at tt it rises eight cycles into the read window, at ss and ff not within the run, while the
integral path walks out the 8 mV kick that the ring's start gives vti (see Results). The
logic is whole (start-up sequencer with warm and cold starts, band and code search, PI filter and
modulator, lock detection, registers, monitor). Not built yet: the fitted behavioural model with its
noise budget (lock time, bandwidth, peaking, random jitter, the monitor's rows, run B), the ripple
bench, the logic's place-and-route flow, planted faults, and the leaf cells as xschem schematics; each is
on the pending list, `signoff/pending`.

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

Figures of the CI run of this revision: `.ci/run` on a clean clone of commit 12792dd, with `signoff run
signoff/alom.toml -j 8`; bench logs under `build/signoff/alom/spec/BENCH/CORNER/`. The commits after it
change documents, the pending list, and the edge bench's crossing measure, which now calls the loop
bench's identical function (its figures, recomputed from a kept design run of the same cells, agree to
every printed digit). That run's verdict was SIGNOFF FAIL for one item: the row transistor_lock, unmet,
was not on that commit's pending list. This revision puts it there; with it, every item that failed in
that run is on the list (read off that run's report.json), and no row of the list is without a failure.
The same `.ci/run` on a clean clone of that next commit (7320ab1) ended SIGNOFF OPEN in 68.3 minutes,
with every figure equal to the first run's.
Every row not met is in `signoff/pending`; only a last line of SIGNOFF PASS is signed off.

| row | limit | tt | ss | ff | run | status |
|---|---|---|---|---|---|---|
| range_low (GHz) | <= 4.3 | 2.34 | 1.55 | 3.73 | line bench, 10 seeds at 12 mV | met |
| range_high (GHz) | >= 5.2 | 8.23 | 5.50 | 12.22 | line bench, 10 seeds | met |
| band_overlap (%) | >= 3 | 12.8 | 9.2 | 17.0 | line bench, 10 seeds | met |
| edge_offset (ps, project) | within 1.5 | -0.14 | +0.52 | -0.19 | edge bench | met |
| edge_next (ps, project) | within 1.5 | -0.76 | -1.30 | -0.83 | edge bench | met |
| sel_rise_margin (ps, project) | >= 20 | 48.4 | 39.6 | 54.4 | edge bench, least over N = 14, 15, 16 | met |
| sel_fall_margin (ps, project) | >= 20 | 30.2 | 22.8 | 35.9 | edge bench, least over N = 14, 15, 16 | met |
| transistor_lock (flag) | 1, tt | 0 | - | - | loop bench, run A | **missed**: worst period 1.75 ps from the mean (limit 3.5), but the flag rose at cycle 56, eight cycles into the read window (pending) |
| ref_spur (dBc) | <= -35 | not read | not read | not read | loop bench | **missed**: read only with the flag up throughout the read window; at ss and ff the flag never rose in 80 cycles (worst periods 2.02, 2.23 ps) (pending) |
| power_analog (mW) | <= 12, tt | 0.531 | - | - | loop bench at tt (every analog block, 5.0 GHz, 20 fF a side) | met |
| logic_bench (failures) | 0 | 0 of 397 checks | - | - | logic bench (Verilator) | met |
| lock_time, bandwidth, peaking, random_jitter, monitor_* | | | | | model bench | not built (pending) |
| ripple_jitter | | | | | ripple bench | not built (pending) |
| step_agreement | | | | | loop bench, run B | not built (pending) |
| power_logic, flow_* | | | | | logic flow | not built (pending) |

The measures' own tests (`python3 tests/run.py`, each measure on signals with known answers): 10
passed, 0 failed (same CI run).

Stretch rows (wire load doubled, same CI run): range_high at ss is 5.08 GHz, under 5.2; the other range
and overlap rows hold (tt 2.30 to 7.61 GHz, 11.8 %; ss 1.52, 8.3 %; ff 3.67 to 11.34 GHz, 15.8 %).
The loop with doubled wire load: at tt it locks (flag from cycle 23, worst period 1.28 ps from the mean,
transistor_lock_wire2 = 1) with a reference spur of -42.81 dBc and 0.552 mW; at ss the flag rose at
cycle 71, after the read window opened (worst period 2.10 ps), and at ff it never rose (worst 1.71 ps), so
no spur was read there (same CI run; stretch rows, listed under the project key `wire2`).

The analog power by block at tt (loop bench, CI run): line 0.236 mW, output buffer 0.179 mW (into 20 fF
a side, which the loop decks now carry), RDACs 0.065 mW, bias 0.030 mW, counter 0.019 mW, receiver
0.001 mW, sampler 0.001 mW. The loop bench took 53.5, 50.1 and 55.6 core-minutes at tt, ss and ff
(`loop_core_minutes`, the machine shared with the other benches), against the plan's 35: its largest
step stays 2 ps (docs/failures.md, "Attempts at the loop bench's cost"). The lock transient at tt:
`docs/lock_tt.png` (generator `docs/gen/plot_lock.py` on that CI run's `periods.csv` and `cycles.csv`,
which the loop bench writes): vti's jump at the ring's start, the long replaced periods it gives, and
the integral path walking it out over about 150 ns. Per-band tuning at tt: `docs/tuning_tt.png`
(generator `docs/gen/plot_tuning.py` on the first cut's CI line-bench `tuning.csv`; the line's cells
have not changed since).

## Two commands

On a fresh machine of this project's kind (Debian with the EDA tools, `$PDK_ROOT/asap7`), from the
project's root:

    make sim     # set-up, then the main job: the transistor loop at tt (prints lock, spur, power)
    make test    # set-up, then the tests: the whole sign-off and the pending list (what CI runs)

Both run `tools/setup.sh` first, which installs what is missing (ngspice, Icarus Verilog, Verilator from
Debian's packages; numpy from PyPI) and stops where a tool can't be had. `make sim` runs the loop bench
at tt with the nominal wire load alone (`--at cwire=0.15f`): about 54 minutes of one core (53.5
core-minutes in the CI run). `make test` runs the measures' tests, then the whole sign-off: 71.6 minutes
on 8 cores in the CI run (429 core-minutes), within the 75 the plan allows (the six loop runs, at 50 to 56 core-minutes each,
set it). The plots' generators (`docs/gen/`) need matplotlib (`python3 -m pip install matplotlib`).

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
| `benches/` | the sign-off benches (`line.py`, `edge.py`, `loop.py`, `logic.sh`), their measures (`edgemeas.py`, `loopdeck.py`, `linetune.py`) and block decks (`blocks/`) |
| `tests/` | the measures' tests on signals with known answers (`python3 tests/run.py`) |
| `model/` | ideal stand-ins of every block and the Verilog-A ring (the behavioural loop), and `dloop.py` |
| `signoff/` | `alom.toml` (this implementation), `alom.limits.toml` (the locked specification), `pending` |
| `docs/` | datasheet, `interfaces.md`, `loop.md`, `review.md`, `failures.md`, plots and their generators |

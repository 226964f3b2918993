# Alom

Alom is a ring-based multiplying DLL (MDLL) clock generator IP for the ASAP7 predictive 7 nm FinFET kit:
a 312.5 MHz reference in, a 4.375, 4.6875 or 5.0 GHz differential clock out (N = 14, 15, 16) for a
10 Gb/s half-rate serializer, at 0.7 V +-5 % and -40 to 125 C. A three-stage pseudo-differential ring
runs at N times the reference; every Nth rising edge the edge-replacement mux passes the clean reference
edge in place of the ring's own, which resets the ring's accumulated jitter. A bang-bang sampler decides
at each reference edge whether the ring's own edge came early or late, and a digital PI filter in
SystemVerilog tunes the ring through two delta-sigma RDACs (a 12-bit MASH 1-1 around a 6-bit string
RDAC for the integral path, a split 5-bit RDAC steered by the decision for the proportional path). The IP
carries its own lock and loss-of-lock flags and registers; the frequency and phase monitor comes next.

This revision is the first cut: every analog block in transistors, the loop's logic in SystemVerilog,
the behavioural loop (ideal stand-ins and the real RTL) locking, and the whole transistor loop with the
real RTL running from a warm start at the typical corner. The transistor loop does not yet lock within
the bench's window (see Results); nothing is tuned for the other corners, and the plan's fitted model,
ripple bench, monitor and logic flow are not built.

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
              +------ bb, dv, rclk, sel ------------> alom_logic (SystemVerilog: rclk domain)
                                                      sequencer, PI + MASH 1-1, lock/LOL, registers
```

## Results

Figures of the CI run of this revision (`.ci/run` on a clean clone: `signoff run signoff/alom.toml
-j 8`, about 49 minutes); its bench logs are under `build/signoff/alom/spec/BENCH/CORNER/`. That run's
last line was SIGNOFF FAIL, on transistor_lock alone; that row now stands in `signoff/pending` with
everything else not met or not built, so this revision's verdict is SIGNOFF OPEN, which is not signed
off (the sign-off was not run again after that change of the list).

| row | limit | tt | ss | ff | run | status |
|---|---|---|---|---|---|---|
| range_low (GHz) | <= 4.3 | 2.34 | 1.55 | 3.73 | line bench, 10 seeds at 12 mV | met |
| range_high (GHz) | >= 5.2 | 8.23 | 5.50 | 12.22 | line bench, 10 seeds | met |
| band_overlap (%) | >= 3 | 12.8 | 9.2 | 17.0 | line bench, 10 seeds | met |
| transistor_lock (flag) | 1, tt | 0 | - | - | loop bench, run A | **missed**: the lock flag rose only at cycle 131 of 133, worst period 12.8 ps from the mean (pending) |
| ref_spur (dBc) | <= -35 | not read (no lock) | bench stopped | bench stopped | loop bench | **not measured** (pending) |
| power_analog (mW) | <= 12, tt | 0.496 | - | - | loop bench at tt (every analog block, 5.0 GHz) | met |
| logic_bench (failures) | 0 | 0 of 233 checks | - | - | logic bench (Verilator) | met |
| lock_time, bandwidth, peaking, random_jitter, monitor_* | | | | | model bench | not built (pending) |
| ripple_jitter | | | | | ripple bench | not built (pending) |
| step_agreement | | | | | loop bench, run B | not built (pending) |
| power_logic, flow_* | | | | | logic flow | not built (pending) |

Stretch rows (wire load doubled): range_high at ss is 5.08 GHz, under 5.2; the other range and overlap
rows hold; the loop at tt does not lock (pending with the nominal row).

The analog power by block at tt (loop bench, CI run): line 0.236 mW, output buffer 0.146 mW, RDACs
0.065 mW, bias 0.030 mW, counter 0.018 mW, receiver 0.001 mW, sampler 0.001 mW. Per-band tuning at tt:
`docs/tuning_tt.png` (generator `docs/gen/plot_tuning.py` on the CI run's line-bench `tuning.csv`). The
plot of the transistor loop's lock waits for a lock: `docs/gen/plot_lock.py` draws it from a run of
`benches/loop.py --keep`.

## Two commands

On a fresh machine of this project's kind (Debian with the EDA tools, `$PDK_ROOT/asap7`), from the
project's root:

    make sim     # set-up, then the main job: the transistor loop at tt (prints lock, spur, power)
    make test    # set-up, then the tests: the whole sign-off and the pending list (what CI runs)

Both run `tools/setup.sh` first, which installs what is missing (ngspice, Icarus Verilog, Verilator from
Debian's packages; numpy from PyPI) and stops where a tool can't be had. `make sim` takes about 45
minutes on one core (the loop bench's 42.7 core-minutes in the CI run); `make test` about 50 minutes on
8 cores.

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
| `tb/` | the Verilator logic bench and the d_cosim wrapper of the logic |
| `benches/` | the sign-off benches (`line.py`, `loop.py`, `logic.sh`) and block decks (`blocks/`) |
| `model/` | ideal stand-ins of every block and the Verilog-A ring (the behavioural loop), and `dloop.py` |
| `signoff/` | `alom.toml` (this implementation), `alom.limits.toml` (the locked specification), `pending` |
| `docs/` | datasheet, `interfaces.md`, `loop.md`, `review.md`, `failures.md`, plots and their generators |

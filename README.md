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
real RTL running from a warm start at the typical corner. The transistor loop does not lock yet: it
balances its sampler, but the reference's edge through the replacement mux does not match the ring's
own, so the replaced period is 3 to 6 ps short and the next one 5 ps long, beyond the 3.5 ps the lock
row allows (see Results and the design failures). Nothing is tuned for the other corners, and the plan's
fitted model, ripple bench, monitor and logic flow are not built.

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
-j 8`, started on the commit before this one, whose benches and cells are this one's but for the loop
bench's retry rule below); its bench logs are under `build/signoff/alom/spec/BENCH/CORNER/`. The session
ended before that run did: at its end the loop bench at ff with doubled wire load was still running
after a collapsed time step, so that run's last line was not read. The figures below are the benches' own
printouts. This revision's verdict is therefore not known from a run; every row not met is in
`signoff/pending`, and only a last line of SIGNOFF PASS would be signed off.

| row | limit | tt | ss | ff | run | status |
|---|---|---|---|---|---|---|
| range_low (GHz) | <= 4.3 | 2.34 | 1.55 | 3.73 | line bench, 10 seeds at 12 mV | met |
| range_high (GHz) | >= 5.2 | 8.23 | 5.50 | 12.22 | line bench, 10 seeds | met |
| band_overlap (%) | >= 3 | 12.8 | 9.2 | 17.0 | line bench, 10 seeds | met |
| transistor_lock (flag) | 1, tt | 0 | - | - | loop bench, run A | **missed**: flag up from cycle 35, but up for only 78 % of the read window (lol set); worst period 5.69 ps from the mean (limit 3.5): the replaced period and the next one (pending) |
| ref_spur (dBc) | <= -35 | not read (flag not up throughout) | not read (no lock) | not read (no lock) | loop bench | **not measured** (pending) |
| power_analog (mW) | <= 12, tt | 0.422 | - | - | loop bench at tt (every analog block, 5.0 GHz) | met |
| logic_bench (failures) | 0 | 0 of 233 checks | - | - | logic bench (Verilator) | met |
| lock_time, bandwidth, peaking, random_jitter, monitor_* | | | | | model bench | not built (pending) |
| ripple_jitter | | | | | ripple bench | not built (pending) |
| step_agreement | | | | | loop bench, run B | not built (pending) |
| power_logic, flow_* | | | | | logic flow | not built (pending) |

Stretch rows (wire load doubled): range_high at ss is 5.08 GHz, under 5.2; the other range and overlap
rows hold; the loop does not lock at tt (warm start tap 40.57, flag never up, worst period
14.3 ps from the mean, 0.442 mW) or at ss (worst 31.1 ps), and at ff its run had not ended (same CI
run; pending with the nominal rows).

The analog power by block at tt (loop bench, CI run): line 0.236 mW, output buffer 0.071 mW, RDACs
0.065 mW, bias 0.030 mW, counter 0.018 mW, receiver 0.001 mW, sampler 0.001 mW. The loop at tt took
87.2 core-minutes (`loop_core_minutes`, six loop runs sharing the machine), more than four times the
plan's 20. At ss the loop ran (warm start band 0, tap 21.88) and did not lock: worst period 27.4 ps
from the mean. At ff (band 10, tap 26.24; run again with trap after a step collapse at 40 ns) the flag
rose only at cycle 131, worst period 5.30 ps, 0.598 mW, 93.9 core-minutes. Per-band tuning at tt:
`docs/tuning_tt.png` (generator `docs/gen/plot_tuning.py` on the first cut's CI line-bench `tuning.csv`;
the line's cells have not changed since). The transistor loop's warm start at tt: `docs/lock_tt.png`
(generator `docs/gen/plot_lock.py` on the waveform file of the design run with ki_acq 5, ki_trk 4,
kp 2 of the design failures' attempt 4, `benches/loop.py --keep`): the lock flag rises at cycle 99,
and the two bands of points at about 196 and 205 ps are the replaced period and the one after it.

## Two commands

On a fresh machine of this project's kind (Debian with the EDA tools, `$PDK_ROOT/asap7`), from the
project's root:

    make sim     # set-up, then the main job: the transistor loop at tt (prints lock, spur, power)
    make test    # set-up, then the tests: the whole sign-off and the pending list (what CI runs)

Both run `tools/setup.sh` first, which installs what is missing (ngspice, Icarus Verilog, Verilator from
Debian's packages; numpy from PyPI) and stops where a tool can't be had. `make sim` takes about an hour
on one core (the loop bench's 87.2 core-minutes in the CI run were spent with six loop runs sharing
the machine); `make test` takes well over 90 minutes on 8 cores.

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

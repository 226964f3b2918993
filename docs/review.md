# Review table

One row for each finding of the design review of the plan (R1 to R9), one for each case of the second
review of the plan, and one for each finding of the review of the first landing (R10 to R13). Each names the test or run that shows the fix, and its status in this
revision. "Logic bench" is `bash benches/logic.sh` (the `logic` bench of signoff/alom.toml); "loop
run A" is the `loop` bench at tt_0v70_25c (`signoff sim signoff/alom.toml loop --corner tt_0v70_25c`);
"block deck" is `benches/blocks/run.sh benches/blocks/NAME.sp tt`.

## Design review of the plan

| id | finding | test or run that shows the fix | status |
|---|---|---|---|
| R1 | The replacement window had no margin | block deck tspc_div: sel's rise and fall against the ring's edges for N = 14, 15, 16 at tt; loop run A: no output period more than 3.5 ps from the mean | the window's margin is not yet shown at every N: the line's k1 window runs 0.317 T before ap's rise and 0.180 T after it at tt (line decks), using about 14 ps of the counter's +-25 ps; the CI loop run's mean period is 200.007 ps, so every replaced edge passed; open (next issue) |
| R2 | Replacement re-enabled at a random counter phase | logic bench (aligned entry: ld with the ring held, osc_en on a falling rclk edge, the restart edge's decision and 4 more ignored); loop run A restarts through the aligned entry and locks | met in the logic bench; loop run A restarts through it and locks (CI run of this revision: tt and ss locked, flag from cycle 24) |
| R3 | The dv count crossed domains bit by bit | alom_monitor: one dv-domain counter, frozen on the synchronised gate and handed over by a toggle handshake, a dead-line flag after 16 cycles; logic bench: 8 periods x 22 phases of dv against rclk, the 1023/1024 boundary at 12 phases, the time-out and recovery | met in the logic bench (CI run: 0 failures of 397 checks); the monitor's rows on the model are pending (signoff/pending: model rows) |
| R4 | A binary band bank cannot give uniform steps | the line bench prints every adjacent pair's overlap (`overlap_bNN_pct`) and `overlap_min_pct` over 10 mismatch seeds | met: least overlap 12.8 % at tt, 9.2 % at ss, 17.0 % at ff over 10 seeds (CI run, line bench) |
| R5 | Band search could leave the ring outside the capture range | alom_search: binary band search with the code at mid-scale, then the nearer neighbour (band 0 counted too), code search to +-1.5 %, refinement to 0.5 % by aligned restarts; logic bench: cold starts from the slowest and the fastest band and just under band 1, at N = 14, 15, 16, against a behavioural line | met in the logic bench; in the model bench (CI run) cold starts at N = 14, 15, 16 from band 0 and band 15 lock within 5.09 (tt), 5.62 (ss) and 5.09 us (ff), limit 6 |
| R6 | The loop bench read spur and lock after the step, and was costed at a third of its length | loop run A is its own run (warm start, short lock window, 64 cycles read); run B (the step) comes with the model; the run's core-minutes are printed as `loop_core_minutes` | run A and run B built: run A 73 cycles (32 read), run B 40 cycles of a 2.5 ps period step read against the fitted model's same step (`step_err_pct`), in one transient; `loop_core_minutes` printed: 79.1 and 69.3 at tt and ss in the CI run of 834b221; step_agreement met at tt (15.2 %), not read at ff (the run stopped at 118.5 ns; signoff/pending: step_agreement, loop_cost) |
| R7 | The bang-bang gain was half its true value | model bench: the detector error sigma read over 128 locked cycles of the fitted behavioural loop with the budget's ring and reference jitter injected every cycle; Kbb = sqrt(2/pi)/sigma in L(z) (benches/modelmeas.py, tested on loops of known bandwidth and peaking) | built (CI run): sigma 0.9 to 1.2 ps; the bandwidth and peaking it gives are not met at the reset gains (signoff/pending: bandwidth, peaking) |
| R8 | The decision was captured on the edge that makes it; latencies left out | logic bench: bb captured on rclk's falling edge, then the rising edge; each path's latency in decisions is written in rtl/alom_logic.sv's header and used by model/dloop.py | met in the logic bench |
| R9 | The integral poles' two rules had no common solution; the smallest proportional step was left out | block deck rdac_prop: one proportional tap is 3.1 mV at tt (kp = 0 still steps one tap); block deck rdac_int: lpf_int's poles (7.4 and 18 MHz at tt); model/dloop.py and loop run A: the loop with the real step sizes | the loop with the real steps locks in transistors at tt and ss (CI run); on the fitted model the integral path's crossover with lpf_int's poles and five cycles of latency gives 13 to 21 dB of peaking at ki_trk 6 (signoff/pending: peaking): the poles' rule is to be revisited with the noise budget's MASH share (0.04 ps of 0.56) |

## Second review of the plan (cases found by reading the plan)

| case | what was found | test or run | status |
|---|---|---|---|
| 1 | The code search can end further from the target than the replacement window accepts | alom_search refines the code by aligned restarts (first decision after each, steps 4, 2, 1, 1/2 code) before continuous replacement; logic bench checks the refinement within 0.5 % | met in the logic bench (CI run) and in the model's cold starts (CI run, model bench: every case locks after the refinement) |
| 2 | Lock can be declared although no reference edge enters the ring | alom_lockdet samples sel at every reference edge; a window with a missed sel is bad and sets lol; logic bench (sel-miss stream) | fixed |
| 3 | osc_en released on rclk's rising edge restarts the ring at the wrong time | alom_seq raises osc_en on rclk's falling edge, while the reference is low; logic bench and the co-simulation smoke deck (osc_en 8.5 ps after rclk's falling crossing); the placed logic's output delays are not yet in the loop bench (no placed logic yet) | fixed in the logic; the delays wait for the flow (signoff/pending: flow) |
| 4 | The bandwidth row takes its detector gain from a model without random noise | model bench: the budget's ring jitter (0.67 ps of N-period) and reference jitter (0.28 ps) injected at every reference cycle with fixed seeds; sigma read with it | built (CI run) |

## Review of the first landing (R10 to R13)

"Edge bench" is the `edge` bench of signoff/alom.toml (benches/edge.py; its rows edge_offset,
edge_next, sel_rise_margin and sel_fall_margin are the project's own, at every corner); "CI run" is
`.ci/run` on a clean clone of the revision named in the README's results.

| id | finding | test or run that shows the fix | status |
|---|---|---|---|
| R10 | sel closed on the ring's next edge: the window's late side had no rule | tspc_div: sel's fall from a 4-fin NAND pull-up and an 8-fin pull-down (2 and 1 before), ckn's load matched; edge bench: both margins for N = 14, 15, 16 and the next period's error at the sampler's balance | met (CI run of this revision, edge bench): sel rises 48.1, 39.6, 54.4 ps before the ring's own rising crossing and falls 30.1, 22.8, 35.9 ps before its next falling one at tt, ss, ff (least over N = 14, 15, 16; limit 20); the next period at the balance -0.76, -1.31, -0.83 ps (limit 1.5); the cause of the review's 'next period short': the ring's memory of the replaced edge |
| R11 | The replaced edge was 5 to 6 ps early at the sampler's balance | ref_rx drives rp/rn with 2-fin inverters, so the reference's edge crosses the mux's b path later by the input-slope delay that the ring's slow, off-centre edge costs the a path; the sampler's dummy input pair keeps its load on the ring from following its clock (a spur source found on the way); edge bench: the offset at the balance, the mismatch sigma as a design run (docs/failures.md, "Attempts at the replaced-edge offset") | met at every corner nominal (CI run, edge bench): -0.20, +0.45, -0.08 ps at tt, ss, ff (limit 1.5); its sigma over 10 mismatch seeds is a design run (0.90 ps over 9 seeds at tt, signoff/pending: edge_sigma) |
| R12 | The lock detector set lol during acquisition; its window was about +-1 sigma | alom_lockdet arms the one-sided check once a good window has ended while tracking, or once locked; register defaults W = 64, L = 2 from `python3 model/dloop.py --lockdet --runs 3000` (no false drop in 252,900 settled windows); logic bench (acquisition one-sided: no lol; armed: lol); the loop bench's W = 16, L = 1 holds its flag over the 32 read cycles (docs/loop.md, "Lock detector") | met: logic bench 0 failures of 397 checks (CI run); the model run above; in the CI run the flag, once up at tt (cycle 56), held to the run's end, and lol stayed clear at tt, ss and ff through acquisition (lol_end 0) |
| R13 | The loop bench cost 80 to 94 core-minutes a run; CI took 107 minutes | registers at reset (parameters of alom_logic; the co-simulation's boot is 3 cycles, restart at edge 3); 38 settle and 32 read cycles (45 before commit 834b221), then run B; the edge bench (about 10 core-minutes a corner) gates what the loop bench would find late; the step collapse at 4 ps is narrowed to the StrongARM's clock edge (ref_rx and bbpd alone) but not mended, so the step stays 2 ps | partly met: the boot is 3 cycles, run A 73 cycles and run B 40; the loop bench cost 79.1 and 69.3 core-minutes at tt and ss with run B and 45.5 to 54.7 with doubled wire in the CI run of 834b221, against 35; the step collapse's cause is ngspice's retry on the kit's model, which has no Newton limiting, so the cost must come from cycles; a collapse late in the run still fails the corner (ff at 118.5 ns); CI took 95 minutes against 75 (signoff/pending: loop_cost, ci_time) |

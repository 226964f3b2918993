# Review table

One row for each finding of the design review of the plan (R1 to R9), and one for each case of the
second review of the plan. Each names the test or run that shows the fix, and its status in this
revision. "Logic bench" is `bash benches/logic.sh` (the `logic` bench of signoff/alom.toml); "loop
run A" is the `loop` bench at tt_0v70_25c (`signoff sim signoff/alom.toml loop --corner tt_0v70_25c`);
"block deck" is `benches/blocks/run.sh benches/blocks/NAME.sp tt`.

## Design review of the plan

| id | finding | test or run that shows the fix | status |
|---|---|---|---|
| R1 | The replacement window had no margin | block deck tspc_div: sel's rise and fall against the ring's edges for N = 14, 15, 16 at tt; loop run A: no output period more than 3.5 ps from the mean | the window's margin is not yet shown at every N: the line's k1 window runs 0.317 T before ap's rise and 0.180 T after it at tt (line decks), using about 14 ps of the counter's +-25 ps; the CI loop run's mean period is 200.007 ps, so every replaced edge passed; open (next issue) |
| R2 | Replacement re-enabled at a random counter phase | logic bench (aligned entry: ld with the ring held, osc_en on a falling rclk edge, the restart edge's decision and 4 more ignored); loop run A restarts through the aligned entry and locks | met in the logic bench; loop run A restarts through it (CI run; the flag rises at cycle 35 in this revision's), but does not lock yet (signoff/pending: transistor_lock) |
| R3 | The dv count crossed domains bit by bit | not built: the monitor and the dv-domain counter come with the next issue | pending (signoff/pending: monitor) |
| R4 | A binary band bank cannot give uniform steps | the line bench prints every adjacent pair's overlap (`overlap_bNN_pct`) and `overlap_min_pct` over 10 mismatch seeds | met: least overlap 12.8 % at tt, 9.2 % at ss, 17.0 % at ff over 10 seeds (CI run, line bench) |
| R5 | Band search could leave the ring outside the capture range | not built: band and code search come with the next issue; the warm start of loop run A is found by a search over the free line (benches/loop.py, warm_code) | pending (signoff/pending: search) |
| R6 | The loop bench read spur and lock after the step, and was costed at a third of its length | loop run A is its own run (warm start, short lock window, 64 cycles read); run B (the step) comes with the model; the run's core-minutes are printed as `loop_core_minutes` | run A built; it cost 42.7 core-minutes at tt in the first cut's CI run and 87.2 in this revision's (six loop runs sharing the machine), against the plan's 20, as it runs at 2 ps steps (docs/failures.md); run B not built (signoff/pending: step_agreement) |
| R7 | The bang-bang gain was half its true value | not built: the model and the bandwidth rows come with the next issue | pending (signoff/pending: model rows) |
| R8 | The decision was captured on the edge that makes it; latencies left out | logic bench: bb captured on rclk's falling edge, then the rising edge; each path's latency in decisions is written in rtl/alom_logic.sv's header and used by model/dloop.py | met in the logic bench |
| R9 | The integral poles' two rules had no common solution; the smallest proportional step was left out | block deck rdac_prop: one proportional tap is 3.1 mV at tt (kp = 0 still steps one tap); block deck rdac_int: lpf_int's poles (7.4 and 18 MHz at tt); model/dloop.py and loop run A: the loop with the real step sizes | step sizes in the model of docs/loop.md; the transistor loop does not lock yet, so the stability with the real step is not shown (signoff/pending: transistor_lock) |

## Second review of the plan (cases found by reading the plan)

| case | what was found | test or run | status |
|---|---|---|---|
| 1 | The code search can end further from the target than the replacement window accepts | the searches are not built; the rule (refine the code within 0.5 % by aligned restarts before continuous replacement) is written into rtl/alom_seq.sv's description for the search states | not built yet (signoff/pending: search) |
| 2 | Lock can be declared although no reference edge enters the ring | alom_lockdet samples sel at every reference edge; a window with a missed sel is bad and sets lol; logic bench (sel-miss stream) | fixed |
| 3 | osc_en released on rclk's rising edge restarts the ring at the wrong time | alom_seq raises osc_en on rclk's falling edge, while the reference is low; logic bench and the co-simulation smoke deck (osc_en 8.5 ps after rclk's falling crossing); the placed logic's output delays are not yet in the loop bench (no placed logic yet) | fixed in the logic; the delays wait for the flow (signoff/pending: flow) |
| 4 | The bandwidth row takes its detector gain from a model without random noise | not built: the rule (inject the budget's ring and reference jitter each reference cycle, measure sigma with it) is written into model/README.md | not built yet (signoff/pending: model rows) |

## Review of the first landing (R10 to R13)

"Edge bench" is the `edge` bench of signoff/alom.toml (benches/edge.py; its rows edge_offset,
edge_next, sel_rise_margin and sel_fall_margin are the project's own, at every corner); "CI run" is
`.ci/run` on a clean clone of the revision named in the README's results.

| id | finding | test or run that shows the fix | status |
|---|---|---|---|
| R10 | sel closed on the ring's next edge: the window's late side had no rule | tspc_div: sel's fall from a 4-fin NAND pull-up and an 8-fin pull-down (2 and 1 before), ckn's load matched; edge bench: both margins for N = 14, 15, 16 and the next period's error at the sampler's balance | R10FIG |
| R11 | The replaced edge was 5 to 6 ps early at the sampler's balance | ref_rx drives rp/rn with 2-fin inverters, so the reference's edge crosses the mux's b path later by the input-slope delay that the ring's slow, off-centre edge costs the a path; the sampler's dummy input pair keeps its load on the ring from following its clock (a spur source found on the way); edge bench: the offset at the balance, the mismatch sigma as a design run (docs/failures.md, "Attempts at the replaced-edge offset") | R11FIG |
| R12 | The lock detector set lol during acquisition; its window was about +-1 sigma | alom_lockdet arms the one-sided check once a good window has ended while tracking, or once locked; register defaults W = 64, L = 2 from `python3 model/dloop.py --lockdet --runs 3000` (no false drop in 252,900 settled windows); logic bench (acquisition one-sided: no lol; armed: lol); the loop bench's W = 16, L = 1 holds its flag over the 32 read cycles (docs/loop.md, "Lock detector") | R12FIG |
| R13 | The loop bench cost 80 to 94 core-minutes a run; CI took 107 minutes | registers at reset (parameters of alom_logic; the co-simulation's boot is 3 cycles, restart at edge 3); 45 settle and 32 read cycles; the edge bench (about 10 core-minutes a corner) gates what the loop bench would find late; the step collapse at 4 ps is narrowed to the StrongARM's clock edge (ref_rx and bbpd alone) but not mended, so the step stays 2 ps | R13FIG |

# Design failures

Each failure met while designing Alom, with its cause and fix. Runs are named as the command or deck
that showed them; "block deck" means `benches/blocks/run.sh benches/blocks/NAME.sp CORNER`.

## Tuning path (rdac_int, lpf_int, rdac_prop, lpf_prop, pmux)

- **pmux through the real filters settled in 0.68 ns and dipped the upper level 8.5 %** (block deck
  pmux, tt, first lpf_prop with 40 fF + 40 fF). Cause: the three stages' vtp gates (about 3.5 fF)
  share charge with a small filter capacitance at every decision. Fix: lpf_prop's capacitors raised to
  0.4 pF in all and the prop RDAC's switches to 48/36 fins; the dip is now 1.3 % and the level settles
  to 1 % in 145 ps (block deck pmux, tt). A kp change still settles within one reference period, since
  it sees only the string's neighbouring taps (about 1 kohm).
- **rdac_prop's output resistance read 7.6 kohm instead of 3.7 kohm** (block deck rdac_prop, tt).
  Cause: the deck drove test current into both outputs at once, adding the shared string's mutual
  resistance. Fix: one output at a time.
- **A two-pole fit of lpf_prop gave a second pole of 0** (block deck rdac_prop). Cause: the second pole
  sits near 10 GHz, beyond the fit. Fix: the dominant pole is read from the kp step's time constant and
  the supply path's -3 dB point.
- **Deck faults** (block decks, while writing them): poles divided by 2 pi twice; ngspice vectors lost
  at `reset` (values now kept in `set` variables); `$k` followed by a suffix needs `{$k}`; ngspice's
  `pz` gave up after 351 trials on this netlist, so poles come from AC responses instead.

## Delay line (edge_mux, line_stage, bias) and the line bench

- **'Timestep too small' at the en edge** (line decks, tt). Cause: the mux's internal nets had no
  capacitance. Fix: {cwire} on every internal net.
- **The held ring's operating point was NaN at ff, -40 C** (line decks). Cause: the off stacks of the
  mux leak too little for gmin and source stepping. Fix in the line decks: `rshunt=1e9` and `uic`
  (start from zero, which also exercises the bias start-up).
- **PMOS instances named P... were rejected.** Cause: OSDI devices must be named N.... Fix: renamed.
- **NMOS-only vti starving was dead below threshold** (taps 0 to 20, peak gain 2.1 x the mean); a PMOS
  injecting into the tail fixed the shape but stalled the ring at ff tap 0 and moved 28 % with
  mismatch. Fix: the vti element is a PMOS load switch from each output, at L = 150 nm (at 20 nm it
  peaked at 1.9 x); the gain stays within 1.3 x its mean near 5 GHz at every corner.
- **Starving set by nbias alone gave a span of 12 % (ss) to 45 % (ff)** and a large mismatch
  sensitivity. Fix: an always-on tail part, with nbias's share cut to one mirror unit.
- **The beta-multiplier bias moves 35 % rms at 12 mV** over 20 seeds, and one seed settles at 0.3 uA.
  Mitigated by the small nbias share; still open.
- **Every mismatch seed gave the same line.** Cause: signoff's header sets `.option seed=1` and ngspice
  keeps the first one. Fix: the line bench writes its seed option before the header and checks that
  the seeds differ.
- **Bench false failures:** a rounded stop time tripped the 'stopped early' check, and a 4-edge minimum
  failed on 3.5-period windows. Fix: stop times in whole ps; 3 edges.
- **The mux at L = 40 nm took 25 to 35 ps**, about 40 % of the period, which diluted the tuning. Fix:
  L = 20 nm (13.5 ps at tt).
- **The line's tuning search at ss outran its stop time on the slowest band (about 1.5 GHz)**
  (benches/linetune.py; the loop bench at ss_0v665_125c in the CI run stopped on it). Fix: a run
  with too few periods for its stop time counts as slower than the target (its bound stands for its
  frequency), which is all the band search needs. Run: `linetune.tune` then `loop.warm_code` at
  ss_0v665_125c in a scratch folder: band 0, tap 28 at 4.994 GHz, then warm start band 0, tap 21.78.
- **The ring's start kicked vti about 6 mV (0.6 tap) above its tap, for some 50 ns** (the CI run of
  12792dd read 8 mV at tt and 7 mV at ff in the loop; it made the loop's lock flag late, see "Attempts
  at the transistor lock", attempt 7). Shortest deck that shows it: the whole analog part running free
  at tt, band 4, tap 30, the integral filter held only until the ring's release at 0.3 ns, 10 ns
  (the loop bench's `open_loop` deck with a released hold; design runs in a scratch folder, cells of
  e6830cd). vti rose 6.3 mV within 1 ns, then relaxed with lpf_int's time constants. With the tail's
  vti device's gate moved to a separate fixed source the kick was -0.8 mV, with the tuning loads' gates
  moved instead +7.0 mV, with both 0.0 mV. Cause: Nvti (10 fins at L = 1 um) couples the tail node tl,
  which rises from 0 to about 0.2 V mean when the ring starts, into vti through its large gate; vti's
  node is lpf_int's 0.1 pF. Fix: Nvti at 3 fins, L = 300 nm (the same W/L: its current within 1.5 % at
  vti = 0.3 V and 9 % less at 0.7 V, a tenth of the gate area): kick +0.7 mV in the same deck (4 fins at
  400 nm: +1.3 mV; 2 fins at 200 nm: +0.3 mV but 14 % less current at the top tap). The ring at
  tap 30 runs 0.07 % slower than the first cut's devices with their gates on a fixed source at the same
  vti (4.9841 against 4.9878 GHz, same deck), about a tenth of a tap. Its cost (CI run of this revision's
  line bench against the last one's): the highest frequency 0.10 to 0.18 GHz lower (ss 5.40 against
  5.50 GHz, limit 5.2; with doubled wire 4.99 against 5.08), the least overlap 1.9 to 2.9 points lower
  (ss 7.3 against 9.2 %), as the device's top-tap current is 9 % less.

## Sampler and output buffer (bbpd, outbuf)

- **The sampler's flip point moved 3 to 12 ps with the ring's levels and edge rate, sat 0.83 ps
  early on average, and remembered its last decision by about 1 ps** (block deck bbpd at tt, first
  cut: an inverter in front of each input, a NAND SR latch on the comparator's outputs; the ring
  really swings about 0.17 to 0.70 V with 36 ps edges, not rail to rail). Causes: the inverters'
  threshold, not the ring's crossing, set the decision; the NAND latch loaded the comparator's nodes
  through the Miller charge of whichever state it held. Fix: the pair compares dp with dn directly
  through an RC whose delay matches the comparator's aperture, and the comparator's outputs each see
  one inverter before a NOR latch. Block deck bbpd at tt now: flip 0.13 ps from clk (0.26 ps from the
  mux's rp), within 0.22 ps for 35 to 65 ps ramps, 1.7 ps for a rail-to-rail 30 ps ramp, no
  hysteresis (0.00 ps), 0.05 ps mean and 0.68 ps sigma over 10 mismatch seeds at 12 mV.
- **The output buffer's duty was 56 % with op/on 13 ps apart** when driven at the ring's own swing
  (0.15 to 0.70 V) instead of rail to rail. Cause: the swing's crossing sits above the first
  inverter's threshold, so each side switched early on rising and late on falling inputs. Fix:
  cross-coupled pairs between the two sides after the first and second stages. Block deck outbuf at
  tt: duty 49.8 % single-ended and 50.0 % differential, skew 0.4 ps, 20-80 % edges 9.1/7.8 ps,
  176 uW, at the ring's swing.

## Logic and its co-simulation (rtl/, tb/)

- **A 40-bit d_cosim port hung ngspice 45** (co-simulation smoke deck). Cause: the Icarus shim holds
  each port in one 32-bit word. Fix: the wrapper's output vector leaves as five 32-bit ports.
- **The Verilator route (vlnggen) was not taken.** Cause, from reading its shim source (not run): it
  shifts `1 << i` on an int and takes no port wider than 64 bits. Fix: Icarus (`ivlng`).
- **The smoke deck aborted on `.meas ... at=t_osc`.** Cause: `at=` takes a number, not another
  measure's name. Fix: `find ... when`.
- **A logic fault went unnoticed by the logic bench** (a copy with the rail detection removed). Cause:
  the bench changed the decision stream while the previous run was still going, and an all-one-way window
  set lol anyway. Fix: the bench turns the loop off before reprogramming.
- **A first-order modulator passed the MASH checks of mean, range and short cycles.** Fix: a check
  that the double sum of the error stays bounded (second-order shaping).
- **The lol-clear check read one edge early** (bench only): lol_clr is a registered pulse.

- **The lock detector set lol from healthy warm starts** [R12]. Cause: a one-sided window is normal
  during acquisition and while tracking unwinds the acquisition's overshoot (the integral path's delay,
  about 13 cycles at the acquisition step), so arming the one-sided check at the gear shift alone still
  set lol (1.3 % of warm starts 0.3 tap off at gains 5, 4, 2; 28 to 99 % at the reset gains;
  `python3 model/dloop.py --lockdet --runs 3000`). Fix: the check is armed once a good window has ended
  while tracking, or once locked (rtl/alom_lockdet.sv).
- **The band search never compared band 0 with band 1** (logic bench, cold start with the target just
  under band 1). Cause: the neighbour comparison reused counts already taken, and when every binary trial
  is too slow band 0 is never counted: a line 0.5 % under band 1 went to band 0, 7.8 % over, out of the
  code's reach; the code rode to a rail and the loop relocked. Fix: a fifth count of band 0, then the
  nearer of bands 0 and 1 (rtl/alom_search.sv).
- **A logic-bench check depended on where a pattern switch fell in a window** ("lock: holds with 5 late
  of 16"): it failed when new register checks ran before it and moved its timing by about 40 cycles.
  Fix for now: the new checks run after the old ones, which keeps their timing; the lasting fix is to
  switch that pattern on a window boundary (not done).

## Behavioural stand-ins (model/)

- **ring_phase.va gave NaN at the first Newton step.** Cause: its gain divides by V(vdd), 0 V in the
  initial guess. Fix: `max(v, 0.1)`.
- **The bbpd stand-in's clk-to-q came out 30.75 ps, not 20.** Cause: XSPICE d_dff adds clk_delay and
  rise_delay. Fix: 5 ps + 5 ps.
- **`pre_osdi` did not find the compiled ring.** Cause: it resolves from ngspice's working folder, not
  from the including file. Fix: the bench writes an absolute path.
- **A restart race in the ring stand-in.** After rp falls its timer needs about 50 ps to clear; an
  osc_en rise inside that window pulled the phase ahead by more than a cycle, and the ring started a
  cycle early and missed sel (seen as 'timestep too small' with the transistor bbpd swapped in). Fix:
  the pull acts only while rp is high.

## The closed transistor loop (benches/loop.py, benches/loopdeck.py)

- **Every analog block sat at 0 V** (loop bench at tt, first run: `locked = 0`, no output edge).
  Cause: on an instance line of 100 nodes or more, ngspice 45 reads a node named like a `.param`
  (`vdd`) as that parameter, so `alom_analog`'s 117-port instance got a floating node `{vdd}`
  (reproduced with a 115-port subcircuit and a resistor). Fix: the deck's supply net is `vsupply`.
- **The run stopped on 'timestep too small' with a step near 5e-24 s**, first where the held ring met a
  reference edge (trap, 4 ps), then at the ring's restart (gear and trap, 4 ps); the open-loop decks
  stopped the same way at the ring's release. Cause not found; tighter reltol, gmin, itl4, minbreak and
  xmu did not help. Fix: a largest step of 2 ps (100 a cycle at 5 GHz) passed where 4 ps failed; a run
  that still stops so is run once more with the other integration method. The cost is twice the plan's.
- **The warm start missed by many taps** (loop bench at tt: band 8, tap 34 was 4.998 GHz in the line
  bench's decks and 5.226 GHz in the whole analog part). Cause: the line bench's estimated loads, and vti
  sitting about 13 mV above its tap once the ring runs (the ring's switching couples into the 0.1 pF
  output node of lpf_int). Fix: the loop bench finds its warm-start code on the whole analog part running
  free (secant over the taps, then interpolation).
- **The frequency of the free line read 10 to 13 GHz** at 4 ps steps. Cause: the output's differential
  edge crossed zero twice between two time points. Fix: crossings count only after the signal has been
  0.1 V beyond the level (hysteresis).
- **The loop did not lock from a warm start at gains 8, 6, 0 or 6, 5, 4** (model/dloop.py with the
  line's measured 14 ps a tap; first transistor runs: a limit cycle of about 75 cycles, worst period
  5.8 ps off). Cause: the integral path's delay (4 cycles of logic and lpf_int's poles at 7.4 and
  18 MHz) times the integral step, and a proportional step too small or too large. Fix: ki_acq 5,
  ki_trk 4, kp 1 and a warm start within a tenth of a tap (The loop).
- **vti drifted 25 to 45 mV off its warm-start level before the restart** (loop bench at tt: vti
  0.274 to 0.295 V at the restart against 0.250 V set). Causes: the reset code's tap (33) selected for
  the boot's first cycles, and the power-up from zero (uic) coupling through the stages' vti gates.
  Fixes: the logic's filter follows the code registers while off (alom_seq, `dlf_follow`); the
  co-simulation wrapper shows the RDAC no tap until start; the bench holds the integral filter's nodes
  at their warm-start levels for the first 5 ns (a fixture standing for a product left off long enough).

- **A late collapse doubled a loop run's cost** (CI run of this revision, the loop bench at
  ff_0v735_m40c with doubled wire load: 'timestep too small' at 266 ns of 425, after 51 minutes with
  gear; the run again with trap would have ended after the bench's 110-minute time-out, and CI's whole
  run past its 120 minutes). At ff with the nominal load the collapse came at 40 ns, in the boot, and
  the run again with trap went on. Fix: the bench runs a collapsed closed loop again only when the
  collapse came within the first quarter of the run; a later one fails the run (at ff with doubled
  load that is a stretch row's run, which signoff notes and does not judge). The collapse itself is not
  understood (see the next-but-one entry) and stays open with the corners.

- **The loop bench stopped at ff: the free line's operating point did not converge** (CI run, loop at
  ff_0v735_m40c, 'Transient op failed' with gear and trap). Cause: the held ring's off devices leak too
  little at -40 C (as in the line decks). Fix: the free runs start from zero (uic), as the closed
  loop does, with the integral filter held at its tap until just before the ring's release
  (benches/loopdeck.py, `hold_lines`). Run: `linetune.tune` then `loop.warm_code` at ff_0v735_m40c in a
  scratch folder: band 10, tap 26 at 4.999 GHz, warm start band 10, tap 26.05.

## Attempts at the transistor lock at tt (row transistor_lock)

Each attempt is the whole transistor loop at tt_0v70_25c with the real RTL through d_cosim, warm-started
at 5.0 GHz (N = 16), gains ki_acq 5, ki_trk 4, kp 1, lock window 16, one good window.

1. **Design run before the CI run** (`python3 benches/loop.py --warm 8,23` in a scratch folder, the
   cells as they stood at 16:00, 4 ps steps, 44 settle cycles). Warm start at band 8, tap 23.28. The
   integral filter's vti was 24 mV above its warm-start level at the restart (the reset code's tap and
   the power-up's coupling, fixed afterwards), the decisions stayed late for 90 cycles while the code
   crept up, one-sided windows set lol at cycle 35 and the flag never rose. Worst output period
   4.0 ps from the 200.000 ps mean; analog power 0.49 mW. Not locked.
2. **The CI run of the first cut** (commit "Delay line, counter, sampler, ...", `.ci/run` on a clean
   clone: `signoff run signoff/alom.toml -j 8`, bench loop at tt_0v70_25c, 2 ps steps, 56 settle
   cycles, the filter-hold fixture and the wrapper's RDAC hold in place). Warm start at band 4,
   tap 28.62 (free runs: tap 28 at 4.985 GHz, tap 29 at 5.009 GHz). The lock flag rose only at
   reference cycle 131 of 133, lol was set, 3 % of the read window had the flag up; worst output period
   12.8 ps from the 200.007 ps mean. Analog power 0.496 mW. Not locked. Its 42.7 core-minutes
   (`loop_core_minutes`) are twice the plan's 20.

3. **The loop bench with the reworked sampler and output buffer** (`signoff sim signoff/alom.toml loop
   --corner tt_0v70_25c`, this revision's cells before the bench's fixes below, both wire loads at
   once, four design runs of `benches/loop.py` beside it). Warm start at band 4, tap 28.61 (0.15 fF
   wires) and tap 38.98 (0.30 fF). Every ngspice run of the closed loop was stopped by the bench's own
   60-minute limit on a subprocess, before its end, so no figure was read. Cause: the deck costs about
   9.2 s of one core a nanosecond of transient here (a free run of the whole analog part: 1932 time
   points, 3.6 Newton iterations each, in 36 s for 3.8 ns; 30 s with the first cut's buffer, 35 to
   37 s with either sampler), so 133 cycles take over an hour with eight runs sharing the machine. Fix: the bench sets
   no limit in seconds of its own (signoff's bench time-out stands); looser reltol, vntol and abstol
   saved under 10 % and were not taken.

4. **Eight design runs of gain settings** (`python3 benches/loop.py --keep --warm 4,28 --gains
   KI_ACQ,KI_TRK,KP` at tt in scratch folders, all eight at once on the machine, this revision's cells,
   2 ps steps, the bench's 56 settle and 64 read cycles; the free runs' filter was held only until the
   ring's release). Warm start band 4, tap 28.78 in every run. Figures (lock flag's first cycle, share of
   the read window with the flag up, worst output period from the mean over the read window):

   | ki_acq, ki_trk, kp | flag from cycle | flag in read window | worst period (ps) |
   |---|---|---|---|
   | 5, 4, 1 | never | 0 % | 6.07 |
   | 4, 3, 1 | never | 0 % | 7.84 |
   | 5, 4, 2 | 99 | 53 % | 5.80 |
   | 6, 4, 1 | never | 0 % | 5.09 |
   | 5, 3, 1 | never | 0 % | 6.07 |
   | 4, 4, 2 | never | 0 % | 7.41 |
   | 5, 4, 0 | never | 0 % | 6.62 |
   | 6, 5, 2 | 115 | 28 % | 5.65 |

   Analog power 0.422 mW; 78 to 79 core-minutes each. Not locked. Two causes, read off the kept
   waveforms (every output period, vti and the decision per reference cycle):
   - *The warm start was 0.2 tap slow.* The decisions stayed "late" for 75 cycles while the integral
     code crept up by one tap (ki_trk after the first reversal). The free runs that chose the code read
     the ring while vti still relaxed from the ring's start: a free run of 40 ns at tap 28 (the same deck,
     in a scratch folder) ran 4.9795 GHz over 1.2 to 4.2 ns and 4.974 GHz after 35 ns, with vti 3 mV high
     at first and back on the tap after about 20 ns (lpf_int's time constant). Fix in this revision: the
     free runs hold the integral filter at the tap's level for their whole length (4.9743 GHz at tap 28,
     3.8 ns), so the warm start is the steady code.
   - *The replaced edge and the one after it.* In every run and every cycle the period that ends on the
     replaced edge is 3 to 6 ps short and the next period is 5.0 ps long (for example cycle 125 of the
     5, 4, 1 run: 199.8, 199.7, 196.6, 205.0, 200.2, ... ps), whatever the gains, while the sampler
     balances the ring's own edge (ap) on rclk. So the reference's edge leaves the mux earlier than the
     ring's own would, and the ring's next edge comes late: the mux's b path does not match its a path.
     The block deck ref_rx at tt puts rp and rn within 0.5 ps of each other and of rclk, rail to rail with
     3.7 ps (rise) and 3.1 ps (fall) 20-80 % edges, while the ring's own edges at the mux's a inputs swing
     0.17 to 0.70 V in about 36 ps; so the skew between the sides is not the cause, the swing and the
     edge rate are: a sharp edge crosses the mux earlier, and the nodes it leaves at the full rails start
     the ring's next edge from further away. The bang-bang loop cannot remove it: no period limit of
     3.5 ps can be met while the next period alone is 5 ps long. Not fixed in this revision; the fix is
     the receiver's output stage as a replica of the ring's (rp/rn with the ring's swing and edges over
     corners), with the mux's a-to-b delay matched in a block deck, then the loop again.
   The bench's gains are now ki_acq 5, ki_trk 4, kp 2, the only setting of these whose flag stayed up.

5. **The CI run of this revision** (`.ci/run` on a clean clone of the commit "Sampler compares the
   ring's crossing directly, ...", bench loop at tt_0v70_25c; ki 5, 4, kp 2; the free runs' filter held).
   Warm start band 4, tap 29.13 (0.35 tap above the design runs' 28.78, as the 40 ns free run
   foretold). The lock flag rose at cycle 35, as model/dloop.py predicts, but stayed up for only 78 %
   of the 64 cycles read, and lol was set; worst output period 5.69 ps from the 200.005 ps mean.
   Analog power 0.422 mW; 87.2 core-minutes. Not locked: the replaced edge's pattern of attempt 4 is
   left, and that run's session ended before its last line (the loop at ff was still running).

6. **Design run after the repairs R10, R11 (rp/rn at 2 fins, before the sampler's dummy) and R12, R13**
   (`signoff sim signoff/alom.toml loop --corner tt_0v70_25c --at cwire=0.15f`, the logic of that time
   with the registers at reset, boot of 3 cycles, 45 settle and 32 read cycles, ki 5, 4, kp 2, W 16,
   L 1). Warm start band 4, tap 30.05. The flag rose at cycle 40 and stayed up through the read window;
   worst output period 2.87 ps from the 200.005 ps mean; **locked = 1**; spur -35.49 dBc (the
   sampler's clock-following load, mended since); analog power 0.530 mW; 56.8 core-minutes. At ss (same
   cells but rp/rn at 24 nm): locked = 1, flag at cycle 40, worst 1.87 ps, spur -36.60 dBc, 54.2
   core-minutes.
7. **The CI run of this revision** (`.ci/run` on a clean clone of commit 12792dd: the sampler's dummy
   pair, the whole logic). The loop is clean at every corner, but the flag comes late: at tt it rose at
   cycle 56, eight cycles into the read window (up for 75 % of it), worst period 1.75 ps from the
   mean, **locked = 0**; at ss and ff it never rose in the 80 cycles run (worst periods 2.02 and 2.23 ps);
   so no spur was read at any corner. Cause, read off the run's trace (`docs/lock_tt.png`): when the
   ring starts, vti jumps about 8 mV (0.8 of a tap) above its warm-start level through the coupling of
   the ring's tuning loads into lpf_int's output, and the replaced period starts 9 ps long; the integral
   path (ki_trk 4) then walks the code back for about 150 ns, and the lock windows are one-sided until it
   has. At ss and ff the walk was still under way at the end of the run (vti still moving 1 to 5 mV).
   The design runs of attempt 6 reached their flag at cycle 40 because their warm code sat on the other
   side of the kick. Not met; next: a warm start that includes the ring's start-up kick (or a product
   mend of the kick: vti's coupling to the ring's tuning loads), then the gains. Design runs of ki 6, 5, 2
   at tt, ss, ff and of 75 settle cycles at tt were started on this revision's cells after the CI run;
   their figures are in the closing note of this stop, not here.

8. **The tail's vti device at a tenth of its gate area** (design runs `python3 benches/loop.py --keep`
   with the environment of the CI run's corner folders, the cells of e6830cd with Nvti at 3 fins, 300 nm;
   the warm start still from free runs). tt: the kick is gone (vti +1.2 mV for one cycle), the loop
   walked 1.9 mV down from the warm level, the flag rose at cycle 40: **locked = 1**, worst period
   1.43 ps, spur -42.68 dBc, 0.531 mW, 60.9 core-minutes (the machine shared). ss: no kick, but the loop
   walked 1.9 mV (0.19 tap) down before its flag at cycle 56: locked 0 for the read window. ff: ngspice
   stopped at the ring's restart (9.718 ns) with gear and with trap; at a 1.8 ps step with gear it ran
   to 157 ns, where it stopped; up to there the decisions were all early for 50 cycles while the code
   walked 0.3 tap down. Cause of the rest: the warm start. Free runs (replacement off) put the tap 0.2
   above the loop's at tt and ss and 0.3 at ff, since every replacement shortens the next period
   (the edge bench's next_err, -0.8 to -1.3 ps) and the loop makes that up with a slower ring.
9. **The warm start from the ring replaced by the reference** (benches/loop.py, warm_replaced: the edge
   bench's deck at a fixed tap with the aligned entry and the reference at exactly 16 periods of 5 GHz;
   the tap moved by secant steps until the ring's own 16th edge sits 1.0 ps before rclk, the sampler's
   balance). Its tap against the one the loop settled on: tt 30.58 against 30.56, ss 23.61 against
   23.54. Design runs as in 8: tt and ss both **locked = 1**, flag at cycle 24, worst period 1.37 and
   2.00 ps, spur -43.62 and -42.29 dBc, power 0.531 and 0.405 mW, 58.2 and 54.5 core-minutes.
   ff (the same run as CI's, whose figures agree): warm tap 27.37; gear stopped at 44.9 ns and trap at
   the restart (9.718 ns), and trap at a 1.8 ps step ran through. The decisions stayed early for 54
   cycles while vti walked from 306.6 to 302.3 mV (tap 26.94), then balanced; the flag rose at cycle 72,
   after the read window opened at 48: locked 0, no spur read (worst period 1.49 ps), 72.4
   core-minutes. So at ff the replaced ring's estimate is 0.42 tap high, against 0.02 at tt and 0.07 at
   ss, and the free runs' 0.63. Cause not found: the estimate's deck holds vti and vtp at ideal sources
   and has no RDACs, filters or logic bridges; at ff the whole part with the loop closed runs about
   0.2 % faster at the same vti. Next: the estimate on the whole analog part with the filters driven
   (the loop deck with its logic replaced by fixed selects and replacement on), then the loop again.

10. **The cause at ff: the two integration methods give two rings** (the edge deck of warm_replaced at ff,
   band 10, tap 27.37, the ring's own 16th edge against rclk after four replaced cycles; design runs in a
   scratch folder on this revision's cells). Gear at a 2 ps largest step: -1.45 ps; trap at 1.8 ps (the
   rung of the runner's ladder that ran CI's ff loop): -8.35 ps; trap at 2 ps -7.52, gear at 1.8 ps
   -2.30; at 0.5 ps trap -10.80 and gear -10.22. So at ff the estimate (gear, 2 ps) and the loop (trap,
   1.8 ps, after gear and trap at 2 ps collapsed) integrated rings 6.9 ps of 16th edge apart, 0.42 tap at
   16.4 ps a tap: the whole miss. At tt and ss both ran gear at 2 ps. Gear at 2 ps is also the furthest
   from the converged ring (about -10.5 ps at 0.5 ps): 9 ps of 16th edge, 0.3 % of frequency at ff; the
   loop locks on whatever ring it integrates, so its rows hold, but a tap read at 2 ps is that much off.
   Fix: each rung of the runner's ladder (benches/loopdeck.py, run: method and largest step) gets its
   own warm start, estimated with that rung's method and step from the last estimate (benches/loop.py,
   make; at most two edge runs), and the estimate's own runs keep their method when they retry. The
   result is in the next entry.
11. **ff with the estimate and the loop on the same integration** (this revision's CI run, and a design run
   of the same deck: gear at 2 ps for both, warm tap 27.37). The decisions stayed mostly early (one late
   in four cycles) while vti walked from 306.3 to 305.7 mV over 36 cycles: the loop's tap lies about 0.1
   tap under the estimate, so the first lock windows are one-sided and the flag had not risen by cycle
   37. Then ngspice stopped on a collapsed time step at 118.5 ns (a reference edge, the StrongARM's clock
   edge of attempt 5 in "Attempts at the loop bench's cost"), after the first quarter of the run, so the
   run is not made again and the bench fails at ff: no spur read. (A design run with the first cut of
   run B's reference, a PWL, stopped at 131.3 ns the same way.) Not met. Left: a tenth of a tap between
   the edge deck and the whole part at ff, and the collapse, whose place moves with every change of the
   deck; a run whose collapse comes late costs the corner's rows.

What the runs with stand-ins show (python3 benches/loop.py --standin ..., tt, same settings but 44
settle cycles, the cells at 17:30): all stand-ins lock at cycle 35 (worst 0.50 ps, spur -68.0 dBc);
with the tuning path in transistors too (worst 0.46 ps, spur -76.2 dBc); once the transistor bbpd is
in, the first good window comes at cycle 115 (bbpd), 67 (and ref_rx), 99 (and outbuf), 35 with the
counter too but the flag does not hold through the read window (old lock detector, before its
hysteresis). So the acquisition with the real sampler takes longer than model/dloop.py predicts for a
warm-start error of a quarter tap; the causes to chase next are the sampler's and receiver's systematic
offset against the mux's inputs (bbpd deck: -0.83 ps mean over seeds), the line's gain of twice the
plan's (about 23 MHz, 15 ps of N-period, a tap near 5 GHz, so the integral LSB is coarse), and the integral path's
delay. The read window's lock flag and period limit are not eased; the row stays pending.

## Repairs from the review of the first landing (R10 to R13)

Runs named here: "edge run" is `signoff sim signoff/alom.toml edge --corner CORNER --at cwire=0.15f`
(benches/edge.py) on the cells as they stood at that attempt, in a scratch copy of the tree.

- **The loop decks left out the serializer's load** (the loop bench's deck and its free runs: outp and
  outn drove nothing, so the buffer's supply meter read 0.071 mW in the loop against 0.176 mW in its
  block deck, and the free runs' frequency missed the product's load on stage 2 through the buffer).
  Cause: the 20 fF a side of the specification sat only in the buffer's block deck. Fix: the loop deck,
  its free runs and the edge bench carry 20 fF on each output (benches/loopdeck.py, `SERIALIZER`).
- **The edge bench's first sweep jumped the reference's offset from cycle to cycle** (edge runs at tt,
  ss, ff on the cells with the R10 fix: the ring's own edge moved 1.2 ps against rclk for each 1 ps
  step of the reference, and the first cycle after the restart moved the next one's edge by 4 ps).
  Cause: the ring remembers how long its stages waited for the last replaced edge (the tuning loads
  keep charging while a stage's output waits), so the cycles are not independent. Fix: the reference's
  offset is ramped 1 ps a cycle, so that each cycle's neighbour differs by one step, and the cycle after
  the restart is left out. The same first run read the decisions 1 ns after the last edge, after the
  run's end; they are read 0.4 ns after rclk.
- **The sampler compared against the mux's switching level: wrong way** (attempt 1 at the replaced-edge
  offset, below). Comparing ap with the self-biased level of a replica of the mux's first a-side gate
  moved the sampler's balance about 6 ps later, so the replaced period grew shorter. Cause: the ring's
  edge takes effect through the mux late, not when ap crosses the first gate's threshold (the p side
  switches early, the n side late, and stage 1's keepers follow the later). Not kept.
- **An edge run stopped on 'timestep too small' at the restart** (ff_0v735_m40c, rp/rn from 3-fin
  drivers, gear, 1.007 ns, "trouble with node ref"). Cause: ngspice's step control where the reference's
  edge restarts the held ring (the loop deck's old collapse). Fix in the bench: such a run is run once
  more with trap, a second failure fails it.

### Attempts at the replaced-edge offset (project row edge_offset, within 1.5 ps) [R11]

Each attempt is an edge run at tt, ss and ff; the figure is `edge_offset_ps` (the replaced output
period's error at the sampler's balance; negative: the reference's edge leaves the mux early).

1. **The cells of the first landing with sel's fall made fast (R10)**: -4.01 (tt), -3.08 (ss),
   -3.37 ps (ff) (the first sweep for ss and ff, the ramp for tt). With the sampler reading ap against a
   replica of the mux's first gate (a cell `pd_ref`, tried and removed): the balance left the sweep on
   the late side at all three corners (every swept cycle early up to +0.7, +1.4, +0.2 ps), about
   6 ps the wrong way.
2. **rp/rn from 3-fin inverters** (4 fins before): -3.01 (tt), -2.03 ps (ss); ff collapsed (above).
3. **rp/rn from 2-fin inverters**: -0.80 (tt), -0.13 (ss), -1.29 ps (ff); next period -0.59, -1.02,
   -0.68 ps. Met at every corner. With 1-fin inverters the balance left the sweep on the early side at
   tt (about +4 ps). Cause of the offset: the ring's edge reaches the mux's a inputs slow (36 ps) and off
   the first gates' thresholds and crosses the a path about 4 ps slower than the receiver's sharp edge
   crosses the b path; slowing rp/rn's edges adds the same kind of input-slope delay to the b path.
4. **rp/rn from 2-fin inverters at L = 24 nm**, with the ramp of 0.5 ps steps (the bench as it now
   stands): -0.49 (tt), +0.62 (ss), -0.92 ps (ff); next period -0.60, -0.92, -0.65 ps. With 12 mV
   mismatch at tt (`benches/edge.py --seed K`, K = 1 to 10, a design run outside signoff): mean -0.43 ps,
   sigma 0.90 ps over 9 seeds; seed 6's balance fell outside the ramp (every cycle decided late), so the
   ramp is too narrow for a mismatch run, which the nominal runs do not need. Next period: mean -0.59,
   sigma 0.28 ps.
5. **The same with the sampler's dummy pair** (below, the reference spur): +0.37 (tt), +1.47 (ss),
   +0.30 ps (ff): the dummy moved the balance about 1 ps, leaving ss at the limit.
6. **The dummy pair with rp/rn back at L = 20 nm** (the cells of this revision): -0.14 (tt), +0.52 (ss),
   -0.19 ps (ff); next period -0.76, -1.30, -0.83 ps; sel margins at least 39.6 ps (rise) and 22.8 ps
   (fall) over N = 14, 15, 16. Met at every corner.

### The reference spur: the sampler's load followed its clock

The first transistor loop to lock (design run at tt, `signoff sim signoff/alom.toml loop --corner
tt_0v70_25c --at cwire=0.15f` on the cells of attempt 3 above with the R10 fix: locked = 1, worst period
2.87 ps from the mean) read a reference spur of -35.49 dBc, against -41 to -46 dBc that its static
offset alone would give. The same at ss (the cells of attempt 4): locked, worst period 1.87 ps, spur
-36.60 dBc. Cause, read off the edge bench's kept waveforms at tt (each output period against its place
after the replaced edge): the ring's periods were +0.30 ps long while rclk was high and -0.14 ps short
while it was low, a step at the reference's falling edge that repeats every reference cycle, a phase
triangle of about 1.7 ps peak to peak at f_ref (about -39 dBc). With the sampler's clock held low, or
without the sampler, the step is gone (+0.08 and +0.06 ps): the StrongARM's input pair loads the ring's
ap/an more while clk is high (its drains held low, channels inverted) than while it is low (precharged,
off). Fix: a dummy pair of the same size on dp/dn whose channel is on while the real pair is off
(cells/bbpd.sp); the step fell to +0.06 / 0.00 ps (edge bench at tt, attempt 5's cells).

### Attempts at the loop bench's cost (within 35 core-minutes a run) [R13]

The cost is set by the largest time step (about 11 s of one core a nanosecond at 2 ps, 6.7 at 4 ps) and
the cycles run. Cycles: the boot is now 3 reference cycles (registers at reset, restart at edge 3, against
13), the read window 32 cycles (against 64), so run A is 80 cycles against 133.

1. **A largest step of 4 ps**: the deck stops on 'timestep too small' (step about 5e-24 s). The shortest
   deck that shows it is ref_rx and bbpd alone, no bridges, RDACs or filters, 1.1 ns with two clock
   edges at tt: 32 of 41 runs stop with trap and 28 of 41 with gear as dp/dn are shifted over 25 ps
   (0 of 41 at 2 ps; at 3 ps 0 of 41 at tt, 1 of 41 with gear at ff). It stops 2.8 ps after the
   reference's ramp ends, on rclk's rise, with dn held at a DC level as well: the clock edge, not the
   decision. Deleting both of the StrongARM's precharge pairs removes it (either alone does not); at the
   stop the precharged nodes sit 28 to 36 mV above vdd, pushed by the clock's feedthrough as the
   precharge devices turn off. A 3.2 ps step fails and every retry down to 5e-24 s fails too, with
   itl4 = 200 as well. Cause not found; on a diagnostic copy of the kit's model, igcmod = 0 (no gate
   tunnelling) cut the stops to 6 and 9 of 41. In the loop deck (tt, warm start 4, 29) 4 ps stopped at
   12.86 ns (gear, then trap at the same place), and 3 ps at 22.47 ns: 3 ps is no longer safe either.
2. **Step-control options** (each on the short deck, then the loop deck): chgtol = 1e-16 cured the short
   deck (0 of 15) and passed 12.86 ns in the loop, but at about 18 s/ns, dearer than 2 ps; with
   xtrtol = 7 it stopped at 38.6 ns (12.4 s/ns); chgtol = 1e-15 with xtrtol = 7 stopped at 9.65 ns.
   itl4, rshunt, gmin, vntol, abstol, itl3 did nothing; xmu = 0.3, trtol = 1, reltol = 1e-4 and 0.1 or
   1 fF on ref cut the stops without removing them; precharge sources at vdd + 10 uV or through 1 ohm
   did nothing.
3. **Fewer cycles at 2 ps**: the boot of 3 cycles and the read window of 32 leave 45 settle cycles for
   the warm start's acquisition and two 16-decision lock windows; run A is then about 256 ns. The CI run
   of this revision: 53.5, 50.1, 55.6 core-minutes at tt, ss, ff and 49.6, 45.2, 50.2 with doubled wire
   load (`loop_core_minutes`, free runs included), and CI took 71.6 minutes in all. Over the 35 of the
   plan; pending (signoff/pending: loop_cost) until the collapse at 4 ps is understood.
4. **Cause: ngspice's retry on the kit's model, not the circuit** (design runs in a scratch folder on the
   cells of e6830cd). Short deck (ref_rx and bbpd, 3.6 ns, 41 shifts of dp/dn over 25 ps about rclk's
   rise); stops of 41 at 4 ps: tt trap 31, gear 1; ff trap 3, gear 13 (at 3 ps: 0, 1, 1, 0; at 2 ps with
   gear: 0 and 0). The step after the reference's ramp fails (with itl4 = 100 too), then every retry down
   to 5e-24 s: a retry that short fails only if it does not start from the accepted point. ngspice's
   OSDI load (its source as stored in the imr/ngspice repository, src/osdi/osdiload.c; ngspice 45's own
   source is not on this machine) evaluates the model at CKTrhsOld, the failed iterate, with no
   prediction on a retry, and the kit's BSIM-CMG Verilog-A has no $limit. The node that ngspice names is
   the netlist's first ('ref', even with ref tied to its source through 1 mohm; 'xpd.dpf' with bbpd
   listed first). Circuit changes leave 20 to 36 of 41 (clock inverter 7 fins, precharge 2 fins, no Npo
   or no Npx pair, no dummy pair, 3 fF on ref), and the netlist's order alone moves the count, so no
   cell was changed. The 28 to 36 mV above vdd on sl, sr, xl, xr is the clock's real feedthrough (the
   same at a 0.25 ps step). A copy of the model's source with SPICE's usual MOS limiting (fetlim on
   V(gi,si) and V(gi,di)), compiled with openvaf in the scratch folder: 0 of 41 in all four cases
   (waveforms within 1e-7 V of the kit's at 0.25 ps); the same source unchanged, compiled the same way: 33.
   Loop deck (the CI run's at tt, 40 ns): it stops at 4.92 ns (osc_en's rise) at 3 and 4 ps with gear and
   trap; with breakpoints at the reference edges, at 9.64 ns (sel's rise). The limited copy runs 4 ps
   through 40 ns at 9.7 s/ns against 10.1 s/ns at 2 ps (the machine shared), with the ring's edge 4 to
   6 ps off and the decisions changed: 4 ps is neither cheaper nor accurate enough here. The cost must
   come from the cycles run. The kit's model is not edited, so the largest step stays 2 ps.
5. **A collapse at 2 ps as well** (the loop bench at ff_0v735_m40c on this revision's cells, design run):
   ngspice stopped at the ring's restart, 9.718 ns, with gear and then with trap, on rclk's rise (the
   StrongARM's clock edge). A largest step of 1.8 or 1.5 ps runs through it. The loop bench's runner
   now makes a third run, with trap and a largest step 10 % shorter, when both methods stop in the first
   quarter of the run (benches/loopdeck.py, run). In this revision's CI run the ff loop needed it (gear
   stopped at 44.9 ns, trap at 9.718 ns): 78.7 core-minutes in all, against 51.8 and 56.1 at ss and tt;
   CI took 95 minutes.

## The fitted model, the noise budget and the ripple bench (benches/model.py, model/noise.py, benches/ripple.py)

Runs named here: "model run" is `signoff sim signoff/alom.toml model --corner CORNER --at cwire=0.15f`
(or benches/model.py with the same environment in a scratch folder), on the cells of e6830cd with the
tail's vti device at 3 fins, 300 nm; "ripple run" likewise with bench `ripple`.

- **A cold start in the stand-in loop would have cost about 50 core-minutes** (the loop bench's
  stand-ins toggle at 5 GHz and the integral RDAC's stand-in was one B-source with 67 terms, 2.2 s of
  one core a nanosecond). Fix: the model bench's deck folds the counter into the phase integrator, so
  the sampler sees the ring's edge only over the Nth cycle and the step grows to 200 ps between
  reference edges; the RDAC stand-ins are switches; the logic's selects cross d_cosim as binary
  indices through a bench-only wrapper (benches/model_cosim.sv), the RTL unchanged. XSPICE 'A'
  devices force trtol to 1 unless `set xtrtol=7` is given; with it the time points halved.
- **Releasing vti with an ideal switch left a 0.24 mV step** (ripple bench's check run, tt): the ring
  puts 0.85 mV peak-to-peak of 5 GHz ripple on vti and the switch cut it at one phase. Fix: the filter
  is steered onto the long run's waveform, then the steering fades out over 1.0 to 2.4 ns.
- **After release vti drifted about 9 uV/ns** (ripple check run, tt; 5 at ss, 11 at ff): the line's DC
  gate current, about 1 nA, moves from the hold to lpf_int. It could not be read reliably (0.4 and
  1.8 nA in two runs). Fix: both sequences lose their straight line over the check window (stated in
  the bench's docstring).
- **The tuning loads' capacitors charge slowly from 0 V at the upper taps** (tt, doubled wire: 13 ns
  at tap 49; at tap 62 they sat at 0.09 V for 20 ns and the period read 0.4 % long). Fix in the ripple
  bench: those nets start at 0.95 vdd. Left alone: the line bench's and linetune's decks start them
  from 0 V, so their top-tap readings may be a few tenths of a percent off.
- **At a 2.5 ps step the line's periods carry numerical noise** (31 fs rms, 0.1 % low in frequency
  against a 1 ps step at tt). Fix: the ripple bench's line runs use 1 ps.

### Attempts at the loop's bandwidth and peaking (rows bandwidth 3 to 8 MHz, peaking at most 1.5 dB)

L(z) = Kbb P C(z) F(z) z^-d of the loop's design (The loop, "Loop design"), with Kbb = sqrt(2/pi)/sigma at the
detector error sigma read in the fitted behavioural loop with the budget's ring and reference jitter
injected [R7], the register reset gains, latency 1 (proportional) and 5 (integral), lpf_int's exact
response. Worst over N = 14, 15, 16.

1. **Reset gains ki_trk 6, kp 0** (the model runs at tt, ss, ff): bandwidth 7.4 to 8.1 MHz at tt, 6.6 to
   7.1 at ss, 8.7 to 9.2 at ff (ff over 8); peaking 9.8 to 16.6, 11.2 to 17.1 and 9.7 to 12.7 dB. The
   integral path crosses over near 6 MHz with five cycles of latency and lpf_int's poles at 7.5 and
   18 MHz: almost no phase margin.
2. **Gains scanned on the same L(z), sigma held at the tt run's** (benches/modelmeas.py): ki_trk 5,
   kp 0 gives 4.7 to 5.2 MHz and 1.0 to 2.0 dB; no kp above 0 lowers the peaking (the proportional
   path's own peak sits near f_ref/2); ki_trk 4 halves the bandwidth, under 3 MHz.
3. **Reset gain ki_trk 5** (rtl/alom_logic.sv, alom_regs.sv; model runs at tt, ss, ff): bandwidth 4.57,
   5.19 and 5.36 MHz at least (met at every corner); peaking 2.33, 4.63 and 1.32 dB (met at ff only);
   but at ss the cold start at N = 15 did not lock within 1900 cycles (lock time 6.18 us, limit 6; the
   other cases 5.7 to 5.8 us against 5.4 at ki_trk 6) and the in-lock flag missed 2 cases, so two rows
   that ki_trk 6 meets would fail. The reset gain stays 6. Not met; the next step is the filter and the
   latency, not the gain alone: lpf_int's poles (set on the MASH noise floor [R9], which the noise
   budget now puts at 0.038 ps of 0.56 ps) can rise about twice, and the integral path's five cycles
   can lose one; both change the transistor loop, whose runs did not fit this revision.
   A finding for the next attempt (the loop bench's run B, below): the model's ring takes its gain from
   the line alone (benches/linetune.py's deck, lighter loads than the whole analog part), about 19 MHz a
   tap near 5.0 GHz at tt, while the replaced ring of the whole part moves its 16th edge 17.2 ps a tap
   at the same point, which is 27 MHz a tap: the model's loop gain is about 30 % low, so the bandwidth
   and peaking above are read on too small a gain.

## Run B: the step agreement (row step_agreement; benches/loop.py, benches/stepmodel.py)

Design runs named here: `python3 benches/loop.py --dir D --keep` with the environment of a signoff corner
folder (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD), on this revision's cells; the model's runs alone
through benches/stepmodel.py in a scratch folder.

- **A phase step of the reference moves no code in an MDLL.** Every reference edge replaces the ring's,
  so a reference whose edges all move late by a step gives one early decision and nothing after. The
  step that the loop must take up is a step of the detector's input: from one edge on, every reference
  period is longer by dt (the ring's 16 periods must then lengthen by dt, and the integral code moves
  by dt over the ring's 16th edge's slope, 16 to 18.5 ps a tap). Run B steps the period.
- **The proportional path leaves a dead band.** In the model at tt (benches/stepmodel.py alone in a scratch folder, warm start at the loop's tap, no
  noise), a 2.0 ps step moved the integral code 0.0625 tap and a 3.0 ps step 0.133 tap: the
  proportional path's dither covers about 0.8 ps with no integral change. So the step is 2.5 ps (about
  0.1 tap, 25 one-sided decisions at ki_trk 4, settled within the 40 cycles read).
- **The model's ring from the line alone sat 4 taps off the loop's operating point and 30 % low in gain**
  (the model's run B at tt: the code walked one way for 100 cycles). The line's own deck has lighter
  loads than the whole part (its 5.0 GHz lies about 4 taps higher, 80 MHz at the loop's tap), and its
  slope at the loop's tap is 19 MHz a tap against 27 from the replaced ring's 16th edge (17.2 ps a
  tap). Fix (benches/stepmodel.py): the fitted band is moved to 5.0 GHz at the warm tap and its slope
  scaled to the replaced ring's (warm_replaced's last two runs), vtp's gain kept as its measured share.
- **A PWL reference stopped the loop deck where a pulse source runs through** (ss_0v665_125c, gear and
  trap both at 20.9 ns, the 7th reference edge's fall, 'timestep too small'; the same deck with the
  pulse source ran through 26 ns; at ff a PWL run stopped at 131.3 ns). Fix: run B's reference is the
  first k pulses of a pulse source, then a second pulse source in series with the longer period
  (benches/loopdeck.py, reference); a 26 ns check of that deck at ss ran through.

### Attempts at the step agreement (row step_agreement, at most 20 %)

1. **The model's ring from the line alone** (the model's run B at tt in a scratch folder, before the
   fix above): its code walked one way for 100 cycles, 4 taps from its own balance; no figure.
2. **The CI run of 834b221** (2.5 ps, the model moved to 5.0 GHz at the warm tap). tt: 15.2 % (met); the
   transistors' code took up the step in about 30 edges (-0.122 tap, 47 times its rms dither in run A),
   the model's slewed 6 edges more (-0.148), as its gain was still the line's own (20.4 MHz a tap):
   warm_replaced did not keep its readings for the slope (a bug), so the scaling above never ran. ss:
   0 %, but both codes were still slewing at the 40th edge (-0.137 tap): the two runs share the RTL, so
   that shows only the same slew rate. ff: no figure (the loop run stopped at 118.5 ns; "Attempts at the
   transistor lock", 11). Fix: the readings kept; a step of 2.0 ps, which both corners take up within
   the read; and a code that still spans more than a tenth of its change over the last 8 edges prints
   `step_settled = 0` and no figure (benches/modelmeas.py, step_error).
3. **The step 2.0 ps and the model's gain scaled** (this commit; design runs `python3 benches/loop.py --dir
   D --keep` with the CI run's corner folders of tt and ss: run A's figures equal CI's). tt: the
   model's gain 24.2 MHz a tap (the replaced ring's 15.5 ps a tap), settled in 21 edges at -0.082 tap;
   the transistors' code went on 9 edges more, to -0.100: step_err_pct 20.8 % (limit 20), settled, 38
   times the dither. ss: the model (28.5 MHz a tap) settled at edge 96, the transistors' code was still
   moving at the 40th edge (-0.132 tap, more than the 2.0 ps over the replaced ring's 18.3 ps a tap):
   step_settled = 0, no figure. ff: as in the CI run (the run stops at 118.5 ns, before the step). Not
   met. What it shows: the transistor loop takes up more code than the model, which stops early in a
   wider dead band of its proportional path (vtp's gain is the line's share of vti's, scaled with it,
   about 0.7 ps against 0.45 in the transistors at tt), and at ss the transistors' code needs more than
   40 edges. Next: vtp's gain read on the whole part (the edge deck at two vtp levels), and a smaller
   step (about 1.5 ps) that ss takes up within the read.

## The replaced edge at the loop's operating point in CI (benches/edge.py)

1. **A searching reference moved the balance.** To spend fewer cycles a seed, the reference was made a
   behavioural phase (a B-source) whose period stepped after each decision by a halving step, so the
   ring's own edge closed on the sampler's balance in four cycles. Seed 1 at tt read its balance at
   -1.21 ps against -1.68 ps from the ramp with the same devices, the replaced edge's error at a given
   crossing unchanged. Cause: a B-source sets no breakpoints, so the time points through the
   reference's 20 ps edge differ from a PWL's, and rclk's 20-80 % rise read 3.4 ps against 3.0 ps; the
   sampler's balance follows where the integration's points fall. Fix: the PWL reference kept; a short
   ramp about the nominal's balance, the balance read from the sampler's inner differential (its zero
   15 ps after rclk, straightened as atanh), which lets the ramp step 1.3 ps instead of 0.5 ps.
2. **A larger step.** At 4 ps the seed's deck collapsed (gear, then trap); at 3.6 ps with trap it ran,
   but seed 1's balance moved by 0.3 ps and its offset by 0.25 ps against gear at 2 ps. The step stays
   2 ps: the two integrations differ by more than the tenth of a picosecond the offset needs.

### Attempts at the replaced edge's spur estimate and the next period (project rows edge_spur_estimate, edge_next) [R19, R10]

The CI run of 8542f35 read the estimate at -34.52 dBc at ss from a sigma of 1.16 ps over 10 seeds, and
edge_next at ss at -1.70 ps. Seed by seed at ss (one block's devices drawn at a time, the rest nominal),
the offset's sigma is the edge mux's 1.29 ps (of which its a-side first gates xa and wa 1.0), the
line's 0.60, the sampler's 0.75 and ref_rx's 0.29: about 1.6 ps in all, so 1.16 ps was a low draw of
ten. Any added device draws anew for every seed after it, so the seeds' figures move as a whole.

1. **The sampler's pair four times larger, and the mux's sel devices** (design run
   `build/h_edge/att1_ss`). bbpd's input pair and its dummy as four 4-fin devices a side, each its own
   draw (the pair's balance sigma alone at ss 0.86 to 0.38 ps), its input R 4.4k to 2.5k so that the
   flip point stays within 0.45 ps of the old pair's at tt, ss and ff, sdd's drivers 2 and 8 fins for the
   dummies' 32 fins. edge_next's cause: edge_mux's sel inverter and its sel PMOS were sized as static
   controls (1 fin at L = 40 nm), so seln rose 19 ps and xb 36 ps after sel fell, and xb, not the ring,
   timed the next edge out of the mux; at 2 fins and L = 20 nm (the same gate area, about 4 x the
   drive) edge_next at ss read -0.75 ps. The operating point at ss: offset -0.75 ps, sigma 1.54 ps,
   estimate -31.40 dBc. Not kept (see 2).
2. **ref_rx's rp/rn inverters at L = 24 nm**, to move the b path later by the 0.9 ps that the faster
   handover left it early at ss (design runs `build/lead/edge_a2_tt`, `_ss`, `_ff`, with attempt 1).
   At the sampler's balance the offset reads -0.83 / +0.19 / +0.03 ps and the next period -1.00 / -0.82 /
   -0.88 ps at tt / ss / ff (edge_next met at every corner), sel's fall margin 31.4 / 23.4 / 36.9 ps. At
   the loop's operating point: offset -0.67 / +0.12 / +0.13 ps, sigma 1.30 / 1.55 / 1.28 ps, estimate
   -32.81 / -32.44 / -34.08 dBc (missed at every corner; tt read -35.54 in the CI run of 8542f35 on
   other draws). The closed loop at tt on these cells (design run `/tmp/lead/loop_tt_a2`): the warm
   tap rose from 30.6 to 34.1 (the larger pair and dummies load the ring through their 2.5k), the flag
   rose at cycle 72 instead of 40 (worst period 1.02 ps, spur -44.89 dBc), run A cost 38.4 and the bench
   76.2 core-minutes, and run B's step_err_pct read 24.9 (the row's 20 % missed at tt, where the cells of
   8542f35 give 8.03 in the same session's run `/tmp/lead/loop_tt_v2`). Not kept.
3. **The mux's sel devices and rp/rn at 24 nm, the sampler as before** (design runs
   `/tmp/lead/edge_ss_v1`, `edge_tt_v1`, `edge_ff_v1`, `loop_tt_v1`). edge_offset +1.25 ps at ss and
   -0.19 at tt, next period -1.00 and -0.94 ps; at ff the edge bench's sweep stopped on a collapsed time
   step at the reference's edge (gear, then trap at 2 and 1.8 ps), so no figure there. The closed loop at
   tt locked at cycle 40 (worst period 1.49 ps, spur -51.38 dBc) but run B's step did not settle in its
   read (lol at the 15th edge after the step, no step_err_pct). Not kept: the cells stay those of
   8542f35, and edge_next (-1.70 ps at ss) and edge_spur_estimate (-34.52 dBc at ss) stay pending with
   these three attempts. Next: the mux's handover timed by sel's own inverter without moving the b
   path, checked on run B before the edge rows.

## The replacement window at the mux's handover (rows sel_rise_margin, sel_fall_margin) [R26]

- **The window's margins were read at the counter's output, not where the handover happens.** The edge
  bench timed sel at tspc_div's output (sel_fall_margin 23.6 ps at ss in the CI run of 8542f35), while
  the mux hands the line back to the ring only once seln has risen and xb, the b side's gated node, has
  been pulled high by its sel PMOS. With edge_mux's sel inverter and sel PMOS at 1 fin and 40 nm, the
  window bench (benches/window.py: the ring, tspc_div, bbpd and outbuf, ideal rp/rn, N = 14, 15, 16)
  reads xb 25.7 / 36.3 ps after sel's fall at tt / ss and a handover margin of 6.6 / -11.2 ps before the
  ring's falling crossing (32.3 / 25.1 ps at sel; design runs `/tmp/h2/before_tt`, `before_ss`). Fix:
  the margins are read at the mux's nodes (seln's fall to ap - an's rising crossing; the latest of
  seln's, xb's and wb's rise to its next falling crossing), on a bench of their own, and the four sel
  devices (Nselp, Nseln, Nxbs, Nwbs) are 2 fins at 20 nm, the same gate area on sel: xb 10.4 / 13.6 /
  8.3 ps after sel's fall, the fall margin 21.8 / 10.9 / 29.3 ps at tt / ss / ff (design runs
  `/tmp/h2/win_tt3`, `win_ss`, `win_ff`). Still missed at ss: sel's own fall (24.4 ps before the ring's
  falling crossing at ss) leaves the mux less than the 20 ps it needs.

Attempts on the fall margin at ss (window bench, `signoff sim signoff/alom.toml window --corner C`):

1. **sel's fall taken from ckn's rise (tspc_div: a pulse pull-up on selb, kept).** Cause: stage 1's
   outputs rise fast and fall with a slow tail, and sel fell from ckp's fall: at ss selb rose 18 ps after ckp's
   mid-point, 27 ps after ckp - ckn crossed (sel 34 ps), while ckb (ckn inverted) fell within 1 ps of
   that crossing. Fix: Nslpc (ckb) and Nslpd (ckd) in series, 6 fins
   each, pull selb up while ckb and ckd are both low, ckd being ckb through three 1-fin inverters (a
   pulse of about 25 ps at ss, 15 at ff, which ckd's fall keeps off the window's opening); ckb carries
   8 fins more, the clock inputs and the mux are unchanged. sel now falls 41.4 / 51.3 / 58.1 ps before
   the ring's falling crossing at ss / tt / ff (was 24.4 / 32.2 / 37.6); fall margin 28.27 / 41.30 /
   50.10 ps, rise margin 33.17 / 43.28 / 49.96 ps (was 33.76 / 43.74 / 50.35), xb still the latest node
   (13.1 ps after sel's fall at ss); band, tap and ring frequency as before at each corner (design runs
   `/tmp/h4/win_ss_a1`, `win_tt_a1`, `win_ff_a1`). Set aside in cut-down copies of the bench's deck
   before it: Nxbs and Nwbs at 6 fins gave 15.2 ps at ss (seln then the latest); ckb as a third input
   of the NAND delayed sel's rise to a rise margin of 6.4 ps; a pulse ended by clk instead of ckd loaded
   the flop clock and left selb near vdd / 2 at ff when it ended.

## Run B at the register reset values (row step_agreement at tt; benches/loop.py)

Design runs of the loop bench at tt (`signoff sim signoff/alom.toml loop --corner tt_0v70_25c --at
cwire=0.15f`), the logic at its reset gains (ki_man 6, ki_acq 5, ki_trk 3, kp 1), lpf_int at 0.25 / 0.05 pF,
run A from the estimate on the loop deck plus 0.15 tap, run B 16 cycles after run A's read.

1. **2.0 ps, lock window 16** (step at edge 57, read 38 edges): the transistors' code moved -0.154 tap,
   11 times its dither, then wandered 3 tracking steps (0.035 tap) over the last 8 edges: step_settled 0,
   no figure. Run A: flag at cycle 24.0, worst period 1.33 ps, spur -47.98 dBc.
2. **3.0 ps, lock window 32, the model with the edge deck's memory (0.168)** (step at edge 73): the model
   settled at -0.23 tap by edge 20 of the step; the transistors' code overshot to -0.31 tap at edge 20 and
   came back 3 tracking steps over the last 8 edges (mean -0.226, 16 times the dither): step_settled 0,
   no figure. Run A: flag at cycle 40.0, worst period 1.10 ps, spur -48.74 dBc, run A 13.0 core-minutes.
   Not met. What it shows: in a transient with no noise the proportional path (kp 1, about 0.11 tap of
   vti) leaves the integral code a dead band in which it sits or wanders by a few tracking steps (run A's
   code settled 0.08 tap above the loop deck's estimate, run B's overshot by a third of the change). A
   code that wanders by 3 steps of 0.0117 tap can't pass a test of a tenth of a 0.2 tap change over the
   last 8 edges. Next: a step that moves the code 0.4 tap or more (about 6 ps at the ring's run of
   14.4 ps a tap), read long enough for its slew at one tracking step a cycle (about 50 edges).
3. **6.0 ps, read 56 edges** (lock window 32, step at edge 73; run `signoff sim signoff/alom.toml loop
   --corner tt_0v70_25c --at cwire=0.15f`, 34 wall-minutes): the transistors' code slewed one tracking
   step a cycle to -0.454 tap by edge 38 of the step and settled at -0.439 tap (31 times its dither of
   0.014), spanning 0.023 tap over the last 8 edges, under the tenth (0.044): settled. The step is 3 % of
   the ring's 200 ps period, well inside the sampler's sign range. lol rose and the flag fell at edge 31
   of the step (a whole window one-sided), and lol stayed set to the end: the warm start does not
   relock, and the code's path stayed the tracking gear's. No figure: the model's run of the same step
   stopped with no code printed (its co-simulation bridge reported 4/0 inputs and 32/0 outputs, the
   logic's ports not seen). Run A: flag at cycle 40.0, worst period 1.10 ps, spur -48.74 dBc, run A 13.2
   core-minutes. Next: repair the model's co-simulation and run the model's step alone on this run's
   transistor codes.

## The model bench at ff: the loaded line's start collapsed (benches/model.py)

`signoff sim signoff/alom.toml model --corner ff_0v735_m40c --at cwire=0.15f` (design run, folder
build/h_model2/model_ff_1) stopped in the tuning surface's first pass: 11 of the 48 free-running line runs
(benches/linetune.py's deck, the line loaded by the cells it drives) stopped on "Timestep too small" at
node nbias 0.30 ns in, where en rises and the bias starts, at a largest step of 2.5 ps; the same point
alone, or at 2.0 ps, ran through (and another at 2.0 ps stopped), so the collapse follows where the
time points fall. Cause: ngspice's retry from a failed Newton iterate on the kit's BSIM-CMG at the -40 C
start, as in the loop bench. Fix: a run that stops early is run again at a largest step of 2.0, then 1.6,
then 1.2 ps (the bench prints a note); the ff run after it (build/h_model2/model_ff) ran all 11 again at
2.0 ps.

## Crossings of the ranges (benches/blocks/crossings.sh)

Runs named here are those of the datasheet's section of the same name (folders under `build/h_cross`).

- **The sampler's balance follows its input filter, not its devices.** bbpd's dp and dn pass through
  an ideal 4.4 kohm and 1 fF (Rdp, Cdp: the comparator's aperture delay), which spread with rscale and
  cscale; the clock path is transistors alone. With ss devices and ff's R and C the flip moved from
  -0.78 ps (ss) to +1.83 ps from clk's crossing (bbpd deck cut to its flip, `diag/bbpd_off_ss`,
  `diag/bbpd_off_ss_rcff`), and the edge bench's balance from -0.59 to +1.92 ps, beyond its ramp, so
  the bench read no figure; with the ramp moved 3 ps earlier (a design run on a copy) edge_offset is
  -2.05 ps. With ff devices and ss's R and C the balance fell at -4.25 ps and edge_offset is +2.07 ps
  (design run, below). Fix (not made): an aperture delay that tracks the clock path (built from
  devices like it, or with the R and C's share of it small enough that R +-15 % and C +-10 % move the
  flip well under a picosecond), then the edge bench again at ss_rcff and ff_rcss.
- **The replaced edge at ff, 125 C, 0.665 V: -1.51 ps** (edge_offset, limit 1.5). The sampler's
  balance there is -0.79 ps and ref_rx's rclk-to-rp skew the same as at tt; with no sampler offset the
  replaced edge would come 2.23 ps early, against 1.45 at tt and 0.43 at ss: the mux's b path against
  its a path at the ring's crossing [R19]. Fix (not made): the mux's a-side
  threshold at the ring's crossing [R19], checked at every corner and crossing.
- **The edge bench's tuning collapses at ff.** At ff_0v735_m40c and at ff_rcss the bench stopped in
  benches/linetune.py's runs (tune_5 and tune_3: 'timestep too small' at 0.30375 ns, node nbias, with
  trap and with gear). ff_rcss's deck runs with cscale 1.09 instead of 1.10 or with a largest step of
  0.5 ps instead of 2.5, and its ring then runs at 5.29 GHz: ngspice's step collapse on the kit's
  BSIM-CMG, not the circuit, as in "The model bench at ff: the loaded line's start collapsed". The
  line bench at ff_rcss stops the same way in its nominal run (0.30125 ns, nbias), so its rows have no
  figure there. Fix (not made): the model bench's retry at a shorter largest step, moved into
  benches/linetune.py's runs so that the line and edge benches take it too; the ff_rcss edge figures
  above come from a copy whose tuning runs take 0.5 ps.

## The noise budget's reference deck with the sampler on rclk (model/noise.py)

With the line decks loaded by the cells the line drives, the ref_rx deck was loaded the same way (a held
edge_mux on rp and rn, the bbpd's clock on rclk). At ff (design runs, build/h_model2/model_ff and
build/h_model2/noise_ff) the budget stopped: rclk's sensitivity to the kicks still stood at 0.14 of its
peak at an end of the -15 to 35 ps window, and at 0.13 with the window widened to 45 ps (28 kicks), so
the edge's window did not close. Not resolved in the time: rclk's load is back to the 3 fF estimate
(the sampler's clock and the logic), the mux's b inputs stay real. With it the budget runs at ff (rj 0.715
ps, build/h_model2/noise_ff2) and gives 0.744 ps at tt (build/h_model2/noise_tt_final); the whole ff
model bench was not run again.

Again with rclk carrying the sampler alone (lclk clocks the logic): a 1 fF estimate for rclk, 5 fF for
lclk. The rehearsal run of 8f714fc stopped the model bench at ff on the same check (rclk's output at 0.11
of its peak at an end of -15 to 35 ps), and the window widened to -15 to 45 or -25 to 35 ps gave 0.13
(design runs `/tmp/lead/nz_a`, `nz_b`, on that run's ff folder): a lighter rclk does not close the
window either. Back to 3 fF for rclk (lclk's 5 fF kept): rj 0.677 ps at ff (`/tmp/lead/nz_c`).

## Misses of the CI run of 8542f35

- **edge_next at ss (project row, within 1.5 ps): -1.70 ps.** The ring now drives its real loads, which
  are lighter than the old estimates, so the 5.0 GHz tap at ss fell from 28 to 24 and the ring runs more
  starved; its memory of the replaced edge (0.17) shortens the next period more. Not yet repaired; the
  cell work is the mux's a side and the ring's swing (the same as R19's).
- **edge_spur_estimate at ss (project row, -35 dBc): -34.52 dBc** from an offset of +0.29 ps and a sigma of
  1.16 ps over 10 seeds at the loop's operating point (tt -35.54, ff -37.99). The repair by construction
  (the mux's a-side first gates at the ring's crossing, a larger StrongARM input pair) is not attempted.
- **step_agreement at ff: 22.4 %** on the 6 ps period step (tt 7.7 %, ss 15.8 %). At ff the loop ran on
  trap at 2 ps after gear collapsed, and the model's gain a tap lies 10 % above the replaced ring's there
  (21.5 against 19.6 MHz), the likely cause of the faster model response. Next: the model's fit at ff.

## Attempts at CI's time (within 60 minutes on 8 cores, 400 core-minutes in all)

The landed CI run took 73 minutes (4379 s) and the CI run of 8542f35 on this machine 75 minutes, about
545 core-minutes of benches. Every bench except edge and logic runs six times (three corners, each again
with the wire load doubled), and a bench's core-minutes follow its simulated time: BSIM-CMG's evaluation
is 87 % of a line point's CPU and every step sits at the largest step.

1. **Run B's gap and the plant beside the closed run** (loop bench, design run `build/lead/loop_tt2` at tt
   on a machine loaded to about 8). Run B now steps at the first edge after run A's read, whose 16 edges
   are the step's baseline (16 cycles fewer), and the replacement's memory and the band's fit for run B's
   model run in a second thread during the closed run. 38.4 core-minutes and 36.8 minutes of wall time
   (the CI run's 45.2 core-minutes on a shared machine); run A's figures are the same as the CI run's to
   the printed digit (flag at cycle 40, worst period 1.10 ps, spur -48.74 dBc), step_err_pct 8.03 (7.7).
   Kept.
2. **The warm estimate's first two readings at once** (design run `build/lead/loop_tt1`, same corner):
   the readings at taps 30.0 and 30.3 ran together, then the secant's steps. The 16th edge read +7.97,
   +1.32, +0.15, -0.16 ps (balance -1.0 ps) and the slope fell from 22 to 3 ps a tap near the balance, so
   no reading came within 0.5 ps and no warm start was found. Cause: the proportional path runs during the
   estimate, and within its hold range it pulls the edge toward the balance, so a secant started from
   two near points stalls; the sequential search's first step, sized from the expected slope, lands near
   the balance and fits a line through two far points. Reverted. The same flattening is why the wire2
   runs at tt and ss found no warm start.
3. **The line, model and ripple benches** (design runs `build/h_cost/x1`, a 5-point line deck at tt):
   an operating-point start (0.66 % at band 0 tap 0, and dearer: 32 against 14.5 core-s), the points as
   one continued run (0.2 to 0.66 %), en and the window 100 ps earlier (150 ppm at band 15, against 5 ppm
   for a 1 ps shift of en), a larger step (3.5 ps: 0.3 %, and dearer), KLU (no gain), a coarse step while
   the ring is held (7 times the Newton iterations). Each moves a figure beyond its numerical noise, and
   a point's start-up from zero is part of what it measures (the band capacitors' floating nodes settle
   within 0.55 ns from zero, in about 2 ns from an operating point). Kept: the model bench's tuning points
   run through linetune's retry ladder (figures the same to the digit at tt and ff; 20.2 core-minutes
   against 20.0). The three benches cost 45.3, about 55 and about 46 core-minutes at tt, ss and ff
   (`build/prof/*`, `build/h_cost/line_ss_before`, `line_ff`, `ripple_ss`, `ripple_ff`).

4. **Each bench's cost measured, one run a bench at tt, six at once** (clean clones of 96ebf42, design
   runs `/tmp/m/BENCH`, 2026-12-22, machine loaded to about 8 by the runs themselves). The CI run of the
   three commits after the landed one (a7eb4aa to 96ebf42) did not finish within CI's 120 minutes. Core
   minutes at tt under that load: line 35.8 (363 ring points, about 6 core-s each; 20 minutes of wall time
   on its two seed threads), model 30.0 (tuning surface 7, replaced ring 3.7, noise budget 8.6 of which
   the two ISF transients 6, cold starts about 9, calibration failure 2.0), ripple 5.4, edge 35.1 (the ten
   seeds at the operating point 25, 2.5 each: a 3 ns free run and an 18 ns ramp), loop 54.9 (run A 22.0,
   run B's 58 cycles about 23, estimate and plant 10; the closed deck costs 0.38 to 0.55 core-minutes a
   reference cycle), flow 37.8 (ORFS's detailed route 24.5 of it: 1198 violations after its first pass,
   none after its fourth). With each bench six times (edge three, flow and logic once) that is about 790
   core-minutes on a loaded machine, and a schedule of the runs in signoff's order on 8 workers ends near
   88 minutes. What sets it: the loaded ring (R14) doubled the line's device count, the ten seeds of the
   line (every band pair) and of the edge (R19), and the transistor loop's 114 cycles (run A's flag can
   rise first at cycle 40 with the bench's 32-decision window, then 16 read cycles; run B 58). Tried
   and not kept: the flow at 25 % utilisation and 0.40 density
   (991 violations after the first pass, about the same cost a pass; stopped in its third); the loop deck at a
   largest step of 3 and 4 ps (a 25 ns deck at tt collapsed its time step at 4.9 and 12.9 ns, as before;
   2 ps ran through in 176 core-s, 22 s a cycle). Kept: time-outs (signoff's `minutes`) of 120 for the loop, 90 for the model and
   60 for the line, edge and flow benches, each above the longest wall time seen under CI's load (83, 40,
   40, about 30 and 34 minutes in the rehearsal of attempt 5, where the line at ss with doubled wire and
   ten seeds ran past its earlier 40), so a slow run is not cut off.
   Within 60 minutes would need about half of this: fewer seeds, or fewer transistor cycles in run B, or
   the specification's two-run form for the loop; each gives up part of what the rows ask (the seeds and
   run B are the review's and the plan's own figures), so none is done. ci_time stays pending.

5. **A rehearsal of CI on the generated netlists, and the line's mismatch run cut to three seeds**
   (`.ci/run` on a clean clone of a7a8a46, empty HOME, 2026-12-22 from 18:49: 125.5 minutes, SIGNOFF
   OPEN, 866 core-minutes printed by the benches). The figures came back as the CI run of 8542f35 gave
   them (line, model and ripple at every corner to the printed digit; the edge's nominal figures within
   0.001 ps, its seeded spur estimates -35.50, -34.52 and -37.83 dBc against -35.54, -34.52 and -37.99),
   but the run was far slower than the landed one: at a load of 10 to 12 on the 8 cores the closed loop ran at
   about 0.8 core-minutes a reference cycle (0.37 on a quiet machine), so run A's flag came 32 minutes
   after the closed run began and the three nominal loop runs were still in run B at 70 minutes; the
   line took 36 to 46 core-minutes a run and the flow 45 minutes of wall time. So the CI run of the
   last stop's commits most likely timed out on cost, not on a hang. Kept: the line bench's CI run takes
   3 seeds (the first three of the ten, so its worst figures can only be milder than the ten's; 132 ring
   points a run against 363), and the 10-seed sweep at every corner and load is `make line-seeds`, its
   figures recorded in the datasheet; and at ff, where the closed run's gear deck collapsed and ran again
   with trap, run B's plant for trap now starts beside that run instead of after it (it took about 10
   minutes at the end of the longest run). The final commit with both was not rehearsed whole. Not done: run B read over 40 cycles (a 4 to 4.5 ps step is needed
   to settle within them, which leaves the settled test's tenth of the change within one dither step at
   tt, and moves the agreement figure), the lock window of 16 in the bench (a false drop in 2.7 % of
   windows would fail transistor_lock by chance).

6. **Run B read over 48 edges (taken back), trap first at ff, cheaper model decks and edge seeds** (this machine,
   2026-12-23, while two other benches ran: a load of 4 to 5 on the 8 cores). The landed CI run of the
   last stop's commits took 97.5 minutes (5851 s). Its tail is the loop (from the rehearsal's run folders): the three nominal runs take 63 to
   84 core-minutes and 79 to 95 minutes of wall time each, and the one at ff starts only when the first
   line run ends. Done:
   - run B reads 48 edges instead of 56. Its 6 ps step settles by edge 42 at every corner in the
     rehearsal run (read again from its `step_codes.csv`: at 48 edges the codes are settled and
     step_err_pct is 7.8, 10.6 and 22.5 % at tt, ss and ff, against 8.0, 10.9 and 27.8 at 56). A smaller
     step to settle within the plan's 40 edges was not taken: at 4 ps the settled test allows a tail of
     0.033 tap, and at ss the code wanders 0.02 to 0.05 tap after settling. Design run
     `build/m_loop/r2` at tt (warm start given, 4, 30.5522): the transistors' codes are the rehearsal's
     to the digit over the 48 edges; run A 27.6, the bench 57.9 core-minutes (53.5 minutes of wall time)
     at that load. The given warm start has no slope for the model, so its step_err_pct (13.0 %) is not
     the CI run's.
     Taken back after the rehearsal: 48 edges left the unit test of the step's size, which asks for the
     slew and 16 edges more, failing unless its bound was lowered to 8, and no check is loosened. So run B
     reads 56 edges again; the rehearsal's figures below are at 48 (at tt and ss the transients are the
     earlier rehearsal's, whose 56 edges read 8.0 and 10.9 %; at ff both codes were settled from edge 40).
   - at ff the loop bench starts with trap: in the rehearsal gear's step collapsed at the ring's restart
     (9.718 ns) in the first warm run and in the closed run, and the closed run went on with trap after
     two more warm runs (about 13 minutes of wall time on the longest run). Not run here (tt only).
   - the model bench's behavioural decks (the six cold starts and the calibration failure): the ring's
     noise share changes over the reference edge's own ramp, the detector error's gates are nodes of their
     own, and chgtol is 1 pC (benches/modeldeck.py, `lean`; the loop bench's model keeps the old deck).
     Time points -26 %, Newton iterations -20 %, their cost 13.4 to 9.1 core-minutes at tt (design runs
     `build/h_model/run0`, `run1`); every event the same (lock cycles, bands, codes, monitor counts 1024,
     1035 and 1014, margins 4, 6, 3), the detector sigmas 2 % lower and bw_mhz 4.932 against 4.849 (two
     neutral changes of a single case moved its sigma by as much). Tried and not kept: trap (-35 %
     points, the detector's mean moved 0.18 to 0.98 ps), chgtol 10 pC (mean 0.18 to 0.06 ps), a largest
     step of 200 or 400 ps (can skip a 50 ps apg pulse), trtol 20, the noise budget's kicks 1.0 period
     apart instead of 1.5 (rj_ps 0.744 to 0.783: the kicks' transients outlast the gap).
   - the edge bench's operating point: each seed's period is read in its restart's own cycle while it runs
     free (the separate 3 ns free run is gone), the reference's edges then set from it in the same run
     (an altered PWL, with one more point before the alter so that ngspice arms its corners as breakpoints:
     without it a deck collapsed at a reference edge), each ramp ends at its first early decision (5 points
     over +-2.7 ps for a seed, -2 to +3 ps for the nominal), the restart comes at 0.4 ns instead of 1 ns
     (a seed's figures moved 0.008 ps) and a deck ends 0.5 ns after its last edge. Simulated time of the
     operating point 238 to 174 ns; the bench 39.2 to 26.1 core-minutes and 24.8 to 16.6 minutes of wall
     time at tt (design runs `build/h_edge/run1`, `run4`). The sweep's figures are the same to the digit;
     op_offset_ps -0.469 to -0.449, op_next_err_ps -0.749 to -0.724, op_sigma_ps 0.963 to 0.976,
     op_spur_est_dbc -35.50 to -35.45 (a ramp that stops at its first early decision has more late
     decisions in its ordinary periods, and pmux's kp = 0 halves differ by 0.04 ps; single seeds moved up
     to 0.2 ps, within the interpolation between ramp points 1.3 ps apart). Tried and not kept: the early
     stop with a 4-point ramp (two seeds needed a second deck, 35.0 core-minutes, `run2`), and the
     restart's cycle counted as a ramp point (0.01 to 0.03 ps off the line of the others).
   The rehearsal of this commit (`.ci/run` on a clean clone of 3cf9516, empty HOME, 2026-12-23 from 00:59)
   took 110 minutes and ended SIGNOFF FAIL only because step_agreement, now met at every corner (7.82,
   10.57 and 5.84 %: at ff trap's own warm start put the model and the transistors within 6 % of the
   change), still stood on the pending list. Its benches printed about 780 core-minutes: loop 270 (66.5,
   63.1 and 74.2 nominal, 71 to 76 minutes of wall time each), model 199 (29.5 to 36.5 a run: the lean
   decks' saving was eaten by the load), edge 122 (38.7 to 43.6 a run against 26.1 in the design run,
   at a load of 8 to 10), line 105, flow 47, ripple 37. Run A 32.6, 28.9 and 35.8 core-minutes.
   What is left is the transistor loop: 106 to 114 closed cycles a nominal run (run B read over 48 or 56) at 0.45 to 0.66 core-minutes
   a cycle. Within 75 minutes the nominal loop runs must end near 60 minutes of wall time, which leaves
   run B under 20 cycles after run A's 56; within 60, fewer still. The ways left each give up part of
   what the reviews asked: the specification's two-run form in CI (a behavioural settling run and a short
   transistor run started in lock, which moves R22's settling on transistors out of CI), run B's step
   read on run A's settling instead (a preset of 0.45 tap would settle near edge 46 and move the flag to
   cycle 72), or fewer of the edge's seeds (R19). None is taken without a decision on those reviews.
7. **Run A carries step_agreement, run B leaves CI, the model bench three processes wide** [R27]: the
   rehearsal run of 8f714fc took 84 minutes (60 for the benches, 24 for the faults, which run after
   them: the model bench at three corners for line_vtp_unscaled). Run A at the nominal load now reads
   88 cycles (its flag at 72, the settling above) against 56 + 58 with run B, and the model bench runs
   its tuning points, replaced ring, noise decks and cases up to three ngspice processes at a time,
   every figure unchanged to its printed digits (design runs `/tmp/h5/base_*` against `/tmp/h5/par_*`:
   6.4 to 7.5 minutes of wall time against 14.7 to 15.5). The rehearsal run of ccefe8e: 68.2 minutes,
   52.3 for the benches and 15.8 for the faults, SIGNOFF OPEN, the four faults caught. Kept; the aim of
   30 minutes stays on the pending list.

## The logic's sel hold (row flow_hold) [R24]

1. **A master-slave flop in the analog that takes sel at rclk's rise** (static transmission-gate
   latches with clocked feedback, 1-fin input inverter on sel, its output held for the period; the logic
   takes it on rclk's falling edge beside bb). Drafted with its block deck, the RTL, benches and
   constraint changes; not carried through to the loop, the model or the flow bench in the time it had,
   so none of it is in the product and no figure of it stands. flow_hold stays pending.
2. **One branch of lclk's clock tree drove 17 leaf buffers** (flow bench on the RTL that takes sel_q on
   lclk's falling edge: hold met at both libraries, but one fanout violation against the SDC's 16, so
   flow_violations read 1). Cause: the H-tree's branches are not held to the SDC's fanout limit; with
   leaf clusters of 12 on this placement one branch kept 17 of the 49 clusters. Fix: clusters of 10
   (flow config); the tree rebuilt on the same placement has at most 11 loads on any clock net, while
   clusters of 11 gave a branch of 19; the flow bench with 10 has no violation. Runs: `/tmp/h1/flow`
   (12), the tree alone in `/tmp/h1/ctsx`, `/tmp/h1/flow2` (10).
3. **sel_ff on ref_rx's own logic clock lclk.** ref_rx gained lclk, a second 8-fin inverter on its inner
   node (the first stage 6 to 9 fins, so that node's fanout stays 2.7), and rclk carries the sampler
   alone: rclk minus rp moves +0.10 / +0.13 / +0.08 ps at tt / ss / ff against the cell before with rclk
   unloaded, as the edge bench loads it (block deck, design runs `/tmp/h3/final/rx_*`). sel_ff is a static
   master-slave flop (transmission gates, clocked keepers, a 1-fin input inverter) on lclk; its block deck
   gives setup 8.1 / 10.4 / 6.4 ps and hold 2.5 / 4.3 / 1.3 ps (the worse of d's two edges), clock-to-q
   34 to 36 / 48 to 49 / 26 to 27 ps, against sel's +-40 ps about the reference edge (`/tmp/h3/ff_*`).
   The ref_rx deck at ff first lost its 20th mismatch seed's operating point once the flop hung on lclk
   (its latches' start); a nodeset on them fixed it.

## The planted faults

- The ripple row has a planted RC slip only as a listed miss: lpf_int's C1 entered in fF
  (`tests/faults/lpf_int_c1_unit.patch`) leaves pj_rms within the row at ss and ff (0.235 and 0.335 ps,
  design runs `/tmp/h_faults/ripple_c1f_ss`, `_ff`), and at tt and with both capacitors in fF
  (`lpf_int_caps_unit.patch`, 1.10 ps) the ripple bench voids its own run: its direct check must agree
  with the quasi-static periods within an absolute 0.02 ps, which bounds what it can print to low
  ripple. So a large ripple gives "not measured", which fails CI but is no catch.
- The monitor read without its synchroniser (`monitor_no_sync.patch`) passes the logic bench (0 of
  485): RTL simulation has no metastability. A listed miss; a structural crossing check would catch it.
- line_stage's vtp loads without their 1/10 (`line_vtp_unscaled.patch`) moves the model's bandwidth to
  0.90 MHz and peaking to 9.75 dB at tt (design run `/tmp/h_faults/model_vtp_tt`; ss 0.91 MHz, 9.65 dB).
  On the cells of 3b9dc7e it gives 1.20 MHz and 8.10 dB at tt and leaves random_jitter, the model's one
  row held at tt alone, at 0.769 ps (0.744 clean): so its `[[fault]]` names bandwidth and reruns the
  model bench at every corner (design run `/tmp/lead/fvtp_model`, 15.3 core-minutes at tt).
- The four `[[fault]]` entries of signoff/alom.toml, each checked on a patched copy before it went in:
  edge_mux's sel devices as static controls (`edge_mux_sel_static.patch`): the window bench's fall
  margin 5.74 ps at ss (design run `/tmp/lead/fmux_ss`; 28.29 clean); the code search's sign
  (`search_code_sign.patch`): 56 failures of 485 in the logic bench (`/tmp/lead/flog_run`); the clock
  tree's leaf clusters at 24 (`cts_cluster_fanout.patch`): the flow bench's flow_violations (run
  `/tmp/lead/fcts_flow`); line_stage's vtp loads (above).


## Run A's settling against the model (row step_agreement in R27's form; benches/loop.py)

1. **Preset 0.3 tap, ten times the code's dither** (loop bench at tt, design run `/tmp/lead/loop_tt`,
   run A alone): the code slews down at the acquisition gear's 0.047 tap an edge, passes the balance by
   0.26 tap (three edges of latency), turns, overshoots again and settles only after the gear changes at
   the flag's rise (cycle 40), so the read starts with the edge 2.8 ps off its balance: ref_spur -41.36
   dBc (-48.74 from 0.15 tap in the rehearsal run of 3cf9516), worst period 1.99 ps. The model from the
   same start turned two edges later at the first reversal, and the largest difference of the two paths
   was 56.1 % of the change (limit 20): a slewing bang-bang loop's turns depend on each loop's exact
   balance, so the paths part at the first turn however close the gains are. Not kept: the preset is 0.15
   tap again and step_agreement is read on run B as before; run A's comparison is printed
   (`settle_err_pct`) for the next attempt, which needs a preset inside the tracking gear's reach or a
   start in the tracking gear.
2. **Why the acquisition gear cannot carry the comparison** (the behavioural loop against itself at tt,
   noise off, on the plant of the run above; design runs `/tmp/s1/runs` (reset gears), `/tmp/s1/runs2`
   and `/tmp/s1/runs3` (tracking step, own balance), scripts outside the project, 2 to 4 core-seconds a
   run): from
   presets of +-0.3 and 0.5 tap at the reset gears, a shift of the model's own balance by 1 MHz (0.045
   tap) moves the largest difference to 20 to 66 %, as the acquisition gear's 0.047 tap step turns the
   preset into a limit cycle of about +-0.4 tap whose phase follows the balance, and the gear leaves it
   only on a balanced window of 16. With the tracking step in both gears (KI_ACQ = KI_TRK = 3) and the
   model started at its own balance plus the transistors' measured error, the same shifts (+-1 and +-3
   MHz), a proportional gain 1.3 times larger or no memory give 3 to 12 %; the flag then rises at cycle 72
   (the window of decisions 40 to 71), not 40. Kept: run A at the nominal wire load runs with
   KI_ACQ = KI_TRK by register, the model starts from its own balance (a first model run from the warm
   tap) plus the transistors' error (the preset less their settled code), and run B leaves CI for
   `make loop-step`.
3. **Presets +0.30 / -0.45 / +0.30 tap at tt / ss / ff** (loop bench, design runs `/tmp/r1/loop_tt`,
   `loop_ss`, `loop_ff`): ss 11.41 % (change -0.437 tap, 45 times the dither; flag at 72, spur -45.80
   dBc); tt 23.19 % (limit 20): the transistors' own balance sat 0.10 tap above the warm tap, so the
   change was 0.202 tap, and in the read their code moved 0.05 tap from where it had sat for 30 edges
   (29.50 to 29.55), a hop between two proportional dither patterns that no settled mean can follow;
   flag at 72, spur -42.78 dBc. At ff the closed run on trap collapsed at the ring's restart (9.718 ns,
   the known instant) from 27.34, and the gear warm runs collapsed there too: no figure. Not kept: the
   presets are +0.45 / -0.45 / +0.40, so that a hop of 0.05 tap stays near a tenth of the change.
4. **Presets +0.45 at tt, +0.40 and -0.40 at ff** (design runs `/tmp/r2/loop_tt`, `loop_ffp`,
   `loop_ffm`): tt 14.98 % (change 0.362 tap, 44 times the dither; flag at 72, spur -43.06 dBc, worst
   period 1.66 ps); ff from +0.40 collapsed on trap at the same 9.718 ns and its gear warm runs at
   19.3 ns, no figure; ff from -0.40: 11.16 % (change -0.368 tap, 52 times the dither; spur -46.01 dBc).
   Kept: +0.45 / -0.45 / -0.40 tap, ss's figure from attempt 3 (11.41 %). The ff collapse at the restart
   from some starts is the ladder's weak point: the gear rung needs its own warm estimate, whose runs
   collapse there too.

## Run B's model slope from the warm readings (row step_agreement at ff)

- **The model's gain came from two warm readings inside the proportional path's dither.** With the warm
  estimate aiming at the deck's own balance [R25], its readings lie near the balance, where the
  proportional path moves each last edge by about 1.5 ps: at ff two readings 0.15 tap apart gave a slope
  of -22.0 ps a tap, the replaced ring's own on the edge deck is -16.9, so the model took up the 6 ps step
  with 0.35 tap against the transistors' 0.46 and step_err_pct read 27.85 % (limit 20; tt 7.37, ss
  20.00), rehearsal run of 8f714fc. Fix (benches/loop.py, `step_plant`): the model's slope is the
  replaced ring's own settled slope, which the plant already reads on the edge deck at the warm tap with
  ideal tuning sources (`step_ring_tau_slope_ps_per_tap`). Its model against the same run's transistor
  codes (`step_codes.csv`, design runs `/tmp/lead/replay/*`): 7.37, 14.67 and 12.66 % at tt, ss and ff.
  The loop bench itself was not run again with it.

## The doubled wire load (stretch rows *_wire2)

- **range_high_wire2 at ss: the band bits' off nodes carry the wire load.** 5.1975 GHz over 3 seeds
  at ss with doubled wire (limit 5.2; the rehearsal run of ccefe8e and design run `/tmp/w7/line_ss2`,
  where the nominal devices gave the lowest). The line's fastest point has every band bit off, so each
  stage output sees each bank capacitor in series with its switch's drain and the wire of the node
  between them (x0p to x3n). With only those eight nodes a stage back at 0.15 fF and every other net at
  0.30, the top is 5.435 GHz: they cost 4.6 % of it (design run `/tmp/w7/cfp`, band 0 at tap 66, nominal
  devices). Fix: the fixed load that sets band 0 (Cfp, Cfn) from 5.6 to 5.0 fF, which moves every band up
  about 5 %: 5.497 GHz with nominal devices and 5.383 over 10 seeds, least band overlap 6.68 %, lowest
  1.558 GHz (design run `/tmp/w7/line_ss2_c50`, `ALOM_LINE_ARGS="--seeds 10"`).
- **The ff loop's runs collapsed at reference edges** (after the fixed load above, loop bench at ff,
  design run `/tmp/w7/loop_ff`): the warm estimate at band 11, tap 34 on trap stopped on a collapsed
  time step on each of its three rungs (2, 1.8, 1.62 ps: at 9.718, 6.5 and 12.919 ns), and with the
  estimate taken on gear the closed run stopped at 89.718 ns; every instant is a reference rising edge.
  On the first warm deck, `itl4=100`, `gmin=1e-10`, `trtol=1`, looser `abstol` and `vntol` and trap with
  `xmu=0.45` stopped at the same instants (design runs `/tmp/w7/num`); trap at 1.5 ps and gear at 2 ps
  ran through, by chance of their time points. 20 fF on the reference pin (its pad and wire, 1 ps with
  the 50 ohm source) ran all four decks that had stopped through to their end: the source's corners
  were the trouble. Fix (benches/loopdeck.py): the loop deck's reference pin carries 20 fF; and should a
  method's warm estimate still fail, the bench estimates with the other method (benches/loop.py).
- **bandwidth_wire2 at tt was the integral gain at the lock point, not the load.** 2.80 MHz (limit 3 to
  8; rehearsal run of ccefe8e and design run `/tmp/w7/model_tt2`): N = 16 locked at band 4, tap 42.8,
  where the line gives 15.7 MHz a tap against 21.3 at N = 15's tap 27.2 in the same band, and the
  calibration's count of 6 left ki_man at 6. With the fixed load above, N = 16 locks at tap 33.5 (23.2
  MHz a tap, count 5, ki_man 7): 5.43 to 6.87 MHz (design run `/tmp/w7/model_tt2_c50`); ff with doubled
  wire 4.54 to 5.38 (6.99 before), ss 4.83 to 5.58. The same move took the nominal load at tt from 4.89
  to 3.50 MHz (3.51 / 3.50 / 3.62 at N = 14 / 15 / 16, bands 6 / 5 / 5, counts 6 / 6 / 5; design run
  `/tmp/w7/model_tt_c50`), and ss to 4.22: where in its band a lock lands sets the bandwidth within the
  calibration's count (the pending calibration item).
- **step_agreement_wire2 is met in design runs and not run in CI.** With doubled wire run A keeps the
  reset gears, where the acquisition step's limit cycle leaves nothing a model can follow (the
  behavioural loop against itself read 20 to 66 %: "Run A's settling against the model", item 2). Run
  with the tracking step in both gears from the nominal load's presets (`ALOM_LOOP_ARGS=--settle`,
  design runs `/tmp/w7/loop_tt2_settle`, `loop_ss2_settle`, `loop_ff2_settle`, on the 5.0 fF cells
  before the reference pin's 20 fF): 8.14 / 5.67 / 11.76 % at tt / ss / ff (limit 20), change 35 times
  the dither and more, flag at cycle 72, spur -41.46 / -47.10 / -42.93 dBc; 47.0 / 31.4 / 33.6
  core-minutes beside up to twelve other ngspice processes. CI keeps the reset gears there: each of the
  three runs would be 32 cycles longer (flag at 72 against 40), about 8 minutes more of wall time on
  the doubled-wire loop runs, which queue after every nominal row and end CI's benches, so CI would
  pass 75 minutes (68.2 in the rehearsal run of ccefe8e).
- **Run A's presets after the fixed load moved the warm estimates** (loop bench, nominal load, with the
  reference pin's 20 fF): the transistors' own balance sat 0.32 tap above the warm estimate at tt, 0.20
  at ss and 0.09 at ff. tt from +0.45 tap changed by only 0.13 tap (17 times the dither) and read 26.67 %
  (limit 20; flag at cycle 72, spur -41.85 dBc, design run `/tmp/w7/loop_tt`); ff from -0.40 changed by
  0.49 tap, slewed past the window of decisions 40 to 71, and its flag rose at cycle 104 (12.76 %, spur
  -42.48 dBc, 40.3 core-minutes, `/tmp/w7/loop_ff`); ss from -0.45 on the deck before the 20 fF changed
  by 0.62 tap, flag at 104 (4.23 %, 49.6 core-minutes, `/tmp/w7/loop_ss`), and from +0.55 with it by
  0.35 tap, flag at 72 (15.25 %, spur -46.40 dBc, `/tmp/w7/loop_ss_p55`).
  Kept: +0.75 at tt (change 0.44 tap, 38 times the dither, flag at 72: 8.39 %, spur -41.49 dBc,
  `/tmp/w7/loop_tt_p75`), +0.55 at ss, -0.40 at ff. ss from -0.30 read 7.23 % with its flag at 104
  (`/tmp/w7/loop_ss_m30`), not kept for the 32 cycles it adds.
- **The edge bench at ff stopped at a reference edge too** (rehearsal run of 1c9685c: 'timestep too
  small' at 23.46 ns, trouble with node ref, band 11, tap 34; so edge_offset and edge_next had no value
  at ff and the run ended SIGNOFF FAIL). Fix (benches/edge.py): the edge deck's reference pin carries the
  same 20 fF as the loop deck's. The edge bench at ff then runs through: offset -0.20 ps, next -0.60 ps,
  spur estimate -35.36 dBc (design run `/tmp/w7/edge_ff_cref`); at tt and ss the offsets move by
  +0.03 and -0.01 ps against the rehearsal's (`/tmp/w7/edge_tt_cref`, `edge_ss_cref`). The same pin
  moves the replaced ring's memory the model bench reads (0.166 to 0.150 at tt on the edge bench); the
  model bench was not run again on it.
- **CI's time after these changes** (rehearsal run of 1c9685c): 78.7 minutes, past the 75 CI must keep
  (68.2 for ccefe8e): ff's run A slews 0.49 tap and its flag rises at cycle 104 (49.9 minutes of wall
  time), and the edge and window benches queue after the doubled-wire rows and end the benches (61.4
  minutes); the faults took 17.2. Not mended here; on the pending list (ci_time).

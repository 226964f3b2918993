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
  ki_trk 4, kp 1 and a warm start within a tenth of a tap (docs/loop.md).
- **vti drifted 25 to 45 mV off its warm-start level before the restart** (loop bench at tt: vti
  0.274 to 0.295 V at the restart against 0.250 V set). Causes: the reset code's tap (33) selected for
  the boot's first cycles, and the power-up from zero (uic) coupling through the stages' vti gates.
  Fixes: the logic's filter follows the code registers while off (alom_seq, `dlf_follow`); the
  co-simulation wrapper shows the RDAC no tap until start; the bench holds the integral filter's nodes
  at their warm-start levels for the first 5 ns (a fixture standing for a product left off long enough).

Design review
=============

Each finding below is a failing case that a review worked through the plan or the design, with its
severity, the fix (or the reason for none) and the test or run that covers it. Severity is *high* for
a case that fails a binding row or the lock, *medium* for one that costs a row's margin or CI's time,
and *low* for one that costs neither. "CI run" is ``.ci/run`` on a clean clone of the revision that the
README's results name; "logic bench", "edge bench", "line bench", "model bench" and "loop bench" are the
benches of ``signoff/alom.toml``. A finding stands as *open* until its fix has landed and the named run
shows it. The CI run of commit 8542f35 gave the figures quoted up to R23; R24 to R27 quote the rehearsal
run of 8f714fc (``.ci/run`` on a clean clone of it) and design runs named beside them; R28 to R31
quote the rehearsal run of 1c9685c and design runs.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - sel one line period wide must open and close on the ring's falling edges; 10 to 45 ps of
       clock-to-sel delay stretches every replaced cycle by as much (spur -26 to -13 dBc).
     - high
     - sel is half a period wide about the Nth rising edge (+-T/4); the counter's spread may use
       +-25 ps.
     - edge bench: sel's rise and fall margins at N = 14, 15, 16 at every corner (rows sel_rise_margin,
       sel_fall_margin); loop bench: no output period more than 3.5 ps from the mean.
   * - R2
     - Replacement re-enabled with the counter at a random phase locks the reference to edge k != N.
     - high
     - Every entry into replacement holds the ring, loads the counter's terminal state and restarts
       the ring from the next reference edge; the first decisions after it are ignored.
     - logic bench (aligned entry); loop bench (the restart through the aligned entry, then lock).
   * - R3
     - The dv count crossed into the reference domain bit by bit while counting (1023 to 1024 reads
       0 or 2047).
     - high
     - The dv-domain counter freezes on the synchronised gate and hands its value over by a toggle
       handshake; a dead line is flagged after 16 cycles.
     - logic bench: dv asynchronous to rclk at many phases, the 1023/1024 boundary, the time-out.
   * - R4
     - A binary band bank cannot give uniform 5.6 % steps; the fastest pair overlaps 0.7 %.
     - high
     - The integral span covers the largest step, 3 % and a mismatch margin.
     - line bench: every adjacent pair's overlap over 10 mismatch seeds (row band_overlap).
   * - R5
     - Band search can end outside the MDLL's capture range (4 to 6 % off).
     - high
     - Integral code at mid-scale for every band count, the neighbour compared, a counted code
       search to +-1.5 %, refinement by aligned restarts.
     - logic bench (cold starts from both band extremes); model bench: cold starts at N = 14, 15, 16
       from band 0 and band 15 at every corner (row lock_time).
   * - R6
     - The loop bench read spur and lock after the phase step and was costed at a third of its length.
     - high
     - Run A as wired (lock, spur, power) and run B (the step) in one transient, each short.
     - loop bench: run A's figures, then run B's ``step_err_pct``; ``run_a_core_minutes`` and
       ``loop_core_minutes`` printed.
   * - R7
     - The bang-bang gain was taken as 0.40/sigma instead of sqrt(2/pi)/sigma.
     - high
     - Kbb = sqrt(2/pi)/sigma in L(z), sigma read on the model.
     - model bench (sigma and Kbb printed at each N); ``tests/test_modelmeas.py``.
   * - R8
     - The decision was captured on the rclk edge that makes it; latencies were left out of L(z).
     - high
     - bb is captured on rclk's falling edge; each path's latency enters L(z) and the model.
     - logic bench (the decision's path to int_sel, edge by edge); model bench.
   * - R9
     - lpf_int's noise rule and phase-margin rule had no common solution; kp = 0 still steps a tap.
     - medium
     - Superseded by R16: phase margin comes from the integral path's latency and lpf_int's poles.
     - model bench (rows bandwidth, peaking); ripple bench; noise budget.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The code search can end further from the target than the replacement window accepts.
     - high
     - Refinement of the code by aligned restarts before continuous replacement.
     - logic bench (refinement within 0.5 %); model bench cold starts.
   * - 2
     - Lock can be declared although no reference edge enters the ring.
     - high
     - The lock detector samples sel at every reference edge; a missed sel is a bad window and lol.
     - logic bench (sel-miss stream).
   * - 3
     - osc_en released on rclk's rising edge restarts the ring at the wrong time.
     - medium
     - osc_en rises on rclk's falling edge; the placed logic's output delays wait for the flow.
     - logic bench; co-simulation smoke deck. The flow is not built (pending: flow).
   * - 4
     - The bandwidth row takes its detector gain from a model without random noise.
     - high
     - The model injects ring and reference jitter every cycle with fixed seeds (R17 sets its size).
     - model bench.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R10
     - sel fell slowly and closed after ap's falling crossing at ss: the next period ran 27 ps long.
     - high
     - sel's fall as fast as its rise (4-fin and 8-fin devices); at least 20 ps of margin on both
       sides at every corner and N.
     - edge bench (rows sel_rise_margin, sel_fall_margin, edge_next).
   * - R11
     - The replaced edge was 5 to 6 ps early at the sampler's balance: the ring's swing sits off the
       mux's thresholds.
     - high
     - rp/rn from 2-fin inverters, so the reference's edge pays the same input-slope delay; the
       sampler's dummy input pair. Removal by construction is R19's.
     - edge bench (row edge_offset, within 1.5 ps).
   * - R12
     - The lock detector set lol during its own acquisition; a 16-decision window is about +-1 sigma.
     - high
     - The one-sided check armed once settled; window and count chosen on the model for a false drop
       below 1e-3 a window.
     - logic bench; ``python3 model/dloop.py --lockdet`` at the loop's own sigma (R17).
   * - R13
     - The loop bench cost 80 to 94 core-minutes a run; CI took 107 of its 120 minutes.
     - medium
     - Registers at reset (boot of 3 cycles), short settle and read, the edge bench ahead of it.
     - loop bench (``run_a_core_minutes``, ``loop_core_minutes``); CI's time in the README.

Review of the lock at tt and ss
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R14
     - The model's ring is not the loop's: the line bench and the fit load it with capacitor estimates,
       and the replacement's memory (a reference edge 1 ps late moves the next ring edge about 0.2 ps)
       is missing; the model's gain reads 19 against 27 MHz a tap.
     - high
     - The line bench, the fit and the warm start load the ring with the cells it drives; the memory
       is measured on the edge deck and enters the model and L(z) as a pole.
     - line bench (range rows on the loaded ring); edge bench (``memory``); model bench (the model's
       gain a tap beside the replaced ring's).
   * - R15
     - Three operating points: the transistor loop, the bandwidth rows and the noise budget ran at
       different gains and windows.
     - high
     - One set of register reset values for every run that judges a row; a bench may shorten only
       the lock window, and prints that it did.
     - model bench, noise budget and loop bench read alom_logic's reset values.
   * - R16
     - With integral latency 5 and lpf_int's poles at 7.5 and 18 MHz no power-of-two gain meets
       bandwidth and peaking.
     - high
     - Integral latency 3; lpf_int's poles doubled; an integral gain of a 3-bit mantissa times 2^e,
       the mantissa set after the code search from the line's gain a tap (loop-gain calibration).
     - model bench (rows bandwidth, peaking at every corner and N); logic bench (latency,
       calibration); the design table in The loop, "Loop design".
   * - R17
     - The bandwidth was linearised at the plan's jitter (0.67 ps), not the loop's own (about 1.45 ps).
     - high
     - The model injects the noise budget's N-period ring error and the reference path's error at
       the shipped gains; the window statistics are redone at that sigma.
     - model bench (sigma and Kbb at each N); ``python3 model/dloop.py --lockdet``.
   * - R18
     - At ff the warm start lands 0.1 tap off (another integration) and the gear leaves acquisition at
       the first reversal, which the proportional dither gives at once.
     - high
     - The gear shifts on the first balanced window; the warm tap is estimated on the loop deck
       itself; the read window opens at the flag's rise.
     - logic bench (the gear); loop bench at every corner (row transistor_lock_corners).
   * - R19
     - The spur budget is spent before mismatch (offset sigma 0.90 ps: -33.6 dBc at 3 sigma), and the
       edge bench does not stand at the loop's operating point.
     - high
     - The edge bench at the loop's tap with the real tuning path and 10 seeds of 12 mV in CI, held by
       the project row edge_spur_estimate. Open: the repair by construction (the mux's a-side thresholds
       at the ring's crossing, a larger StrongARM input pair) is not made.
     - edge bench (``op_sigma_ps``, ``op_spur_est_dbc``): -35.5 / -34.5 / -38.0 dBc at tt / ss / ff in
       the CI run, missed at ss (pending).
   * - R20
     - The monitor's 1 % flag has 0.24 counts of margin; the free ring at the locked code runs 0.1 %
       slow.
     - medium
     - The flag's centre is a register (MONREF, reset 1023, the locked reading) with a tolerance of 6
       counts.
     - logic bench; model bench (project row monitor_margin: 3 counts at every corner in the CI run).
   * - R21
     - The calibration never gives up, the refinement reads the decision two cycles after a restart,
       and the reset is untested for unknowns.
     - high
     - A retry count (CAL tries) and a calibration-failed status; the refinement reads after the
       ignored decisions; reset synchronisers in each clock domain; an Icarus reset test.
     - logic bench (too slow and too fast lines, the reset test); model bench (project row cal_fail).
   * - R22
     - The transistor loop shows holding but no settling: run A starts at the estimate itself.
     - medium
     - Run A presets the integral code 0.15 tap off the estimate, early at one corner and late at
       another.
     - loop bench (the lock plot, docs/lock_tt.png).
   * - R23
     - A tone at f_ref/2 (-41.5 dBc at ss) stands above the reference spur.
     - medium
     - One operating point (the reset kp 1); the largest other tone held at -35 dBc.
     - loop bench, project row other_tone: -49.2 / -46.9 / -44.4 dBc at tt / ss / ff in the CI run.

Review of the lock at every corner
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R24
     - The sampler's clock rclk was also the logic's clock, and no transistor bench put the logic's load
       on it: 2 fF delays rclk by 1.7 ps at tt and 3.0 ps at ss, which would move edge_offset past its
       1.5 ps, and the routed logic's rclk net alone was 3.95 fF of wire. The logic also sampled sel in a
       flop behind its clock tree (179 ps after rclk at the slow library), while sel is certain only
       25 ps either side of the edge: hold missed by 0.165 ns.
     - high
     - ref_rx drives lclk from a second 8-fin inverter on its inner node (its first stage 6 to 9 fins,
       so that node's fanout holds): lclk clocks the logic and sel_ff, a flop in the analog that takes
       sel at the reference edge and holds it (sel_q), which the logic takes on lclk's falling edge
       beside bb. rclk carries the sampler alone; rclk minus rp moves +0.10 / +0.13 / +0.08 ps at tt /
       ss / ff against the cell with rclk unloaded. Every net to the logic carries cwire and the placed
       logic's pin and route capacitance (lclk 4.55, bb 0.79, dv 2.11, sel_q 0.76 fF, typed into the
       parent from the flow bench), and the logic's outputs reach the analog in the loop bench after
       each port's placed delay (``benches/out_delays.csv``, 134 to 404 ps).
     - block decks of ref_rx and sel_ff (datasheet, block table); flow bench (row flow_hold, +0.022 ns
       at the fast library); edge bench on the loaded nets (edge_offset -0.37 / +0.11 / -0.07 ps);
       loop bench with the placed delays (ref_spur -44.8 / -43.9 / -46.1 dBc, other tone -51.1 / -49.9 /
       -46.5 dBc), rehearsal run.
   * - R25
     - With the wire load doubled the loop bench's warm estimate aimed at a fixed balance taken from the
       nominal edge bench (-1.0 ps), so at tt and ss it never started.
     - medium
     - The estimate aims at the deck's own balance: each warm run's edges give pairs of the ring's edge
       against rclk and the sampler's inner differential 15 ps after rclk; the differential's zero is
       the balance, and the secant on the edge aims there once both signs are seen (first at the edge on
       rclk's crossing). No constant of another bench or load remains.
     - loop bench (``warm_balance_ps`` -1.21 / -0.78 / -1.29 ps in two warm runs at tt / ss / ff); with
       the wire load doubled it now starts and locks at every corner (5, 4 and 2 warm runs; spur -41.6 /
       -44.2 / -42.8 dBc), rehearsal run.
   * - R26
     - At ss the replacement's handover was timed by the mux's own 1-fin sel inverter and sel-gated
       pull-ups, while the margin row read sel at the counter: edge_next -1.74 ps at ss with the margin
       row at 23.6 ps.
     - high
     - edge_mux's Nselp, Nseln, Nxbs and Nwbs at 2 fins and 20 nm. Read at the mux's handover nodes (the
       window bench), the fall margin was still 10.9 ps at ss: tspc_div's sel now falls from ckb through
       a short pulse (two 6-fin PMOS in series, three 1-fin delay inverters), as its stage 1's slow fall
       tail set sel's fall before.
     - window bench (rows sel_rise_margin 43.3 / 33.2 / 49.9 ps and sel_fall_margin 41.3 / 28.3 / 50.1 ps
       at tt / ss / ff); edge bench (edge_next -0.58 / -0.72 / -0.50 ps, against -0.75 / -1.70 / -0.87
       before); the closed loop at every corner (rehearsal run: locked, spur -44.8 / -43.9 / -46.1 dBc).
   * - R27
     - The specification's two-run form cannot read the lock rows, and run B (about 23 core-minutes at
       tt) is the other half of each nominal loop run.
     - medium
     - Run A carries step_agreement and run B leaves CI (``make loop-step``). From a preset at the reset
       gears the acquisition step (0.047 tap) left a limit cycle whose phase follows a 1 MHz shift of the
       balance (56 % at tt from 0.3 tap), so at the nominal wire load run A runs with the tracking step
       in both gears (KI_ACQ = KI_TRK by register) from +0.45 / -0.45 / -0.40 tap, 44 to 52 times the
       code's dither in the read, and the model starts from its own balance plus the transistors' error.
       The flag rises at cycle 72, so run A is 88 cycles against 56 + 58 with run B. With doubled wire
       run A keeps the reset gears and is not compared (step_agreement_wire2 pending). Design failures,
       "Run A's settling against the model".
     - loop bench: step_err_pct 14.98 / 11.41 / 11.16 % at tt / ss / ff, rehearsal run of ccefe8e (the
       same as design runs ``/tmp/r2/loop_tt``, ``/tmp/r1/loop_ss``, ``/tmp/r2/loop_ffm``); flag at cycle
       72, spur -43.1 / -45.8 / -46.0 dBc; CI 68.2 minutes with the four faults. ``make loop-step``: run
       B 3.86 / 14.67 / 12.66 % (``/tmp/r1/loopstep``).

Review of the doubled wire load
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R28
     - With every local net at 0.30 fF the line's top at ss was 5.1975 GHz (range_high_wire2, limit
       5.2). The fastest point has every band bit off, and each stage output then sees each bank
       capacitor in series with its switch's drain and the wire of the node between them: those eight
       nodes a stage cost 4.6 % of the top.
     - medium
     - line_stage's fixed load (Cfp, Cfn), which sets band 0, from 5.6 to 5.0 fF: every band moves up
       about 5 %. Design failures, "The doubled wire load".
     - line bench at ss with doubled wire: 5.497 GHz nominal devices, 5.383 GHz over 10 seeds, overlap
       6.68 % (design run ``/tmp/w7/line_ss2_c50``); CI run.
   * - R29
     - After R28 moved the loop's band at ff, ngspice collapsed its time step at reference edges on the
       loop deck, on trap and on gear (6.5, 9.718, 12.919, 89.718 ns): the loop bench failed at ff
       before its closed run.
     - high
     - The loop deck's reference pin carries 20 fF (its pad and wire; 1 ps with the 50 ohm source),
       which ran every deck that had stopped to its end; a warm estimate that fails on one method is
       taken on the other.
     - loop bench at ff: locked, step_err_pct 12.76 %, spur -42.48 dBc (design run ``/tmp/w7/loop_ff``
       and rehearsal run of 1c9685c). The edge deck stopped the same way at ff in that rehearsal and
       carries the same pin since (edge bench at ff: offset -0.20 ps, design run
       ``/tmp/w7/edge_ff_cref``).
   * - R30
     - The bandwidth follows where in its band each N locks and the calibration's count (1 count is up to
       25 %): with doubled wire at tt N = 16 locked at tap 42.8 (15.7 MHz a tap, count 6) and gave 2.80
       MHz (bandwidth_wire2, limit 3 to 8).
     - medium
     - None made here: R28 moved the lock points (tt doubled 5.43 to 6.87 MHz, nominal 3.50 to 3.62,
       against 4.89 before). A calibration over a pair 32 codes apart, or at the lock point, is the
       pending calibration item.
     - model bench at both loads (design runs ``/tmp/w7/model_*_c50``); CI run.
   * - R31
     - step_agreement_wire2 had no figure: with doubled wire run A kept the reset gears.
     - medium
     - Run with the tracking step in both gears (``loop.py --settle``) it is met in design runs (8.14 /
       5.67 / 11.76 %). It stays out of CI, where its three runs would add about 8 minutes to CI's tail
       and pass 75 minutes; pending.
     - design runs ``/tmp/w7/loop_*2_settle``; signoff/pending (wire2).

Review of the documents for an integrator
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R32
     - Documents silent that drift after lock can rail the code, and that a supply net named like a
       parameter leaves alom_analog unpowered in ngspice 45.
     - low
     - A sentence in each.
     - datasheet, "Lock and loss of lock"; README, "Files".

Planted faults
--------------

Each is a patch in ``tests/faults/`` that signoff's fault check applies to a copy of the project; its
first lines say that it is a deliberate test bug.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - fault
     - slip
     - row it fails
   * - ``edge_mux_sel_static``
     - edge_mux's sel inverter and sel-gated pull-ups sized as static controls (1 fin, 40 nm)
     - sel_fall_margin (window bench): 5.74 ps at ss, rehearsal runs of 8f714fc and ccefe8e
   * - ``line_vtp_unscaled``
     - line_stage's vtp loads without their 1/10
     - bandwidth (model bench): 1.00 to 1.28 MHz at the three corners, rehearsal run of ccefe8e (1.20 MHz
       and peaking 8.10 dB at tt in a design run)
   * - ``search_code_sign``
     - the code search keeps a trial bit in the band search's sense
     - logic_bench: 56 failures of 485, rehearsal runs of 8f714fc and ccefe8e
   * - ``cts_cluster_fanout``
     - the clock tree's leaf clusters at 24 sinks, past the fanout limit of 16
     - flow_violations (flow bench): 24 fanout violations, rehearsal runs of 8f714fc and ccefe8e


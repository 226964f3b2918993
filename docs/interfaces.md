# Alom block interfaces

The port order of each leaf is fixed here, with what the ports alone leave open: polarities, levels,
which ring node feeds which block, and the netlist rules that every cell keeps. Each block's own file says how it meets them.

## Netlist rules (every cell in `cells/`)

- Each leaf cell is an xschem schematic, `cells/NAME.sch`, drawn on the project's symbols in
  `cells/sym/` (`nmos_*`/`pmos_*` in lvt, rvt and slvt, `res`, `cap`, `cwire`) and xschem's own pin and
  label symbols. `make netlists` (run by `tools/setup.sh`) writes its SPICE, one `.subckt` a file, to
  `build/netlists/NAME.sp` with xschem in batch mode (`xschemrc` at the root); no netlist is edited by
  hand; signoff and every bench read these (`[library] schematic` in signoff/alom.toml). `tools/netcmp.py`
  showed each of the twelve generated netlists to be the same circuit as the hand-written subcircuit
  that stood before it (the same devices, sizes and nets up to names and order; run on the cells of commit
  96ebf42, every cell MATCH: bbpd 59 devices, bias 11, edge_mux 52, line_stage 51, lpf_int 5, lpf_prop 5,
  outbuf 34, pmux 7, rdac_int 301, rdac_prop 97, ref_rx 16, tspc_div 192), and the hand-written files were
  then removed. Ten cells list their transistors in the old order; rdac_int's and tspc_div's come in
  another, so a mismatch seed gives their devices other draws than before. Ports are in the plan's order. Supplies are the ports `vdd`,
  `vss` (a cell with no `vdd` port has only passives).
- Every internal net (a net that is not a port) carries a `cwire` symbol: `Cw_<net> <net> vss {cwire}`.
- Every resistor is written `R<name> a b {VALUE*rscale}`, every capacitor `C<name> a b {VALUE*cscale}`.
- Every transistor is `N<name> d g s b <model> nfin=K l=L delvtrand={agauss(0,vt_sigma,1)}` on the kit's
  `nmos_lvt`/`pmos_lvt` (or rvt/slvt where a text says why); `vt_sigma` is 0 by default
  (`benches/common.sp`, loaded by `[spice] include`) and 12m in mismatch runs.
- A short text beside each device gives the reason for its size.

## Levels and polarities

- Logic levels are CMOS, 0 to vdd. Every digital control (band, selects, en, ld, sel) is active high.
- Ring: `edge_mux` (y) -> `line_stage` 1 -> 2 -> 3 -> back to the mux's `a` input, `ap = s3.op`,
  `an = s3.on`. Each stage inverts (`op` falls when `ip` rises); the mux does not. The ring's
  "rising edge" is the rising edge of `ap` at the mux input; the replaced edge is `yp`'s rising edge.
  With the mux and three stages each stage is an eighth of the period: `s1.op` is high from T/4 before
  `ap`'s rising edge to T/4 after it (the half-period sel window), `s1.on` is its complement.
- `edge_mux`: `sel = 1` passes `b` (reference `rp/rn`), `sel = 0` passes `a` (ring). `en = 0` holds
  `yp` low and `yn` high; the first rising edge of the selected input after `en` rises restarts the ring.
- `line_stage`: raising `vti` or `vtp` raises the frequency. `b3..b0` is a capacitor code: a bit at 1
  switches its capacitor in, so a larger band code is a lower frequency (the logic's band register holds
  this code).
- `tspc_div`: clocked by the ring (`ckp = s1.op`, `ckn = s1.on` in `parents/line.sp`); N = 14 + {n1,n0},
  code 11 also 16. `sel` is high over the half-period window about every Nth rising edge of `ap` while
  `en = 1`, low while `en = 0`; `ld = 1` loads the terminal state, so that `sel` is high while the ring
  is held and the next reference edge restarts it. `dv` rises once every N line cycles whatever `en`.
- `bbpd`: samples `dp/dn = ap/an` at `clk`'s (rclk's) rising edge; `q = 1` when `ap` is still low
  (the ring's edge is late: speed up), `q = 0` when it has risen (early: slow down); `qb` is `q`'s
  complement. The SR latch holds the decision until the next rising edge.
- `pmux`: `s = bb`: `out = a` (upper proportional level) when `s = 1`, else `b`.
- `rdac_int`: one-hot `s0..s66`; `s_k = 1` connects tap k to `out`; tap voltage rises with k.
  The logic drives tap c + 1 + m for integral code c (0..63) and MASH output m (-1..+2).
- `rdac_prop`: one-hot `up0..up15` picks upper tap 16 + kp onto `oup`, one-hot `dn0..dn15` picks lower
  tap 15 - kp onto `odn` (`up_k` and `dn_k` both for kp = k); tap voltage rises with the tap number.
- `ref_rx`: `rp` follows `ref`, `rn` is its complement, `rclk` follows `ref` and is delay-matched to `rp`
  (the sampler's clock alone); `lclk` follows `ref` from its own inverter on the same inner node and clocks
  the logic and `sel_ff`, so their load never reaches `rclk`.
- `sel_ff`: `q` takes `d` (the counter's `sel`) at `ck`'s (lclk's) rising edge and holds it until the
  next; `q` is `sel_q` to the logic.
- `outbuf`: `op/on` follow `ip/in`, into 20 fF a side.
- `bias`: `nbias` is the gate voltage of an NMOS mirror carrying 20 uA per 2 fins at L = 40 nm
  (the line stages mirror it).

## Logic (`rtl/alom_logic.sv`)

### Ports

| port | dir | meaning |
|---|---|---|
| `lclk` | in | logic clock, the reference from ref_rx's own inverter; rising edges except where noted |
| `rst_n` | in | reset, asserted asynchronously, released through a synchroniser in each clock domain |
| `bb` | in | the bbpd's `q`: 1 late (speed up), 0 early |
| `dv` | in | the divided line: one rising edge every N line cycles; the dv counter's clock |
| `sel_q` | in | the counter's window as sel_ff took it at the reference edge, held for the period: a reference edge that found it low never entered the ring |
| `addr[4:0]`, `wdata[15:0]`, `we` | in | register port, lclk domain: one write per rising edge with `we` high |
| `rdata[15:0]` | out | combinational read of `addr` |
| `band[3:0]`, `nsel[1:0]` | out | the line's capacitor code and N = 14 + nsel |
| `int_sel[66:0]` | out | one-hot, tap c + 1 + m of `rdac_int` (c the integer code 0..63, m the MASH output -1..+2) |
| `up_sel[15:0]`, `dn_sel[15:0]` | out | one-hot at kp: upper tap 16 + kp, lower tap 15 - kp of `rdac_prop` |
| `rep_en`, `osc_en`, `ld`, `pd_en` | out | the counter's en, the mux's en (changes on falling lclk edges only), the counter's load, the sampler's enable |
| `lock`, `lol` | out | lock; loss of lock, sticky until STATUS bit 1 is written 1 (held high while a calibration has failed) |

Every register reset value is a parameter of `alom_logic` (`RST_*`, defaults in the datasheet's register
table), clamped as a write would be, without a flag. The filter, the decoder's selects, band and N reset
to the same values, so every output agrees with the registers from reset on.

### Clocks and reset

Two clock domains: lclk, and dv for the counter's own flops. The count crosses to lclk only frozen, after
a toggle handshake, as a bus that is stable for at least two lclk cycles when it is taken (for the flow:
a max-delay path of one lclk period). The other crossings are the first flops of the synchronisers
(the gate into dv, the handshake's request into lclk, and both resets). The decision captured on lclk's
falling edge reaches the code's adder in half a period, and the lclk reset synchroniser's second flop,
also on the falling edge, releases the rising-edge flops half a period later (a recovery path of 1.6 ns).

`rst_n` low resets every flop at once. The lclk domain leaves reset at the second rising edge after
`rst_n` rises (a flop on the rising edge, then one on the falling edge). The dv domain leaves reset
after two dv edges. Until they come its flops hold their reset state: count 0, no request, which is the
idle state of the handshake, so a count asked for before dv runs times out on the lclk side as a dead
line and no unknown value crosses.

With `RST_MODE` 1 (warm) the first rising edge out of reset is P0 of the aligned entry below. With
`RST_MODE` 2 (cold) the cold start begins at that edge, as a start write would begin it.

### Decision path and latency

The sampler decides just after rclk's rising edge k and its latch holds `q` until edge k+1 (lclk's edge k
comes a few ps after rclk's). `bb` is
captured on the falling edge k + T/2, taken by the filter at edge k+1, and by the lock detector, the
in-lock tally and the refinement's probe in a registered copy at edge k+2. `sel` is taken by
sel_ff at edge k, its `sel_q` captured on the falling edge like `bb` and registered beside that copy.

| path | latency | from decision k |
|---|---|---|
| proportional | 1 | `bb` steers the pmux from about 50 ps after edge k: the period that edge k+1 samples |
| integral | 3 | code moves at k+1, `int_sel` (registered from the code and the combinational MASH output) at k+2, the periods sampled from edge k+3 on |

### Sequencer and the aligned entry

| state | value (SEQ[3:0]) | outputs |
|---|---|---|
| off | 0 | ring held (`osc_en` low), `rep_en`, `ld`, `pd_en` low, the filter follows the code registers |
| load, settle, hold, release | 1, 6, 2, 3 | the aligned entry below |
| ignore | 4 | replacement running, decisions ignored |
| run | 5 | decisions accepted: acquire, then track |
| probe, probe wait | 7, 10 | a refinement restart and its wait |
| stop, count | 8, 9 | count mode: ring free, `rep_en` and `pd_en` low (the sampler holds its decision), filter held; entered through stop, one cycle with the ring held |
| fail | 11 | the calibration has failed: as off, but the filter holds its last code |

Every entry into replacement (warm start, the searches' end, each refinement restart, the end of a
monitor reading, relock, a change of N) runs the aligned entry. With P0 the rising edge on which `ld`
falls: `ld` is high for one cycle with the ring held, `osc_en` rises at P0 + T/2 while the reference is
low, the next reference edge P1 restarts the ring through the mux's b input, the decisions taken at P1 to
P5 are ignored and P6's is the first accepted. After a code change by the searches the entry first waits
`settle` cycles with the ring held. A refinement restart reads the decision taken at P6 (registered at
P7), the first one that the entry would accept, and then holds the ring until the search asks again.

A monitor reading (CTRL measure, in run only) pauses replacement for one count, with the filter held
and the lock detector paused, so lock and the tally carry over, and returns through the entry without
reloading the code. A change of N while not off starts over in the mode the loop was started in.

### Cold start and calibration

The searches count dv over a gate of g reference cycles, which reads g when the line runs at N f_ref
whatever N, after waiting `settle` (at least 2) cycles for the RDAC and ring to follow each change.

1. Band search: integral code 32.0, binary over the 16 bands MSB first from band 8; a count of g_band or
   more keeps the bit (a larger band is slower). Of the last kept and last cleared trials, which
   straddle the target, the nearer count wins (a tie keeps the kept one). When no bit is kept a fifth
   count reads band 0 against band 1. Four or five counts.
2. Code search: binary over the integer code MSB first at fraction 0; a count of g_code or less keeps
   the bit; the nearer of the straddling pair wins. Six counts. The result is held to 1..62; a clamped
   result, or a search that kept no bit or every bit, is a limit (EVENTS bit 3).
3. Loop-gain reading: the first two code counts, codes 32 and 32 +- 16 in the final band, give `dcnt`,
   their difference over 16 codes, proportional to the plant's N-period change a code whatever N. The
   register block then sets `ki_man` to the 1..7 whose product with `dcnt` is nearest the CAL target
   (a tie takes the smaller, `dcnt` 0 chooses nothing), one candidate a cycle, unless `cal_ovr`.
4. Refinement: `ref_n` aligned restarts, each read by its P6 decision (late: the line is slower than
   N f_ref), stepping the code up or down by 2^(ref_n - 2) codes at the first and halving (ref_n 4: within
   half a code from within 8). Held to 1.0 .. 62 + 4095/4096.

At the reset values (g_band 72, g_code 96, settle 16, ref_n 4, W 64, L 1) a cold start takes about 1300
reference cycles (4.2 us) on an ideal line; the logic bench's behavioural line locks 4.21 to 4.54 us after
the start.

A cold-started loop makes at most `tries` attempts (CAL[12:10], reset 3). An attempt fails on a code
search that ends on a limit, on a lock-detector fault before lock, or when lock has not come within 32
windows (2^(w_log2 + 5) cycles) of run. A failed attempt starts the cold start over; the last sets
cal_fail (SEQ bit 8, EVENTS bit 5), stops the search and enters fail, with `lock` low and `lol` high.
Lock resets the attempt count, so a relock from lock is a first attempt. A start write clears cal_fail
and starts over. A warm-started loop raises `lol` on a fault and waits for the host.

### Filter and modulator

The integral code is 6.12 bits. Each accepted decision adds `ki_man` x 2^e LSB when late and subtracts it
when early, e = `ki_acq` while acquiring and `ki_trk` while tracking; it saturates at 0 and
63 + 4095/4096, and `ki_man` 0 holds it. After a load the filter acquires until a window of 16 accepted
decisions has 6 to 10 late, then tracks until the next load. Priority: load, hold, decision. The
MASH 1-1 takes the fraction with its LSB forced to 1 and gives m in -1..+2, whose mean over any 4096
cycles is the fraction within 1/4096.

### Counter and monitor

The lclk side raises the gate for `len` reference cycles, 2 cycles after the request. The dv side
synchronises it through two flops, counts the dv edges at which the synchronised gate is high (the floor
or the ceiling of the gate over dv's period), freezes the count when it falls and toggles its request one
dv edge later. The lclk side synchronises the request and takes the frozen count, or after 16 cycles
without one reads 0 with dead set.

A monitor reading counts 1024 reference cycles, so a locked line reads 1024 +- 1 less the free ring's
own offset. Its flag (MON err) is set when the count is 6 or more off MONREF (reset 1023, the locked
line's reading, since the free ring at the locked code runs about 0.1 % slow), or the line is dead. A 1 %
line error then reads at least 9 off the centre and a locked line at most 2, so either side keeps 3
counts of margin. A host can write its own locked reading to MONREF. While locked, the accepted decisions
are cut into windows of 1024; each complete window's late count is kept (TALLY) and flagged (EVENTS
bit 2) when more than 64 off 512.

### Lock detector

While running, the accepted decisions are cut into windows of W = 2^w_log2. A window is good when its
late count lies within 3W/8 to 5W/8, `sel` was high at every reference edge and the integer code stayed
off its rails (1..62); lock rises after `l_cnt` good windows in a row and holds while each window stays
within W/4 to 3W/4. `lol` is set by a window that drops lock, a code at a rail, a `sel` miss, and, once
armed (a good window has ended while tracking, or locked), a one-sided window. The rail, the `sel` miss
and the armed one-sided window are faults (a cold-started loop's relock). Leaving run clears the window,
lock and the arming, and keeps `lol`.

### Co-simulation wrappers

`tb/alom_cosim.sv` (the loop bench, through `tb/cosim.py`) instantiates the logic with `RST_MODE` 1 and the
warm-start values of `warm.vh` (BAND, CODE_INT, CODE_FRAC, NSEL, LOCK_W_LOG2, LOCK_L, and KI_MAN, which
holds the mantissa with `cal_ovr` set; 0 holds the code). `benches/model_cosim.sv` (the model bench)
starts cold (`RST_MODE` 2) with NSEL and BAND from `model.vh`, or with WARM the warm start of the loop
bench's run B. Both pulse `rst_n` low from 1 ps to 2 ps and show every output as 0 until lclk's first
rising edge, so that `ld` falls at edge 2 (P0), the restart edge is 3 and the first accepted decision is
taken at edge 8. Inputs, A-device order: lclk, bb, dv, sel_q. Unknown values leave as 0.

`python3 tb/cosim.py BUILD [KEY=VALUE ...]` compiles `alom_cosim` with those defines and writes
`BUILD/cosim.inc`, the cards that put the logic into a deck (`build(folder, warm)` and
`deck_lines(folder)` from Python); a key outside the list above is an error, and every gain is
`alom_logic`'s default. Its nets are lclk, bb, dv, sel_q (inputs) and band0..3, int_sel0..66, up_sel0..15,
dn_sel0..15, nsel0..1, rep_en, osc_en, ld, pd_en, lock, lol, code0..17, tracking, running, boot_done; the
deck must define `.param vdd`. Input bridges switch at vdd/2 after 1 ps; outputs leave d_cosim 1 ps after
the logic's event and ramp 0 to vdd in 5 ps; `deck_lines(folder, delays=...)` puts a digital buffer of
each output's placed delay (the loop bench's, from `benches/out_delays.csv`) before its bridge. With `--smoke` it then runs `tb/cosim_smoke.sp` (ideal
sources, a square `bb`) and checks the boot's edges, one-hot selects and lock.

| wrapper | output bits |
|---|---|
| `alom_cosim` (o4 .. o0 = ov[159:0], ov[159] first) | 66:0 int_sel, 82:67 up_sel, 98:83 dn_sel, 102:99 band, 104:103 nsel, 105 rep_en, 106 osc_en, 107 ld, 108 pd_en, 109 lock, 110 lol, 128:111 code (6.12), 129 tracking, 130 running, 131 boot_done (from edge 1), 159:132 zero |
| `alom_model_cosim` (o0[31:0]) | 6:0 index of int_sel's high bit, 10:7 of up_sel's, 14:11 of dn_sel's, 18:15 band, 20:19 nsel, 21 rep_en, 22 osc_en, 23 ld, 24 lock, 25 lol, 26 moff (a monitor count runs), 27 disturb (the imbalance step is on), 28 done, 31:29 zero |

The model wrapper's script prints one line an event, `MODEL <event> cycle=<k> t=<ps> ...`, counting
lclk rising edges from reset:

| event | when | fields |
|---|---|---|
| lock_rise | lock first rises | band, code (integer), ki_man, dcnt |
| lock_none | no lock by MAX_CYCLES | |
| cal_fail | cal_fail rises (the script ends) | tries, band, code, lock, lol |
| hold_drop, hold_end | lock falls during HOLD cycles; their end | lock, lol |
| mon | a MEASURE reading is in | count, err, dead, valid, lock |
| mon_margin | with mon | count, centre (MONREF), tol (6), dev = abs(count - centre), err, margin: dev - tol when flagged, tol - 1 - dev when not |
| mon_none | no reading within 1400 cycles | |
| lock_before, imb_fall, imb_nofall | the IMB case: WAIT cycles after, lock falling within IMB_CYCLES of the step or not | lock, lol, after |
| code | every edge, with CODES | code (6.12) |

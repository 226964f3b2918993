# Alom block interfaces

The port order of each leaf is the plan's (Alom architecture, "Blocks and ports"). This page fixes what
the plan leaves open: polarities, levels, which ring node feeds which block, and the netlist rules that
every cell keeps. Each block's own file says how it meets them.

## Netlist rules (every cell in `cells/`)

- One `.subckt` a file, `cells/NAME.sp`, ports in the plan's order. Supplies are the ports `vdd`, `vss`
  (a cell with no `vdd` port has only passives).
- Every internal net (a net that is not a port) carries `Cw_<net> <net> vss {cwire}`.
- Every resistor is written `R<name> a b {VALUE*rscale}`, every capacitor `C<name> a b {VALUE*cscale}`.
- Every transistor is `N<name> d g s b <model> nfin=K l=L delvtrand={agauss(0,vt_sigma,1)}` on the kit's
  `nmos_lvt`/`pmos_lvt` (or rvt/slvt where a comment says why); `vt_sigma` is 0 by default
  (`benches/common.sp`, loaded by `[spice] include`) and 12m in mismatch runs.
- A short comment beside each device gives the reason for its size.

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
- `ref_rx`: `rp` follows `ref`, `rn` is its complement, `rclk` follows `ref` and is delay-matched to `rp`.
- `outbuf`: `op/on` follow `ip/in`, into 20 fF a side.
- `bias`: `nbias` is the gate voltage of an NMOS mirror carrying 20 uA per 2 fins at L = 40 nm
  (the line stages mirror it).

## Logic ports (`rtl/alom_logic.sv`)

Outputs to the analog: `band[3:0]`, `int_sel[66:0]`, `up_sel[15:0]`, `dn_sel[15:0]`, `nsel[1:0]`,
`rep_en` (the counter's `en`), `osc_en` (the mux's `en`), `ld`, `pd_en`. Inputs: `bb` (the bbpd's `q`),
`dv`, `rclk`, and `sel` (sampled at rclk's rising edge for the lock detector: a reference edge that finds
`sel` low never entered the ring). Register port in the rclk domain: `rst_n`, `addr[4:0]` (five bits
from logic version 3: the calibration's registers CAL and CALRD sit at 0x10 and 0x11), `wdata[15:0]`,
`we`, `rdata[15:0]`; flags `lock`, `lol`.

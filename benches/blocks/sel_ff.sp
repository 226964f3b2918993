* sel_ff block deck: setup and hold against lclk, clock-to-q, metastability, the held period, power
* ck is the receiver's real lclk: an ideal reference source (20 ps edges, 50 ohm) through ref_rx, lclk
* loaded as in the ref_rx deck. The timing runs put the reference's rising edges 0.5 ns apart (tper) to
* keep each run short: the first edge sets q to the opposite of the value the second one takes. The
* period run uses 3.2 ns.
* setup (hold): the offset of d's crossing before (after) lclk's rising crossing at which clock-to-q has
* grown 10 % past its nominal or q takes the wrong value, whichever comes first (bisection to 0.25 ps).
.param tpl=3.2n tper=500p lg=0 va=0 vb=0 vc=0 te1=2n te2=3n tr=10p tc1=0.13n
vdd vdd 0 {vdd}
* own supply, so that the flop's power is read alone
vdd_ff vdd_ff 0 {vdd}
vsrc src 0 pulse(0 {vdd} 100p 20p 20p {tper/2-20p} {tper})
rsrc src ref 50
xrx ref rp rn rclk lclk vdd 0 ref_rx
cl_rp rp 0 0.3f
cl_rn rn 0 0.3f
cw_rp rp 0 {cwire}
cw_rn rn 0 {cwire}
cw_rclk rclk 0 {cwire}
cw_lclk lclk 0 {cwire}
* the logic's clock tree root and route
cl_lclk lclk 0 6f
vdp dp 0 0
vdn dn 0 {vdd}
xpd rclk dp dn pq pqb vdd 0 bbpd
* d: one or two edges (timing runs), 10 ps ramps, about the counter's sel edge
vds ds 0 pwl(0 {va*vdd} {te1-tr/2} {va*vdd} {te1+tr/2} {vb*vdd} {te2-tr/2} {vb*vdd} {te2+tr/2} {vc*vdd})
* d in the period run: sel high 40 ps either side of lclk's rise at edges 1, 2 and 4, low at edge 3,
* and a stray 100 ps pulse while ck is high and one while it is low after edges 2 and 3
vdl dl 0 pwl(0 0
+ {tc1-45p} 0 {tc1-35p} {vdd} {tc1+35p} {vdd} {tc1+45p} 0
+ {tc1+tpl-45p} 0 {tc1+tpl-35p} {vdd} {tc1+tpl+35p} {vdd} {tc1+tpl+45p} 0
+ {tc1+tpl+0.8n} 0 {tc1+tpl+0.81n} {vdd} {tc1+tpl+0.9n} {vdd} {tc1+tpl+0.91n} 0
+ {tc1+tpl+2.2n} 0 {tc1+tpl+2.21n} {vdd} {tc1+tpl+2.3n} {vdd} {tc1+tpl+2.31n} 0
+ {tc1+2*tpl+0.8n} 0 {tc1+2*tpl+0.81n} {vdd} {tc1+2*tpl+0.9n} {vdd} {tc1+2*tpl+0.91n} 0
+ {tc1+2*tpl+2.2n} 0 {tc1+2*tpl+2.21n} {vdd} {tc1+2*tpl+2.3n} {vdd} {tc1+2*tpl+2.31n} 0
+ {tc1+3*tpl-45p} 0 {tc1+3*tpl-35p} {vdd} {tc1+3*tpl+35p} {vdd} {tc1+3*tpl+45p} 0)
bd d 0 V = lg*V(dl) + (1-lg)*V(ds)
xff d lclk q vdd_ff 0 sel_ff
* the logic's pin and route
cl_q q 0 1f
cw_q q 0 {cwire}
.option method=trap
.control
save lclk rp d q vdd vdd_ff#branch
* clock alone: lclk's edges and its lag behind rp
tran 0.25p 0.85n
let vh = v(vdd)[0]/2
meas tran tck1 when v(lclk)=$&vh rise=1
meas tran tck when v(lclk)=$&vh rise=2
meas tran trp when v(rp)=$&vh rise=2
let x = (tck - trp)*1e12
echo "ff_lclk_after_rp_ps = $&x"
set tck = "$&tck"
set tck1 = "$&tck1"
set vhs = "$&vh"
* tests: 1 setup, d rises (q 0 to 1); 2 setup, d falls; 3 hold, d falls after ck (q 0 to 1);
* 4 hold, d rises after ck; 5 and 6: as 1 and 2, to the wrong-value boundary (metastability)
foreach tst 1 2 3 4 5 6
  if $tst eq 1 or $tst eq 5
    set va = 0
    set vb = 1
    set vc = 1
  end
  if $tst eq 2 or $tst eq 6
    set va = 1
    set vb = 0
    set vc = 0
  end
  if $tst eq 3
    set va = 0
    set vb = 1
    set vc = 0
  end
  if $tst eq 4
    set va = 1
    set vb = 0
    set vc = 1
  end
  if $tst le 2 or $tst ge 5
    set hold = 0
    set good = -60e-12
    set bad = 60e-12
  else
    set hold = 1
    set good = 60e-12
    set bad = -60e-12
  end
  if $tst le 4
    set nrun = 10
  else
    set nrun = 21
  end
  set tqnom = 0
  set its = 0
  while $its lt $nrun
    * stop times on whole ps: a stop time at tck + 200 ps to 1 fs failed to converge at its last step
    let tend = 1e-12*floor(1e12*$tck + 200)
    if $tst le 4 and $its eq 0
      let off = -150e-12 + 300e-12*$hold
    else
      let off = ($good + $bad)/2
    end
    if $tst ge 5 and $its ge 19
      let tend = 1e-12*floor(1e12*$tck + 480)
      if $its eq 19
        let off = $good
      else
        let off = $bad
      end
    end
    if $hold eq 1
      let t1 = $tck - 150e-12
      let t2 = $tck + off
    else
      let t1 = $tck + off
      let t2 = $tck + 2e-9
    end
    set offs = "$&off"
    set tends = "$&tend"
    alterparam va = $va
    alterparam vb = $vb
    alterparam vc = $vc
    alterparam te1 = $&t1
    alterparam te2 = $&t2
    reset
    tran 0.25p $tends
    meas tran tk when v(lclk)=$vhs rise=2
    let te = $tends - 1e-12
    meas tran qend find v(q) at=$&te
    let right = (qend - $vhs)*(2*$vb - 1) gt 0
    if right eq 1
      meas tran tq when v(q)=$vhs cross=LAST
      let tc = (tq - tk)*1e12
    else
      let tc = 1e9
    end
    if $tst le 4 and $its eq 0
      set tqnom = "$&tc"
      if right eq 0
        echo "ff_fault_nominal_test$tst = 1"
      end
    end
    if ($tst le 4 and $its gt 0) or ($tst ge 5 and $its lt 19)
      if $tst le 4
        let ok = (right eq 1) and (tc le 1.1*$tqnom)
      else
        let ok = right
      end
      if ok eq 1
        set good = "$offs"
      else
        set bad = "$offs"
      end
    end
    if $tst ge 5 and $its ge 19
      let qe = qend/v(vdd)[0]
      set qe$its = "$&qe"
      set tc$its = "$&tc"
    end
    let it = $its + 1
    set its = "$&it"
  end
  let edge = (($good + $bad)/2)*1e12
  let gap = abs($good - $bad)*1e15
  if abs(edge) gt 59
    echo "ff_fault_bracket_test$tst = 1"
  end
  if $tst eq 1
    echo "ff_tcq_r_ps = $tqnom"
    let x = -edge
    echo "ff_setup_r_ps = $&x"
  end
  if $tst eq 2
    echo "ff_tcq_f_ps = $tqnom"
    let x = -edge
    echo "ff_setup_f_ps = $&x"
  end
  if $tst eq 3
    echo "ff_hold_f_ps = $&edge"
  end
  if $tst eq 4
    echo "ff_hold_r_ps = $&edge"
  end
  if $tst ge 5
    if $tst eq 5
      set nm = r
    else
      set nm = f
    end
    echo "ff_meta_{$nm}_offset_ps = $&edge"
    echo "ff_meta_{$nm}_gap_fs = $&gap"
    echo "ff_meta_{$nm}_tcq_ps = $tc19"
    echo "ff_meta_{$nm}_q_end_right = $qe19"
    echo "ff_meta_{$nm}_q_end_wrong = $qe20"
  end
end
* the period run: 3.2 ns, sel as when locked at edges 1, 2, 4, low at 3, stray pulses between
alterparam tper = 3.2n
alterparam lg = 1
alterparam tc1 = $tck1
reset
tran 0.25p 10n
let vh = v(vdd)[0]/2
meas tran tc2 when v(lclk)=$&vh rise=2
meas tran tc3 when v(lclk)=$&vh rise=3
meas tran tc4 when v(lclk)=$&vh rise=4
let a = tc2 + 100e-12
meas tran q1min min v(q) from=$&a to=$&tc3
let a = tc3 + 100e-12
meas tran q0max max v(q) from=$&a to=$&tc4
let a = tc4 + 150e-12
meas tran q4 find v(q) at=$&a
let x = q1min/v(vdd)[0]
echo "ff_held1_qmin = $&x"
let x = q0max/v(vdd)[0]
echo "ff_held0_qmax = $&x"
let x = q4/v(vdd)[0]
echo "ff_edge4_q = $&x"
let a = $tck1 + 0.3e-9
let b = a + 3.2e-9
meas tran iff avg i(vdd_ff) from=$&a to=$&b
let ff_power_uw = -iff*v(vdd)[0]*1e6
echo "ff_power_uw = $&ff_power_uw"
let tran_end = time[length(time)-1]
echo "ff_tran_end = $&tran_end"
quit
.endc
.end

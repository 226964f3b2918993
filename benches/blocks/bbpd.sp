* bbpd block deck: decision against dp's edge offset from clk, systematic offset, clk-to-q, power
* The ring's own swing (free-running, tt) is 0.17 to 0.70 V with 36 ps 20-80 % edges at 4 GHz, so dp/dn
* ramp from 0.17 V over 50 ps. The 35 and 65 ps ramps and a rail-to-rail 30 ps ramp show the sensitivity.
* dp is low at tm - 650 ps and high at tm - 750 ps, so tck picks a first decision opposite to the second.
* offsets are the dp/dn crossing minus clk's vdd/2 crossing (ps), and q high means the ring is late
.param toff=0 tedge=50p vlo=0.17 tck=650p tm=0.9n
vdd vdd 0 {vdd}
vdd_pd vdd_pd 0 {vdd}
vsrc src 0 pulse(0 {vdd} {tm-tck-10p} 20p 20p {tck/2-20p} {tck})
rsrc src ref 50
xrx ref rp rn rclk lclk vdd 0 ref_rx
cl_rp rp 0 0.3f
cl_rn rn 0 0.3f
cw_rp rp 0 {cwire}
cw_rn rn 0 {cwire}
cw_rclk rclk 0 {cwire}
* the logic's clock tree root and route, on its own inverter
cw_lclk lclk 0 {cwire}
cl_lclk lclk 0 6f
vdp dp 0 pulse({vlo} {vdd} {tm+toff-tedge/2-800p} {tedge} {tedge} {100p-tedge} 200p)
vdn dn 0 pulse({vdd} {vlo} {tm+toff-tedge/2-800p} {tedge} {tedge} {100p-tedge} 200p)
cw_dp dp 0 {cwire}
cw_dn dn 0 {cwire}
xpd rclk dp dn q qb vdd_pd 0 bbpd
* q drives the pmux select and the logic's capture flop; qb only its own wire
cl_q q 0 1f
cw_qb qb 0 {cwire}
.tran 0.2p 1.1n
.option method=trap
.control
* clk's and rp's delay from the source (toff = 0 run)
tran 0.2p 1.1n
let vh = v(vdd)[0]/2
meas tran tclk0 when v(rclk)=$&vh rise=2
meas tran trp0 when v(rp)=$&vh rise=2
let dclk = tclk0 - 0.9e-9
let drp = trp0 - 0.9e-9
set dclk = "$&dclk"
set drp = "$&drp"
* coarse sweep of the offset from clk
foreach o -20 -10 -5 -2 -1 0 1 2 5 10 20
  alterparam toff = {$dclk + $o*1e-12}
  reset
  tran 0.2p 1.1n
  let dec = v(q)[length(time)-1] gt v(vdd)[0]/2
  if $o < 0
    let oo = -$o
    echo "bb_q_m$&oo = $&dec"
  else
    echo "bb_q_p$o = $&dec"
  end
end
* bisection of the flip point for four ramps, and for the first ramp again after the other decision
* (tck = 750 ps leaves q low before the edge; control variables: vectors do not outlive a plot)
foreach cfg 1 2 3 4 5
  if $cfg eq 1
    alterparam vlo = 0.17
    alterparam tedge = 50p
  end
  if $cfg eq 2
    alterparam tedge = 35p
  end
  if $cfg eq 3
    alterparam tedge = 65p
  end
  if $cfg eq 4
    alterparam vlo = 0
    alterparam tedge = 30p
  end
  if $cfg eq 5
    alterparam vlo = 0.17
    alterparam tedge = 50p
    alterparam tck = 750p
  end
  set lo = -15e-12
  set hi = 15e-12
  set i = 0
  while $i < 10
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    alterparam toff = {$dclk + $mid}
    reset
    tran 0.2p 1.1n
    if v(q)[length(time)-1] gt v(vdd)[0]/2
      set hi = $mid
    else
      set lo = $mid
    end
    let ii = $i + 1
    set i = "$&ii"
  end
  let off = ($lo + $hi)/2
  set off_$cfg = "$&off"
end
alterparam tck = 650p
alterparam vlo = 0.17
alterparam tedge = 50p
let offps = $off_1*1e12
echo "bb_offset_ps = $&offps"
let offps = ($off_1 + $dclk - $drp)*1e12
echo "bb_offset_rp_ps = $&offps"
let offps = $off_2*1e12
echo "bb_offset_e35_ps = $&offps"
let offps = $off_3*1e12
echo "bb_offset_e65_ps = $&offps"
let offps = $off_4*1e12
echo "bb_offset_rail30_ps = $&offps"
let offps = ($off_5 - $off_1)*1e12
echo "bb_hysteresis_ps = $&offps"
* clock to q at distances from the flip point; the first edge is made to decide the other way
foreach d -20 -5 -1 1 5 20
  if $d < 0
    alterparam tck = 650p
  else
    alterparam tck = 750p
  end
  alterparam toff = {$dclk + $off_1 + $d*1e-12}
  reset
  tran 0.2p 1.1n
  let vh = v(vdd)[0]/2
  meas tran tq when v(q)=$&vh cross=1 td=0.85n
  meas tran tc when v(rclk)=$&vh rise=2
  let tcq = tq - tc
  if $d < 0
    let dd = -$d
    echo "bb_tcq_m$&dd = $&tcq"
  else
    echo "bb_tcq_p$d = $&tcq"
  end
end
* power at 312.5 MHz
alterparam tck = 3.2n
alterparam tm = 3.3n
alterparam toff = 0
reset
tran 0.2p 3.35n
meas tran iavg avg i(vdd_pd) from=0.05n to=3.25n
let pw = -iavg*v(vdd)[0]*1e6
echo "bb_power_uw = $&pw"
let tend = time[length(time)-1]
echo "bb_tran_end = $&tend"
* mismatch: 12 mV sigma threshold offsets on every transistor (bbpd and ref_rx), seeds 1 to 10, the
* first ramp: each seed's flip point (8 bisections over +-6 ps about the nominal one), against its own
* clk crossing and against its own rp crossing (the receiver's and the sampler's offsets together)
alterparam tck = 650p
alterparam tm = 0.9n
alterparam tedge = 50p
alterparam vlo = 0.17
alterparam vt_sigma = 12m
set a1 = 0
set a2 = 0
set b1 = 0
set b2 = 0
foreach sd 1 2 3 4 5 6 7 8 9 10
  setseed $sd
  let x = $off_1 - 6e-12
  set lo = "$&x"
  let x = $off_1 + 6e-12
  set hi = "$&x"
  set i = 0
  while $i < 8
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    alterparam toff = {$dclk + $mid}
    reset
    tran 0.2p 1.1n
    if v(q)[length(time)-1] gt v(vdd)[0]/2
      set hi = $mid
    else
      set lo = $mid
    end
    let ii = $i + 1
    set i = "$&ii"
  end
  let vh = v(vdd)[0]/2
  meas tran mclk when v(rclk)=$&vh rise=2
  meas tran mrp when v(rp)=$&vh rise=2
  let f = ($lo + $hi)/2 + $dclk + 0.9e-9
  let oc = (f - mclk)*1e12
  let orp = (f - mrp)*1e12
  let x = $a1 + oc
  set a1 = "$&x"
  let x = $a2 + oc^2
  set a2 = "$&x"
  let x = $b1 + orp
  set b1 = "$&x"
  let x = $b2 + orp^2
  set b2 = "$&x"
end
let m = $a1/10
let sg = sqrt(($a2 - 10*m^2)/9)
echo "bb_mm_offset_mean_ps = $&m"
echo "bb_mm_offset_sigma_ps = $&sg"
let m = $b1/10
let sg = sqrt(($b2 - 10*m^2)/9)
echo "bb_mm_offset_rp_mean_ps = $&m"
echo "bb_mm_offset_rp_sigma_ps = $&sg"
quit
.endc
.end

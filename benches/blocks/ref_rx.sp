* ref_rx block deck: rclk-to-rp and lclk-to-rp skews, rn against rp, delays, edges, input capacitance, power
vdd vdd 0 {vdd}
* own supply, so that the receiver's power is read alone
vdd_rx vdd_rx 0 {vdd}
* source: 312.5 MHz, 20 ps edges, 50 ohm
vsrc src 0 pulse(0 {vdd} 100p 20p 20p 1.58n 3.2n)
rsrc src ref 50
xrx ref rp rn rclk lclk vdd_rx 0 ref_rx
cl_rp rp 0 0.3f
cl_rn rn 0 0.3f
cw_rp rp 0 {cwire}
cw_rn rn 0 {cwire}
cw_rclk rclk 0 {cwire}
cw_lclk lclk 0 {cwire}
* the logic's clock tree root and route
cl_lclk lclk 0 6f
* the sampler on rclk, with the ring's feedback parked
vdp dp 0 0
vdn dn 0 {vdd}
xpd rclk dp dn q qb vdd 0 bbpd
* the sel flop on lclk, sel parked low
vsel sel 0 0
xff sel lclk selq vdd 0 sel_ff
cl_selq selq 0 1f
cw_selq selq 0 {cwire}
* a start for the flop's latches: at ff, -40 C the 20th mismatch seed's operating point fails without it
.nodeset v(xff.m)={vdd} v(xff.mb)=0 v(xff.s)=0 v(xff.sb)={vdd}
.tran 0.25p 3.35n
.option method=trap
.control
run
let vh = v(vdd)[0]/2
let v2 = 0.2*v(vdd)[0]
let v8 = 0.8*v(vdd)[0]
meas tran rx_skew_r trig v(rp) val=$&vh rise=1 targ v(rclk) val=$&vh rise=1
meas tran rx_skew_f trig v(rp) val=$&vh fall=1 targ v(rclk) val=$&vh fall=1
meas tran rx_lskew_r trig v(rp) val=$&vh rise=1 targ v(lclk) val=$&vh rise=1
meas tran rx_lskew_f trig v(rp) val=$&vh fall=1 targ v(lclk) val=$&vh fall=1
meas tran rx_rn_skew_r trig v(rp) val=$&vh rise=1 targ v(rn) val=$&vh fall=1
meas tran rx_rn_skew_f trig v(rp) val=$&vh fall=1 targ v(rn) val=$&vh rise=1
meas tran rx_tpd_r trig v(src) val=$&vh rise=1 targ v(rp) val=$&vh rise=1
meas tran rx_tpd_f trig v(src) val=$&vh fall=1 targ v(rp) val=$&vh fall=1
meas tran rx_rise_rp trig v(rp) val=$&v2 rise=1 targ v(rp) val=$&v8 rise=1
meas tran rx_fall_rp trig v(rp) val=$&v8 fall=1 targ v(rp) val=$&v2 fall=1
meas tran rx_rise_rclk trig v(rclk) val=$&v2 rise=1 targ v(rclk) val=$&v8 rise=1
meas tran rx_fall_rclk trig v(rclk) val=$&v8 fall=1 targ v(rclk) val=$&v2 fall=1
meas tran rx_rise_lclk trig v(lclk) val=$&v2 rise=1 targ v(lclk) val=$&v8 rise=1
meas tran rx_fall_lclk trig v(lclk) val=$&v8 fall=1 targ v(lclk) val=$&v2 fall=1
meas tran rx_qin integ i(vsrc) from=90p to=200p
let rx_cin_ff = -rx_qin/v(vdd)[0]*1e15
echo "rx_cin_ff = $&rx_cin_ff"
meas tran rx_iavg avg i(vdd_rx) from=0.05n to=3.25n
let rx_power_uw = -rx_iavg*v(vdd)[0]*1e6
echo "rx_power_uw = $&rx_power_uw"
let tran_end = time[length(time)-1]
echo "rx_tran_end = $&tran_end"
* mismatch: 12 mV sigma threshold offsets on every transistor, seeds 1 to 20: rclk-to-rp, lclk-to-rp and rn-to-rp
* skews of the rising reference edge (the one the mux passes and the sampler uses)
alterparam vt_sigma = 12m
set s1 = 0
set s2 = 0
set r1 = 0
set r2 = 0
set l1 = 0
set l2 = 0
foreach sd 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  setseed $sd
  reset
  tran 0.25p 0.35n
  let vh = v(vdd)[0]/2
  meas tran mrp when v(rp)=$&vh rise=1
  meas tran mrc when v(rclk)=$&vh rise=1
  meas tran mrn when v(rn)=$&vh fall=1
  meas tran mrl when v(lclk)=$&vh rise=1
  let a = $s1 + (mrc - mrp)*1e12
  let b = $s2 + ((mrc - mrp)*1e12)^2
  let c = $r1 + (mrn - mrp)*1e12
  let d = $r2 + ((mrn - mrp)*1e12)^2
  set s1 = "$&a"
  set s2 = "$&b"
  set r1 = "$&c"
  set r2 = "$&d"
  let a = $l1 + (mrl - mrp)*1e12
  let b = $l2 + ((mrl - mrp)*1e12)^2
  set l1 = "$&a"
  set l2 = "$&b"
end
let m = $s1/20
let sg = sqrt(($s2 - 20*m^2)/19)
echo "rx_mm_skew_r_mean_ps = $&m"
echo "rx_mm_skew_r_sigma_ps = $&sg"
let m = $r1/20
let sg = sqrt(($r2 - 20*m^2)/19)
echo "rx_mm_rn_skew_r_mean_ps = $&m"
echo "rx_mm_rn_skew_r_sigma_ps = $&sg"
let m = $l1/20
let sg = sqrt(($l2 - 20*m^2)/19)
echo "rx_mm_lskew_r_mean_ps = $&m"
echo "rx_mm_lskew_r_sigma_ps = $&sg"
quit
.endc
.end

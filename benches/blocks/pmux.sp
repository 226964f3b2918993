Alom block deck: pmux driving vtp (3 fF plus wire), from ideal tap levels and from rdac_prop + lpf_prop
* s toggles every reference period, the worst case of bb
.option method=trap
Vdd vdd 0 DC {vdd}
Vs s 0 PULSE(0 {vdd} 3.2n 20p 20p 3.18n 6.4n)
* vtp load: the vtp gates of the three line stages (3 fF) and the net's wire through them
.param cload=3f
* copy 1: ideal levels
Va a1 0 {vdd*113/225}
Vb b1 0 {vdd*112/225}
Xm1 a1 b1 s out1 vdd 0 pmux
Cl1 out1 0 {cload}
Cw1 out1 0 {3*cwire}
* copy 2: rdac_prop at kp = 0, lpf_prop on each half
Vup0 up0 0 {vdd}
Vdn0 dn0 0 {vdd}
Xdac up0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ dn0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 oup odn vdd 0 rdac_prop
Xfu oup a2 0 lpf_prop
Xfd odn b2 0 lpf_prop
Xm2 a2 b2 s out2 vdd 0 pmux
Cl2 out2 0 {cload}
Cw2 out2 0 {3*cwire}
.control
set noaskquit
op
let va2 = v(a2)
let vb2 = v(b2)
set va2s = $&va2
set vb2s = $&vb2
save v(out1) v(out2) v(a2) v(b2) v(s) v(vdd)
tran 1p 27n 0 1p
let tend = time[length(time)-1]*1e9
echo "pmux_tran_end_ns = $&tend"
let va1 = 113/225*v(vdd)
let vb1 = 112/225*v(vdd)
let thr1 = 0.01*(va1 - vb1)
let thr2 = 0.01*($va2s - $vb2s)
let da1 = abs(v(out1) - va1) - thr1
let db1 = abs(v(out1) - vb1) - thr1
let da2 = abs(v(out2) - $va2s) - thr2
let db2 = abs(v(out2) - $vb2s) - thr2
* s rises at 22.41 ns (10 ps into its 20 ps edge) and falls at 25.61 ns
meas tran pmux_t_rise when da1=0 cross=last from=22.4n to=25.6n
meas tran pmux_t_fall when db1=0 cross=last from=25.6n to=27n
meas tran pmux_chain_t_rise when da2=0 cross=last from=22.4n to=25.6n
meas tran pmux_chain_t_fall when db2=0 cross=last from=25.6n to=27n
let sr = (pmux_t_rise - 22.41e-9)*1e9
let sf = (pmux_t_fall - 25.61e-9)*1e9
let csr = (pmux_chain_t_rise - 22.41e-9)*1e9
let csf = (pmux_chain_t_fall - 25.61e-9)*1e9
echo "pmux_settle_rise_ns = $&sr"
echo "pmux_settle_fall_ns = $&sf"
echo "pmux_chain_settle_rise_ns = $&csr"
echo "pmux_chain_settle_fall_ns = $&csf"
meas tran pmux_a2_min min v(a2) from=22.4n to=25.6n
meas tran pmux_out2_avg avg v(out2) from=22.41n to=25.61n
let kick = ($va2s - pmux_a2_min)/($va2s - $vb2s)*100
let serr = (pmux_out2_avg - $va2s)/($va2s - $vb2s)*100
echo "pmux_chain_kick_pct = $&kick"
echo "pmux_chain_step_err_pct = $&serr"
.endc
.end

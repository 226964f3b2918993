* outbuf block deck: 5 GHz differential drive, 20 fF a side; duty, 20-80 % edges, delay, power
* obr_ is driven like ring stage 2's own swing (free-running, tt: 0.14 to 0.71 V, about 36 ps 20-80 %),
* as ramps from 0.15 V to vdd over 50 ps.
.param tper=200p tedge=20p
vdd vdd 0 {vdd}
vip ip 0 pulse(0 {vdd} 0 {tedge} {tedge} {tper/2-tedge} {tper})
vin in 0 pulse({vdd} 0 0 {tedge} {tedge} {tper/2-tedge} {tper})
cw_ip ip 0 {cwire}
cw_in in 0 {cwire}
xob ip in op on vdd 0 outbuf
cl_op op 0 20f
cl_on on 0 20f
eod od 0 op on 1
vddr vddr 0 {vdd}
vipr ipr 0 pulse(0.15 {vdd} 0 50p 50p {tper/2-50p} {tper})
vinr inr 0 pulse({vdd} 0.15 0 50p 50p {tper/2-50p} {tper})
cw_ipr ipr 0 {cwire}
cw_inr inr 0 {cwire}
xobr ipr inr opr onr vddr 0 outbuf
cl_opr opr 0 20f
cl_onr onr 0 20f
eodr odr 0 opr onr 1
.tran 0.25p 2.05n
.option method=trap
* duty: high time over four periods from the crossings after 0.8 ns (the first rising crossing of
* op after 0.8 ns comes before its first falling one while the ip-to-op delay is under 90 ps)
.meas tran ob_r1 when v(op)={vdd/2} rise=1 td=0.8n
.meas tran ob_r4 when v(op)={vdd/2} rise=4 td=0.8n
.meas tran ob_f1 when v(op)={vdd/2} fall=1 td=0.8n
.meas tran ob_f4 when v(op)={vdd/2} fall=4 td=0.8n
.meas tran ob_r2 when v(op)={vdd/2} rise=2 td=0.8n
.meas tran ob_r3 when v(op)={vdd/2} rise=3 td=0.8n
.meas tran ob_f2 when v(op)={vdd/2} fall=2 td=0.8n
.meas tran ob_f3 when v(op)={vdd/2} fall=3 td=0.8n
.meas tran ob_tper param='(ob_r4-ob_r1)/3'
.meas tran ob_duty_se param='(ob_f1+ob_f2+ob_f3+ob_f4-ob_r1-ob_r2-ob_r3-ob_r4)/(4*tper)'
.meas tran ob_x1 when v(od)=0 rise=1 td=0.8n
.meas tran ob_x2 when v(od)=0 rise=2 td=0.8n
.meas tran ob_x3 when v(od)=0 rise=3 td=0.8n
.meas tran ob_x4 when v(od)=0 rise=4 td=0.8n
.meas tran ob_y1 when v(od)=0 fall=1 td=0.8n
.meas tran ob_y2 when v(od)=0 fall=2 td=0.8n
.meas tran ob_y3 when v(od)=0 fall=3 td=0.8n
.meas tran ob_y4 when v(od)=0 fall=4 td=0.8n
.meas tran ob_duty_diff param='(ob_y1+ob_y2+ob_y3+ob_y4-ob_x1-ob_x2-ob_x3-ob_x4)/(4*tper)'
.meas tran ob_rise_op trig v(op) val={0.2*vdd} rise=5 targ v(op) val={0.8*vdd} rise=5
.meas tran ob_fall_op trig v(op) val={0.8*vdd} fall=5 targ v(op) val={0.2*vdd} fall=5
.meas tran ob_rise_on trig v(on) val={0.2*vdd} rise=5 targ v(on) val={0.8*vdd} rise=5
.meas tran ob_fall_on trig v(on) val={0.8*vdd} fall=5 targ v(on) val={0.2*vdd} fall=5
.meas tran ob_tpd_r trig v(ip) val={vdd/2} rise=5 targ v(op) val={vdd/2} rise=5
.meas tran ob_tpd_f trig v(ip) val={vdd/2} fall=5 targ v(op) val={vdd/2} fall=5
.meas tran ob_skew_r trig v(on) val={vdd/2} fall=5 targ v(op) val={vdd/2} rise=5
.meas tran ob_iavg avg i(vdd) from=1.0n to=1.8n
.meas tran ob_power_uw param='-ob_iavg*vdd*1e6'
.meas tran obr_r1 when v(opr)={vdd/2} rise=1 td=0.8n
.meas tran obr_r4 when v(opr)={vdd/2} rise=4 td=0.8n
.meas tran obr_f1 when v(opr)={vdd/2} fall=1 td=0.8n
.meas tran obr_f4 when v(opr)={vdd/2} fall=4 td=0.8n
.meas tran obr_r2 when v(opr)={vdd/2} rise=2 td=0.8n
.meas tran obr_r3 when v(opr)={vdd/2} rise=3 td=0.8n
.meas tran obr_f2 when v(opr)={vdd/2} fall=2 td=0.8n
.meas tran obr_f3 when v(opr)={vdd/2} fall=3 td=0.8n
.meas tran obr_tper param='(obr_r4-obr_r1)/3'
.meas tran obr_duty_se param='(obr_f1+obr_f2+obr_f3+obr_f4-obr_r1-obr_r2-obr_r3-obr_r4)/(4*tper)'
.meas tran obr_x1 when v(odr)=0 rise=1 td=0.8n
.meas tran obr_x2 when v(odr)=0 rise=2 td=0.8n
.meas tran obr_x3 when v(odr)=0 rise=3 td=0.8n
.meas tran obr_x4 when v(odr)=0 rise=4 td=0.8n
.meas tran obr_y1 when v(odr)=0 fall=1 td=0.8n
.meas tran obr_y2 when v(odr)=0 fall=2 td=0.8n
.meas tran obr_y3 when v(odr)=0 fall=3 td=0.8n
.meas tran obr_y4 when v(odr)=0 fall=4 td=0.8n
.meas tran obr_duty_diff param='(obr_y1+obr_y2+obr_y3+obr_y4-obr_x1-obr_x2-obr_x3-obr_x4)/(4*tper)'
.meas tran obr_rise_op trig v(opr) val={0.2*vdd} rise=5 targ v(opr) val={0.8*vdd} rise=5
.meas tran obr_fall_op trig v(opr) val={0.8*vdd} fall=5 targ v(opr) val={0.2*vdd} fall=5
.meas tran obr_rise_on trig v(onr) val={0.2*vdd} rise=5 targ v(onr) val={0.8*vdd} rise=5
.meas tran obr_fall_on trig v(onr) val={0.8*vdd} fall=5 targ v(onr) val={0.2*vdd} fall=5
.meas tran obr_tpd_r trig v(ipr) val={(vdd+0.15)/2} rise=5 targ v(opr) val={vdd/2} rise=5
.meas tran obr_tpd_f trig v(ipr) val={(vdd+0.15)/2} fall=5 targ v(opr) val={vdd/2} fall=5
.meas tran obr_skew_r trig v(onr) val={vdd/2} fall=5 targ v(opr) val={vdd/2} rise=5
.meas tran obr_iavg avg i(vddr) from=1.0n to=1.8n
.meas tran obr_power_uw param='-obr_iavg*vdd*1e6'
.control
run
let tran_end = time[length(time)-1]
echo "ob_tran_end = $&tran_end"
quit
.endc
.end

* ref_rx: Alom's reference receiver. The 312.5 MHz reference (50 ohm, 20 ps edges) enters one
* inverter (ia) and one always-on transmission gate (tg); from them:
*   rp   = not(not ref)  the mux's b input, follows ref
*   rclk = not(not ref)  the sampler's and the logic's clock, from the same first inverter as rp,
*                        its last inverter scaled to its load so that it crosses with rp
*   rn   = not(tg(ref))  the mux's complementary b input; the gate stands in for rp's first inverter
* A weak cross-coupled pair on rp/rn pulls their crossings together.
* rp/rn leave a few ps after rclk, on purpose [R11]: the ring's own edge reaches the mux's a inputs
* swinging about 0.18 to 0.70 V in some 36 ps, off the first gates' thresholds, and crosses the a path
* about 4 ps slower than a sharp rail-to-rail edge crosses the b path; the sampler balances the ring's
* ap/an crossing on rclk. So rp/rn are driven by 2-fin inverters: their slower edges cross the b path
* later by the same kind of input-slope delay, and the replaced edge leaves the mux when the ring's own
* would have (Design failures, "Attempts at the replaced-edge offset": 4 ps early with 4 fins, within
* 1.5 ps at tt, ss and ff with 2).
* Loads it is sized for (Alom architecture, edge_mux, bbpd): rp and rn about 0.8 fF each (the mux's
* b inputs and the cross pair), rclk the bbpd's clock input (18 fins) plus 2 fF of logic.
* Budget: rp/rn after rclk by the a path's excess (replaced-edge offset within 1.5 ps), input <= 5 fF,
* 0.2 mW.
.subckt ref_rx ref rp rn rclk vdd vss
* first stage: the only devices on the 50 ohm input (about 1.7 fF with the gate)
Nia_p xa ref vdd vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ drives rp's and rclk's inverters (16 fins a polarity) at fanout 3
Nia_n xa ref vss vss nmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as Nia_p
Ntg_n ref vdd xb vss nmos_lvt nfin=2 l=56n delvtrand={agauss(0,vt_sigma,1)} $ always-on gate; l=56n sets its delay to Nia's: rn within 0.35 ps of rp at every corner
Ntg_p ref vss xb vdd pmos_lvt nfin=2 l=56n delvtrand={agauss(0,vt_sigma,1)} $ always-on gate, as Ntg_n
* outputs
Nrp_p rp xa vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 2 fins into the mux's b input: rp's edge slowed so that the b path's delay matches the a path's [R11] (4 fins: the replaced edge 4 ps early at tt, 3 fins: 3 ps early, 1 fin: 4 ps late)
Nrp_n rp xa vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as Nrp_p
Nrn_p rn xb vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ the same load as rp: the same inverter
Nrn_n rn xb vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as Nrn_p
Nrc_p rclk xa vdd vdd pmos_lvt nfin=14 l=20n delvtrand={agauss(0,vt_sigma,1)} $ rclk's load (bbpd clock 18 fins + 2 fF + wire): 14 fins give the sharp edge (about 4 ps) on which the sampler's aperture is set; rp follows it by the a path's excess (above)
Nrc_n rclk xa vss vss nmos_lvt nfin=14 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as Nrc_p
* weak cross-coupled pair on rp/rn
Nxp_p rp rn vdd vdd pmos_lvt nfin=1 l=40n delvtrand={agauss(0,vt_sigma,1)} $ long and 1 fin: aligns without slowing rp
Nxp_n rp rn vss vss nmos_lvt nfin=1 l=40n delvtrand={agauss(0,vt_sigma,1)} $ as Nxp_p
Nxn_p rn rp vdd vdd pmos_lvt nfin=1 l=40n delvtrand={agauss(0,vt_sigma,1)} $ as Nxp_p
Nxn_n rn rp vss vss nmos_lvt nfin=1 l=40n delvtrand={agauss(0,vt_sigma,1)} $ as Nxp_p
Cw_xa xa vss {cwire}
Cw_xb xb vss {cwire}
.ends ref_rx

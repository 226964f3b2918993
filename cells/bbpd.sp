* bbpd: Alom's bang-bang phase detector. A StrongARM comparator, clocked by clk (rclk), compares the
* ring's complementary feedback dp/dn (ap/an) at clk's rising edge; an SR latch holds the decision
* until the next rising edge. q = 1 when dp is still low at the edge (the ring is late: speed up),
* q = 0 when dp has already risen (early: slow down); qb is q's complement.
* The pair compares dp with dn directly, so the decision follows their crossing whatever the ring's
* levels and edge rate (the ring swings about 0.17 to 0.70 V with 36 ps 20-80 % edges at tt: with an
* inverter in front of each input the flip point moved by 3 to 12 ps with them).
* Aperture: the comparator decides about 5 ps after clk's edge. An RC on each input (R, C and the
* pair's gate) lags the ring's crossing by as much, so the flip point sits within 0.5 ps of the
* crossing at every corner: ideal R and C spread with the corners the same way as the devices.
* The R also keeps the comparator's kickback off the ring, whose edge is right at the sampling instant.
* Input window: c3 (clk delayed three times) ends the pair's current and c2 starts input-free
* regeneration tails, so the latch regenerates from what the pair integrated whatever the ring does
* next (an input that crosses during the evaluation would otherwise cut off its own side and stall it).
* Budget (Alom architecture): resolves in 50 ps, 0.1 mW at 312.5 MHz; the systematic offset counts
* against the 1.5 ps spur budget.
.subckt bbpd clk dp dn q qb vdd vss
* input RC: the delay that lines the flip point up with the crossing (see above)
Rdp dp dpf {4.4k*rscale} $ with Cdp and the pair's gate about 6 ps: the comparator's aperture delay
Rdn dn dnf {4.4k*rscale} $ as Rdp
Cdp dpf vss {1f*cscale} $ most of the node's capacitance, so the delay is mostly ideal R and C
Cdn dnf vss {1f*cscale} $ as Cdp
* clock chain: c1, c2 (regeneration tails on), c3 (end of the input window)
Nc1_p c1 clk vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ minimum: with Nc3, sets the window's length
Nc1_n c1 clk vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ minimum
Nc2_p c2 c1 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ drives the two regeneration tails
Nc2_n c2 c1 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ drives the two regeneration tails
Nc3_p c3 c2 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ minimum
Nc3_n c3 c2 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ minimum
* StrongARM: dp high pulls sl (left) low, dn high pulls sr (right) low
Ntail tail clk tw vss nmos_lvt nfin=12 l=20n delvtrand={agauss(0,vt_sigma,1)} $ input tail, 1.5 x the pair: a strong tail decides early in the window and keeps the aperture short (offset spread over corners 0.8 ps, 1.6 ps at 4 fins)
Ntw tw c3 vss vss nmos_lvt nfin=12 l=20n delvtrand={agauss(0,vt_sigma,1)} $ ends the input window (c3 falls); as Ntail, not to limit it
Nin_l xl dpf tail vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ input pair: 4 fins, about 0.25 fF on the RC node
Nin_r xr dnf tail vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ input pair, as Nin_l
Nrg_l xl c2 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ regeneration tail, left: the same on both sides, no input
Nrg_r xr c2 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ regeneration tail, right
Ncn_l sl sr xl vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ cross-coupled NMOS: regeneration gain
Ncn_r sr sl xr vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ cross-coupled NMOS, as Ncn_l
Ncp_l sl sr vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ cross-coupled PMOS: restores the winning side to vdd
Ncp_r sr sl vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ cross-coupled PMOS, as Ncp_l
Npo_l sl clk vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ precharge: 1.6 ns of clk low is ample
Npo_r sr clk vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ precharge, as Npo_l
Npx_l xl clk vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ precharge of the inner node: no memory of the last decision
Npx_r xr clk vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ precharge of the inner node, as Npx_l
* constant load on the ring: the input pair's gates load dp/dn (the ring's ap/an through the RC) more
* while clk is high (xl, xr held low by the regeneration tails: the pair's channels inverted) than while
* it is low (xl, xr precharged, the tail floating: the pair off). That stepped the ring's period by
* about 0.45 ps between the reference's two halves (edge bench at tt: +0.30 ps a period while rclk is
* high, -0.14 while low; flat with the clock held low), a pattern at f_ref that the spur reads. A dummy
* pair of the same size, with source and drain on sdd (clk through two inverters), is on while the
* real pair is off and off while it is on, so the load that dp/dn see does not follow the clock.
Nsb_p sdb clk vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ sdd's first inverter: minimum, one fin more on rclk
Nsb_n sdb clk vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as Nsb_p
Nsd_p sdd sdb vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ drives the dummies' channels (8 fins of source and drain)
Nsd_n sdd sdb vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as Nsd_p
Ndm_l sdd dpf sdd vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ dummy of Nin_l: on (channel to sdd = 0) while clk is low
Ndm_r sdd dnf sdd vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ dummy of Nin_r, as Ndm_l
* latch: sl and sr each meet one inverter, whose input load does not depend on the latch's state (a
* NAND latch on sl/sr loaded them by its state through the Miller charge and moved the flip point by
* about 1 ps with the previous decision); then a NOR SR latch: srb high (ring late) sets q, slb high
* (early) resets it; both are low while clk is low, and the latch holds
Nsl_p slb sl vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: loads sl and sr evenly and lightly
Nsl_n slb sl vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as Nsl_p
Nsr_p srb sr vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as Nsl_p
Nsr_n srb sr vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as Nsl_p
Nq_pa nq slb vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NOR(slb, qb): 2 PMOS in series, 2 fins each
Nq_pb q qb nq vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NOR(slb, qb); q drives the pmux select and the logic (about 1 fF)
Nq_na q slb vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NOR(slb, qb)
Nq_nb q qb vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NOR(slb, qb)
Nqb_pa nqb srb vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NOR(srb, q), as the q side
Nqb_pb qb q nqb vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NOR(srb, q)
Nqb_na qb srb vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NOR(srb, q)
Nqb_nb qb q vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NOR(srb, q)
* wire load on every internal net
Cw_dpf dpf vss {cwire}
Cw_dnf dnf vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_c3 c3 vss {cwire}
Cw_tail tail vss {cwire}
Cw_tw tw vss {cwire}
Cw_xl xl vss {cwire}
Cw_xr xr vss {cwire}
Cw_sl sl vss {cwire}
Cw_sr sr vss {cwire}
Cw_slb slb vss {cwire}
Cw_srb srb vss {cwire}
Cw_nq nq vss {cwire}
Cw_nqb nqb vss {cwire}
Cw_sdb sdb vss {cwire}
Cw_sdd sdd vss {cwire}
.ends bbpd

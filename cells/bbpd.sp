* bbpd: Alom's bang-bang phase detector. A StrongARM comparator, clocked by clk (rclk), compares the
* ring's complementary feedback dp/dn (ap/an, rail to rail) at clk's rising edge; a NAND SR latch
* holds the decision until the next rising edge. q = 1 when dp is still low at the edge (the ring is
* late: speed up), q = 0 when dp has already risen (early: slow down); qb is q's complement.
* Each ring node sees one small inverter (1 fin a device), not the comparator's input pair: the
* inverters keep the StrongARM's kickback off the ring, whose edge is right at the sampling instant.
* The inverters cross the polarities over: ia = not dn follows dp, ib = not dp follows dn.
* Budget (Alom architecture): resolves in 50 ps, 0.1 mW at 312.5 MHz; the systematic offset counts
* against the 1.5 ps spur budget.
.subckt bbpd clk dp dn q qb vdd vss
* input inverters (they also delay the ring's edge, which offsets the comparator's aperture delay)
* StrongARM: ia high pulls sl (left) low, ib high pulls sr (right) low
* clock chain: c2 (clk delayed twice) turns the regeneration tails on, c3 (three times) ends the input
* window: the pair integrates dp - dn only from clk's edge to c3's, and the latch then regenerates
* from what it integrated whatever the ring does next (a rail-to-rail input that crosses during the
* evaluation would otherwise cut off its own side and stall the latch)
Nc1_p c1 clk vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ minimum: sets the window's length
Nc1_n c1 clk vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ minimum
Nc2_p c2 c1 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ drives the two regeneration tails
Nc2_n c2 c1 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ drives the two regeneration tails
Nc3_p c3 c2 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ minimum
Nc3_n c3 c2 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ minimum
Ntail tail clk tw vss nmos_lvt nfin=12 l=20n delvtrand={agauss(0,vt_sigma,1)} $ input tail, 1.5 x the pair: a strong tail decides early in the window, so the aperture tracks the input inverters over corners (offset spread tt-ss 0.2 ps against 1.1 ps at 4 fins)
Ntw tw c3 vss vss nmos_lvt nfin=12 l=20n delvtrand={agauss(0,vt_sigma,1)} $ ends the input window (c3 falls); as Ntail, not to limit it
Nin_l xl dpf tail vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ input pair: 4 fins; with the tail, sets the aperture against the input inverters' delay
Nin_r xr dnf tail vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ input pair, as Nin_l
Nrg_l xl c2 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ regeneration tail, left: same on both sides, no input
Nrg_r xr c2 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ regeneration tail, right
Ncn_l sl sr xl vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ cross-coupled NMOS: regeneration gain
Ncn_r sr sl xr vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ cross-coupled NMOS, as Ncn_l
Ncp_l sl sr vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ cross-coupled PMOS: restores the winning side to vdd
Ncp_r sr sl vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ cross-coupled PMOS, as Ncp_l
Npo_l sl clk vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ precharge: 1.6 ns of clk low is ample
Npo_r sr clk vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ precharge, as Npo_l
Npx_l xl clk vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ precharge of the inner node: no memory of the last decision
Npx_r xr clk vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ precharge of the inner node, as Npx_l
* NAND SR latch: sr low (dp low, ring late) sets q; sl low (dp high, early) resets it
Nq_pa q sr vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NAND(sr, qb): 1 fin loads sl/sr evenly and lightly
Nq_pb q qb vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NAND(sr, qb)
Nq_na q sr nq vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 2 fins: two in series
Nq_nb nq qb vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 2 fins: two in series
Nqb_pa qb sl vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NAND(sl, q), as the q side
Nqb_pb qb q vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NAND(sl, q)
Nqb_na qb sl nqb vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 2 fins: two in series
Nqb_nb nqb q vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 2 fins: two in series
Cw_tail tail vss {cwire}
Cw_tw tw vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_c3 c3 vss {cwire}
Cw_xl xl vss {cwire}
Cw_xr xr vss {cwire}
Cw_sl sl vss {cwire}
Cw_sr sr vss {cwire}
Cw_nq nq vss {cwire}
Cw_nqb nqb vss {cwire}
Rdp dp dpf {4.5k*rscale}
Rdn dn dnf {4.5k*rscale}
Cdp dpf vss {1f*cscale}
Cdn dnf vss {1f*cscale}
Cw_dpf dpf vss {cwire}
Cw_dnf dnf vss {cwire}
.ends bbpd

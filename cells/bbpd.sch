v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bbpd: bang-bang phase detector, a StrongARM comparator clocked by clk (rclk) on the ring's dp/dn (ap/an), then an SR latch} -400 -480 0 0 0.4 0.4 {}
T {q = 1 when dp is still low at clk's rising edge (the ring is late: speed up), q = 0 when dp has already risen; qb = not q} -400 -430 0 0 0.25 0.25 {}
T {the pair compares dp with dn directly: the decision follows their crossing whatever the ring's levels and edge rate} -400 -400 0 0 0.25 0.25 {}
T {aperture: about 5 ps after clk's edge; an RC on each input lags the crossing as much (within 0.5 ps at every corner)} -400 -370 0 0 0.25 0.25 {}
T {input window: c3 ends the pair's current and c2 starts input-free regeneration tails} -400 -340 0 0 0.25 0.25 {}
T {budget: resolves in 50 ps, 0.1 mW at 312.5 MHz; the systematic offset counts against the 1.5 ps spur budget} -400 -310 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=dp}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=dn}
C {devices/opin.sym} -320 -80 0 0 {name=p4 lab=q}
C {devices/opin.sym} -320 -40 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -320 0 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -320 40 0 0 {name=p7 lab=vss}
T {input RC: the delay that lines the flip point up with the crossing; R also keeps the kickback off the ring} 0 -100 0 0 0.25 0.25 {}
C {sym/res.sym} 20 0 0 0 {name=Rdp value=4.4k}
C {devices/lab_pin.sym} 20 -30 0 1 {lab=dp}
C {devices/lab_pin.sym} 20 30 0 1 {lab=dpf}
T {with Cdp and the pair's gate about 6 ps: the comparator's aperture delay} 100 -8 0 0 0.2 0.2 {}
C {sym/res.sym} 20 100 0 0 {name=Rdn value=4.4k}
C {devices/lab_pin.sym} 20 70 0 1 {lab=dn}
C {devices/lab_pin.sym} 20 130 0 1 {lab=dnf}
T {as Rdp} 100 92 0 0 0.2 0.2 {}
C {sym/cap.sym} 20 200 0 0 {name=Cdp value=1f}
C {devices/lab_pin.sym} 20 170 0 1 {lab=dpf}
C {devices/lab_pin.sym} 20 230 0 1 {lab=vss}
T {most of the node's capacitance, so the delay is mostly ideal R and C} 100 192 0 0 0.2 0.2 {}
C {sym/cap.sym} 20 300 0 0 {name=Cdn value=1f}
C {devices/lab_pin.sym} 20 270 0 1 {lab=dnf}
C {devices/lab_pin.sym} 20 330 0 1 {lab=vss}
T {as Cdp} 100 292 0 0 0.2 0.2 {}
T {clock chain: c1, c2 (regeneration tails on), c3 (end of the input window)} 0 400 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 0 500 0 0 {name=Nc1_p nfin=1 l=20n}
C {devices/lab_pin.sym} 20 470 0 1 {lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {lab=clk}
C {devices/lab_pin.sym} 20 530 0 1 {lab=c1}
C {devices/lab_pin.sym} 20 500 0 1 {lab=vdd}
T {minimum: with Nc3, sets the window's length} 100 492 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 600 0 0 {name=Nc1_n nfin=1 l=20n}
C {devices/lab_pin.sym} 20 570 0 1 {lab=c1}
C {devices/lab_pin.sym} -20 600 0 0 {lab=clk}
C {devices/lab_pin.sym} 20 630 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {lab=vss}
T {minimum} 100 592 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 700 0 0 {name=Nc2_p nfin=2 l=20n}
C {devices/lab_pin.sym} 20 670 0 1 {lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {lab=c1}
C {devices/lab_pin.sym} 20 730 0 1 {lab=c2}
C {devices/lab_pin.sym} 20 700 0 1 {lab=vdd}
T {drives the two regeneration tails} 100 692 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 800 0 0 {name=Nc2_n nfin=2 l=20n}
C {devices/lab_pin.sym} 20 770 0 1 {lab=c2}
C {devices/lab_pin.sym} -20 800 0 0 {lab=c1}
C {devices/lab_pin.sym} 20 830 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {lab=vss}
T {drives the two regeneration tails} 100 792 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 900 0 0 {name=Nc3_p nfin=1 l=20n}
C {devices/lab_pin.sym} 20 870 0 1 {lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {lab=c2}
C {devices/lab_pin.sym} 20 930 0 1 {lab=c3}
C {devices/lab_pin.sym} 20 900 0 1 {lab=vdd}
T {minimum} 100 892 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 1000 0 0 {name=Nc3_n nfin=1 l=20n}
C {devices/lab_pin.sym} 20 970 0 1 {lab=c3}
C {devices/lab_pin.sym} -20 1000 0 0 {lab=c2}
C {devices/lab_pin.sym} 20 1030 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {lab=vss}
T {minimum} 100 992 0 0 0.2 0.2 {}
T {StrongARM: dp high pulls sl (left) low, dn high pulls sr (right) low} 1300 -100 0 0 0.25 0.25 {}
C {sym/nmos_lvt.sym} 1300 0 0 0 {name=Ntail nfin=12 l=20n}
C {devices/lab_pin.sym} 1320 -30 0 1 {lab=tail}
C {devices/lab_pin.sym} 1280 0 0 0 {lab=clk}
C {devices/lab_pin.sym} 1320 30 0 1 {lab=tw}
C {devices/lab_pin.sym} 1320 0 0 1 {lab=vss}
T {input tail, 1.5 x the pair: a strong tail decides early in the window and keeps the aperture short} 1400 -16 0 0 0.2 0.2 {}
T {(offset spread over corners 0.8 ps, 1.6 ps at 4 fins)} 1400 4 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1300 100 0 0 {name=Ntw nfin=12 l=20n}
C {devices/lab_pin.sym} 1320 70 0 1 {lab=tw}
C {devices/lab_pin.sym} 1280 100 0 0 {lab=c3}
C {devices/lab_pin.sym} 1320 130 0 1 {lab=vss}
C {devices/lab_pin.sym} 1320 100 0 1 {lab=vss}
T {ends the input window (c3 falls); as Ntail, not to limit it} 1400 92 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1300 200 0 0 {name=Nin_l nfin=4 l=20n}
C {devices/lab_pin.sym} 1320 170 0 1 {lab=xl}
C {devices/lab_pin.sym} 1280 200 0 0 {lab=dpf}
C {devices/lab_pin.sym} 1320 230 0 1 {lab=tail}
C {devices/lab_pin.sym} 1320 200 0 1 {lab=vss}
T {input pair: 4 fins, about 0.25 fF on the RC node} 1400 192 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1300 300 0 0 {name=Nin_r nfin=4 l=20n}
C {devices/lab_pin.sym} 1320 270 0 1 {lab=xr}
C {devices/lab_pin.sym} 1280 300 0 0 {lab=dnf}
C {devices/lab_pin.sym} 1320 330 0 1 {lab=tail}
C {devices/lab_pin.sym} 1320 300 0 1 {lab=vss}
T {input pair, as Nin_l} 1400 292 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1300 400 0 0 {name=Nrg_l nfin=2 l=20n}
C {devices/lab_pin.sym} 1320 370 0 1 {lab=xl}
C {devices/lab_pin.sym} 1280 400 0 0 {lab=c2}
C {devices/lab_pin.sym} 1320 430 0 1 {lab=vss}
C {devices/lab_pin.sym} 1320 400 0 1 {lab=vss}
T {regeneration tail, left: the same on both sides, no input} 1400 392 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1300 500 0 0 {name=Nrg_r nfin=2 l=20n}
C {devices/lab_pin.sym} 1320 470 0 1 {lab=xr}
C {devices/lab_pin.sym} 1280 500 0 0 {lab=c2}
C {devices/lab_pin.sym} 1320 530 0 1 {lab=vss}
C {devices/lab_pin.sym} 1320 500 0 1 {lab=vss}
T {regeneration tail, right} 1400 492 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1300 600 0 0 {name=Ncn_l nfin=2 l=20n}
C {devices/lab_pin.sym} 1320 570 0 1 {lab=sl}
C {devices/lab_pin.sym} 1280 600 0 0 {lab=sr}
C {devices/lab_pin.sym} 1320 630 0 1 {lab=xl}
C {devices/lab_pin.sym} 1320 600 0 1 {lab=vss}
T {cross-coupled NMOS: regeneration gain} 1400 592 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1300 700 0 0 {name=Ncn_r nfin=2 l=20n}
C {devices/lab_pin.sym} 1320 670 0 1 {lab=sr}
C {devices/lab_pin.sym} 1280 700 0 0 {lab=sl}
C {devices/lab_pin.sym} 1320 730 0 1 {lab=xr}
C {devices/lab_pin.sym} 1320 700 0 1 {lab=vss}
T {cross-coupled NMOS, as Ncn_l} 1400 692 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1300 800 0 0 {name=Ncp_l nfin=2 l=20n}
C {devices/lab_pin.sym} 1320 770 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1280 800 0 0 {lab=sr}
C {devices/lab_pin.sym} 1320 830 0 1 {lab=sl}
C {devices/lab_pin.sym} 1320 800 0 1 {lab=vdd}
T {cross-coupled PMOS: restores the winning side to vdd} 1400 792 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1300 900 0 0 {name=Ncp_r nfin=2 l=20n}
C {devices/lab_pin.sym} 1320 870 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1280 900 0 0 {lab=sl}
C {devices/lab_pin.sym} 1320 930 0 1 {lab=sr}
C {devices/lab_pin.sym} 1320 900 0 1 {lab=vdd}
T {cross-coupled PMOS, as Ncp_l} 1400 892 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1300 1000 0 0 {name=Npo_l nfin=1 l=20n}
C {devices/lab_pin.sym} 1320 970 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1280 1000 0 0 {lab=clk}
C {devices/lab_pin.sym} 1320 1030 0 1 {lab=sl}
C {devices/lab_pin.sym} 1320 1000 0 1 {lab=vdd}
T {precharge: 1.6 ns of clk low is ample} 1400 992 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1300 1100 0 0 {name=Npo_r nfin=1 l=20n}
C {devices/lab_pin.sym} 1320 1070 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1280 1100 0 0 {lab=clk}
C {devices/lab_pin.sym} 1320 1130 0 1 {lab=sr}
C {devices/lab_pin.sym} 1320 1100 0 1 {lab=vdd}
T {precharge, as Npo_l} 1400 1092 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1300 1200 0 0 {name=Npx_l nfin=1 l=20n}
C {devices/lab_pin.sym} 1320 1170 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1280 1200 0 0 {lab=clk}
C {devices/lab_pin.sym} 1320 1230 0 1 {lab=xl}
C {devices/lab_pin.sym} 1320 1200 0 1 {lab=vdd}
T {precharge of the inner node: no memory of the last decision} 1400 1192 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1300 1300 0 0 {name=Npx_r nfin=1 l=20n}
C {devices/lab_pin.sym} 1320 1270 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1280 1300 0 0 {lab=clk}
C {devices/lab_pin.sym} 1320 1330 0 1 {lab=xr}
C {devices/lab_pin.sym} 1320 1300 0 1 {lab=vdd}
T {precharge of the inner node, as Npx_l} 1400 1292 0 0 0.2 0.2 {}
T {constant load on the ring: the pair's gates load dp/dn more while clk is high than while it is low, which stepped the ring's} 2700 -160 0 0 0.25 0.25 {}
T {period by about 0.45 ps between the reference's halves (a pattern at f_ref that the spur reads); a dummy pair of the same} 2700 -130 0 0 0.25 0.25 {}
T {size, source and drain on sdd (clk through two inverters), is on while the real pair is off: the load no longer follows clk} 2700 -100 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 2700 0 0 0 {name=Nsb_p nfin=1 l=20n}
C {devices/lab_pin.sym} 2720 -30 0 1 {lab=vdd}
C {devices/lab_pin.sym} 2680 0 0 0 {lab=clk}
C {devices/lab_pin.sym} 2720 30 0 1 {lab=sdb}
C {devices/lab_pin.sym} 2720 0 0 1 {lab=vdd}
T {sdd's first inverter: minimum, one fin more on rclk} 2800 -8 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 2700 100 0 0 {name=Nsb_n nfin=1 l=20n}
C {devices/lab_pin.sym} 2720 70 0 1 {lab=sdb}
C {devices/lab_pin.sym} 2680 100 0 0 {lab=clk}
C {devices/lab_pin.sym} 2720 130 0 1 {lab=vss}
C {devices/lab_pin.sym} 2720 100 0 1 {lab=vss}
T {as Nsb_p} 2800 92 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 2700 200 0 0 {name=Nsd_p nfin=2 l=20n}
C {devices/lab_pin.sym} 2720 170 0 1 {lab=vdd}
C {devices/lab_pin.sym} 2680 200 0 0 {lab=sdb}
C {devices/lab_pin.sym} 2720 230 0 1 {lab=sdd}
C {devices/lab_pin.sym} 2720 200 0 1 {lab=vdd}
T {drives the dummies' channels (8 fins of source and drain)} 2800 192 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 2700 300 0 0 {name=Nsd_n nfin=2 l=20n}
C {devices/lab_pin.sym} 2720 270 0 1 {lab=sdd}
C {devices/lab_pin.sym} 2680 300 0 0 {lab=sdb}
C {devices/lab_pin.sym} 2720 330 0 1 {lab=vss}
C {devices/lab_pin.sym} 2720 300 0 1 {lab=vss}
T {as Nsd_p} 2800 292 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 2700 400 0 0 {name=Ndm_l nfin=4 l=20n}
C {devices/lab_pin.sym} 2720 370 0 1 {lab=sdd}
C {devices/lab_pin.sym} 2680 400 0 0 {lab=dpf}
C {devices/lab_pin.sym} 2720 430 0 1 {lab=sdd}
C {devices/lab_pin.sym} 2720 400 0 1 {lab=vss}
T {dummy of Nin_l: on (channel to sdd = 0) while clk is low} 2800 392 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 2700 500 0 0 {name=Ndm_r nfin=4 l=20n}
C {devices/lab_pin.sym} 2720 470 0 1 {lab=sdd}
C {devices/lab_pin.sym} 2680 500 0 0 {lab=dnf}
C {devices/lab_pin.sym} 2720 530 0 1 {lab=sdd}
C {devices/lab_pin.sym} 2720 500 0 1 {lab=vss}
T {dummy of Nin_r, as Ndm_l} 2800 492 0 0 0.2 0.2 {}
T {latch: sl and sr each meet one inverter, whose load does not depend on the latch's state (a NAND latch on sl/sr moved} 2700 600 0 0 0.25 0.25 {}
T {the flip point by about 1 ps with the previous decision); then a NOR SR latch: srb high sets q, slb high resets it} 2700 630 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 2700 730 0 0 {name=Nsl_p nfin=1 l=20n}
C {devices/lab_pin.sym} 2720 700 0 1 {lab=vdd}
C {devices/lab_pin.sym} 2680 730 0 0 {lab=sl}
C {devices/lab_pin.sym} 2720 760 0 1 {lab=slb}
C {devices/lab_pin.sym} 2720 730 0 1 {lab=vdd}
T {1 fin: loads sl and sr evenly and lightly} 2800 722 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 2700 830 0 0 {name=Nsl_n nfin=1 l=20n}
C {devices/lab_pin.sym} 2720 800 0 1 {lab=slb}
C {devices/lab_pin.sym} 2680 830 0 0 {lab=sl}
C {devices/lab_pin.sym} 2720 860 0 1 {lab=vss}
C {devices/lab_pin.sym} 2720 830 0 1 {lab=vss}
T {as Nsl_p} 2800 822 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 2700 930 0 0 {name=Nsr_p nfin=1 l=20n}
C {devices/lab_pin.sym} 2720 900 0 1 {lab=vdd}
C {devices/lab_pin.sym} 2680 930 0 0 {lab=sr}
C {devices/lab_pin.sym} 2720 960 0 1 {lab=srb}
C {devices/lab_pin.sym} 2720 930 0 1 {lab=vdd}
T {as Nsl_p} 2800 922 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 2700 1030 0 0 {name=Nsr_n nfin=1 l=20n}
C {devices/lab_pin.sym} 2720 1000 0 1 {lab=srb}
C {devices/lab_pin.sym} 2680 1030 0 0 {lab=sr}
C {devices/lab_pin.sym} 2720 1060 0 1 {lab=vss}
C {devices/lab_pin.sym} 2720 1030 0 1 {lab=vss}
T {as Nsl_p} 2800 1022 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 2700 1130 0 0 {name=Nq_pa nfin=2 l=20n}
C {devices/lab_pin.sym} 2720 1100 0 1 {lab=vdd}
C {devices/lab_pin.sym} 2680 1130 0 0 {lab=slb}
C {devices/lab_pin.sym} 2720 1160 0 1 {lab=nq}
C {devices/lab_pin.sym} 2720 1130 0 1 {lab=vdd}
T {NOR(slb, qb): 2 PMOS in series, 2 fins each} 2800 1122 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 2700 1230 0 0 {name=Nq_pb nfin=2 l=20n}
C {devices/lab_pin.sym} 2720 1200 0 1 {lab=nq}
C {devices/lab_pin.sym} 2680 1230 0 0 {lab=qb}
C {devices/lab_pin.sym} 2720 1260 0 1 {lab=q}
C {devices/lab_pin.sym} 2720 1230 0 1 {lab=vdd}
T {NOR(slb, qb); q drives the pmux select and the logic (about 1 fF)} 2800 1222 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 2700 1330 0 0 {name=Nq_na nfin=1 l=20n}
C {devices/lab_pin.sym} 2720 1300 0 1 {lab=q}
C {devices/lab_pin.sym} 2680 1330 0 0 {lab=slb}
C {devices/lab_pin.sym} 2720 1360 0 1 {lab=vss}
C {devices/lab_pin.sym} 2720 1330 0 1 {lab=vss}
T {NOR(slb, qb)} 2800 1322 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 2700 1430 0 0 {name=Nq_nb nfin=1 l=20n}
C {devices/lab_pin.sym} 2720 1400 0 1 {lab=q}
C {devices/lab_pin.sym} 2680 1430 0 0 {lab=qb}
C {devices/lab_pin.sym} 2720 1460 0 1 {lab=vss}
C {devices/lab_pin.sym} 2720 1430 0 1 {lab=vss}
T {NOR(slb, qb)} 2800 1422 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 2700 1530 0 0 {name=Nqb_pa nfin=2 l=20n}
C {devices/lab_pin.sym} 2720 1500 0 1 {lab=vdd}
C {devices/lab_pin.sym} 2680 1530 0 0 {lab=srb}
C {devices/lab_pin.sym} 2720 1560 0 1 {lab=nqb}
C {devices/lab_pin.sym} 2720 1530 0 1 {lab=vdd}
T {NOR(srb, q), as the q side} 2800 1522 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 2700 1630 0 0 {name=Nqb_pb nfin=2 l=20n}
C {devices/lab_pin.sym} 2720 1600 0 1 {lab=nqb}
C {devices/lab_pin.sym} 2680 1630 0 0 {lab=q}
C {devices/lab_pin.sym} 2720 1660 0 1 {lab=qb}
C {devices/lab_pin.sym} 2720 1630 0 1 {lab=vdd}
T {NOR(srb, q)} 2800 1622 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 2700 1730 0 0 {name=Nqb_na nfin=1 l=20n}
C {devices/lab_pin.sym} 2720 1700 0 1 {lab=qb}
C {devices/lab_pin.sym} 2680 1730 0 0 {lab=srb}
C {devices/lab_pin.sym} 2720 1760 0 1 {lab=vss}
C {devices/lab_pin.sym} 2720 1730 0 1 {lab=vss}
T {NOR(srb, q)} 2800 1722 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 2700 1830 0 0 {name=Nqb_nb nfin=1 l=20n}
C {devices/lab_pin.sym} 2720 1800 0 1 {lab=qb}
C {devices/lab_pin.sym} 2680 1830 0 0 {lab=q}
C {devices/lab_pin.sym} 2720 1860 0 1 {lab=vss}
C {devices/lab_pin.sym} 2720 1830 0 1 {lab=vss}
T {NOR(srb, q)} 2800 1822 0 0 0.2 0.2 {}
T {wire load on every internal net} 0 1140 0 0 0.25 0.25 {}
C {sym/cwire.sym} 40 1220 0 0 {name=Cw_dpf gnd=vss}
C {devices/lab_pin.sym} 40 1210 0 0 {lab=dpf}
C {sym/cwire.sym} 140 1220 0 0 {name=Cw_dnf gnd=vss}
C {devices/lab_pin.sym} 140 1210 0 0 {lab=dnf}
C {sym/cwire.sym} 240 1220 0 0 {name=Cw_c1 gnd=vss}
C {devices/lab_pin.sym} 240 1210 0 0 {lab=c1}
C {sym/cwire.sym} 340 1220 0 0 {name=Cw_c2 gnd=vss}
C {devices/lab_pin.sym} 340 1210 0 0 {lab=c2}
C {sym/cwire.sym} 440 1220 0 0 {name=Cw_c3 gnd=vss}
C {devices/lab_pin.sym} 440 1210 0 0 {lab=c3}
C {sym/cwire.sym} 540 1220 0 0 {name=Cw_tail gnd=vss}
C {devices/lab_pin.sym} 540 1210 0 0 {lab=tail}
C {sym/cwire.sym} 40 1320 0 0 {name=Cw_tw gnd=vss}
C {devices/lab_pin.sym} 40 1310 0 0 {lab=tw}
C {sym/cwire.sym} 140 1320 0 0 {name=Cw_xl gnd=vss}
C {devices/lab_pin.sym} 140 1310 0 0 {lab=xl}
C {sym/cwire.sym} 240 1320 0 0 {name=Cw_xr gnd=vss}
C {devices/lab_pin.sym} 240 1310 0 0 {lab=xr}
C {sym/cwire.sym} 340 1320 0 0 {name=Cw_sl gnd=vss}
C {devices/lab_pin.sym} 340 1310 0 0 {lab=sl}
C {sym/cwire.sym} 440 1320 0 0 {name=Cw_sr gnd=vss}
C {devices/lab_pin.sym} 440 1310 0 0 {lab=sr}
C {sym/cwire.sym} 540 1320 0 0 {name=Cw_slb gnd=vss}
C {devices/lab_pin.sym} 540 1310 0 0 {lab=slb}
C {sym/cwire.sym} 40 1420 0 0 {name=Cw_srb gnd=vss}
C {devices/lab_pin.sym} 40 1410 0 0 {lab=srb}
C {sym/cwire.sym} 140 1420 0 0 {name=Cw_nq gnd=vss}
C {devices/lab_pin.sym} 140 1410 0 0 {lab=nq}
C {sym/cwire.sym} 240 1420 0 0 {name=Cw_nqb gnd=vss}
C {devices/lab_pin.sym} 240 1410 0 0 {lab=nqb}
C {sym/cwire.sym} 340 1420 0 0 {name=Cw_sdb gnd=vss}
C {devices/lab_pin.sym} 340 1410 0 0 {lab=sdb}
C {sym/cwire.sym} 440 1420 0 0 {name=Cw_sdd gnd=vss}
C {devices/lab_pin.sym} 440 1410 0 0 {lab=sdd}

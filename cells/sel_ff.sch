v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sel_ff: the counter's sel taken at lclk's rising edge (ck) and held for the reference period (q = sel_q, to the logic)} -400 -480 0 0 0.4 0.4 {}
T {static master-slave: transmission gates and clocked keepers, so q holds for the whole 3.2 ns period and any sel edge is safe} -400 -430 0 0 0.25 0.25 {}
T {master transparent while ck is low, slave while ck is high; each latch is a cross-coupled pair when closed, so a sel edge at the} -400 -400 0 0 0.25 0.25 {}
T {clock's edge resolves (no state it can stick in); sel spans about +-40 ps about the edge when locked: setup and hold a few ps} -400 -370 0 0 0.25 0.25 {}
T {loads: d about 0.1 fF, ck one fin pair; q the logic's pin and route (about 1 fF) and its wire; a few uW at 312.5 MHz} -400 -340 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=ck}
C {devices/opin.sym} -320 -120 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -320 -80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -320 -40 0 0 {name=p5 lab=vss}
T {input inverter and local clocks} 0 -100 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 0 0 0 0 {name=Nin_p nfin=1 l=20n}
C {devices/lab_pin.sym} 20 -30 0 1 {lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {lab=d}
C {devices/lab_pin.sym} 20 30 0 1 {lab=dn}
C {devices/lab_pin.sym} 20 0 0 1 {lab=vdd}
T {1 fin: sel sees about 0.1 fF, small beside edge_mux's sel inverter and gates; keeps the gates' kickback off sel} 100 -8 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 100 0 0 {name=Nin_n nfin=1 l=20n}
C {devices/lab_pin.sym} 20 70 0 1 {lab=dn}
C {devices/lab_pin.sym} -20 100 0 0 {lab=d}
C {devices/lab_pin.sym} 20 130 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {lab=vss}
T {as Nin_p} 100 92 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 200 0 0 {name=Nck1_p nfin=1 l=20n}
C {devices/lab_pin.sym} 20 170 0 1 {lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {lab=ck}
C {devices/lab_pin.sym} 20 230 0 1 {lab=ckn}
C {devices/lab_pin.sym} 20 200 0 1 {lab=vdd}
T {minimum: the flop adds one fin pair to lclk} 100 192 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 300 0 0 {name=Nck1_n nfin=1 l=20n}
C {devices/lab_pin.sym} 20 270 0 1 {lab=ckn}
C {devices/lab_pin.sym} -20 300 0 0 {lab=ck}
C {devices/lab_pin.sym} 20 330 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {lab=vss}
T {as Nck1_p} 100 292 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 400 0 0 {name=Nck2_p nfin=1 l=20n}
C {devices/lab_pin.sym} 20 370 0 1 {lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {lab=ckn}
C {devices/lab_pin.sym} 20 430 0 1 {lab=ckp}
C {devices/lab_pin.sym} 20 400 0 1 {lab=vdd}
T {minimum: four 1-fin gates (two gates' sides, two keepers) at fanout 2} 100 392 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 500 0 0 {name=Nck2_n nfin=1 l=20n}
C {devices/lab_pin.sym} 20 470 0 1 {lab=ckp}
C {devices/lab_pin.sym} -20 500 0 0 {lab=ckn}
C {devices/lab_pin.sym} 20 530 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {lab=vss}
T {as Nck2_p} 100 492 0 0 0.2 0.2 {}
T {master: m = not d while ck is low, held by its keeper while ck is high} 0 600 0 0 0.25 0.25 {}
C {sym/nmos_lvt.sym} 0 700 0 0 {name=Ntm_n nfin=1 l=20n}
C {devices/lab_pin.sym} 20 670 0 1 {lab=m}
C {devices/lab_pin.sym} -20 700 0 0 {lab=ckn}
C {devices/lab_pin.sym} 20 730 0 1 {lab=dn}
C {devices/lab_pin.sym} 20 700 0 1 {lab=vss}
T {minimum: writes one inverter's gate and the keeper's drain; closes one clock inverter after ck rises} 100 692 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 800 0 0 {name=Ntm_p nfin=1 l=20n}
C {devices/lab_pin.sym} 20 770 0 1 {lab=dn}
C {devices/lab_pin.sym} -20 800 0 0 {lab=ckp}
C {devices/lab_pin.sym} 20 830 0 1 {lab=m}
C {devices/lab_pin.sym} 20 800 0 1 {lab=vdd}
T {as Ntm_n, the gate's other side} 100 792 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 900 0 0 {name=Nm_p nfin=1 l=20n}
C {devices/lab_pin.sym} 20 870 0 1 {lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {lab=m}
C {devices/lab_pin.sym} 20 930 0 1 {lab=mb}
C {devices/lab_pin.sym} 20 900 0 1 {lab=vdd}
T {minimum: drives the slave's gate and the keeper's two gates} 100 892 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 1000 0 0 {name=Nm_n nfin=1 l=20n}
C {devices/lab_pin.sym} 20 970 0 1 {lab=mb}
C {devices/lab_pin.sym} -20 1000 0 0 {lab=m}
C {devices/lab_pin.sym} 20 1030 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {lab=vss}
T {as Nm_p} 100 992 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 1100 0 0 {name=Nkm_p1 nfin=1 l=20n}
C {devices/lab_pin.sym} 20 1070 0 1 {lab=vdd}
C {devices/lab_pin.sym} -20 1100 0 0 {lab=mb}
C {devices/lab_pin.sym} 20 1130 0 1 {lab=km_p}
C {devices/lab_pin.sym} 20 1100 0 1 {lab=vdd}
T {keeper, clocked: off while the gate writes m, so it never fights it; minimum} 100 1092 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 1200 0 0 {name=Nkm_p2 nfin=1 l=20n}
C {devices/lab_pin.sym} 20 1170 0 1 {lab=km_p}
C {devices/lab_pin.sym} -20 1200 0 0 {lab=ckn}
C {devices/lab_pin.sym} 20 1230 0 1 {lab=m}
C {devices/lab_pin.sym} 20 1200 0 1 {lab=vdd}
T {the keeper's clock: on while ck is high} 100 1192 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 1300 0 0 {name=Nkm_n2 nfin=1 l=20n}
C {devices/lab_pin.sym} 20 1270 0 1 {lab=m}
C {devices/lab_pin.sym} -20 1300 0 0 {lab=ckp}
C {devices/lab_pin.sym} 20 1330 0 1 {lab=km_n}
C {devices/lab_pin.sym} 20 1300 0 1 {lab=vss}
T {as Nkm_p2} 100 1292 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 1400 0 0 {name=Nkm_n1 nfin=1 l=20n}
C {devices/lab_pin.sym} 20 1370 0 1 {lab=km_n}
C {devices/lab_pin.sym} -20 1400 0 0 {lab=mb}
C {devices/lab_pin.sym} 20 1430 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 1400 0 1 {lab=vss}
T {as Nkm_p1} 100 1392 0 0 0.2 0.2 {}
T {slave: s = mb (= d) from ck's rise, held by its keeper while ck is low; q = s through two inverters} 1300 -100 0 0 0.25 0.25 {}
C {sym/nmos_lvt.sym} 1300 0 0 0 {name=Nts_n nfin=1 l=20n}
C {devices/lab_pin.sym} 1320 -30 0 1 {lab=s}
C {devices/lab_pin.sym} 1280 0 0 0 {lab=ckp}
C {devices/lab_pin.sym} 1320 30 0 1 {lab=mb}
C {devices/lab_pin.sym} 1320 0 0 1 {lab=vss}
T {minimum: mb drives it, so the master's held node m never shares its charge with s} 1400 -8 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1300 100 0 0 {name=Nts_p nfin=1 l=20n}
C {devices/lab_pin.sym} 1320 70 0 1 {lab=mb}
C {devices/lab_pin.sym} 1280 100 0 0 {lab=ckn}
C {devices/lab_pin.sym} 1320 130 0 1 {lab=s}
C {devices/lab_pin.sym} 1320 100 0 1 {lab=vdd}
T {as Nts_n, the gate's other side} 1400 92 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1300 200 0 0 {name=Ns_p nfin=1 l=20n}
C {devices/lab_pin.sym} 1320 170 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1280 200 0 0 {lab=s}
C {devices/lab_pin.sym} 1320 230 0 1 {lab=sb}
C {devices/lab_pin.sym} 1320 200 0 1 {lab=vdd}
T {minimum: drives the output inverter and the keeper's gates} 1400 192 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1300 300 0 0 {name=Ns_n nfin=1 l=20n}
C {devices/lab_pin.sym} 1320 270 0 1 {lab=sb}
C {devices/lab_pin.sym} 1280 300 0 0 {lab=s}
C {devices/lab_pin.sym} 1320 330 0 1 {lab=vss}
C {devices/lab_pin.sym} 1320 300 0 1 {lab=vss}
T {as Ns_p} 1400 292 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1300 400 0 0 {name=Nks_p1 nfin=1 l=20n}
C {devices/lab_pin.sym} 1320 370 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1280 400 0 0 {lab=sb}
C {devices/lab_pin.sym} 1320 430 0 1 {lab=ks_p}
C {devices/lab_pin.sym} 1320 400 0 1 {lab=vdd}
T {keeper, clocked: off while the gate writes s; minimum} 1400 392 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1300 500 0 0 {name=Nks_p2 nfin=1 l=20n}
C {devices/lab_pin.sym} 1320 470 0 1 {lab=ks_p}
C {devices/lab_pin.sym} 1280 500 0 0 {lab=ckp}
C {devices/lab_pin.sym} 1320 530 0 1 {lab=s}
C {devices/lab_pin.sym} 1320 500 0 1 {lab=vdd}
T {the keeper's clock: on while ck is low} 1400 492 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1300 600 0 0 {name=Nks_n2 nfin=1 l=20n}
C {devices/lab_pin.sym} 1320 570 0 1 {lab=s}
C {devices/lab_pin.sym} 1280 600 0 0 {lab=ckn}
C {devices/lab_pin.sym} 1320 630 0 1 {lab=ks_n}
C {devices/lab_pin.sym} 1320 600 0 1 {lab=vss}
T {as Nks_p2} 1400 592 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1300 700 0 0 {name=Nks_n1 nfin=1 l=20n}
C {devices/lab_pin.sym} 1320 670 0 1 {lab=ks_n}
C {devices/lab_pin.sym} 1280 700 0 0 {lab=sb}
C {devices/lab_pin.sym} 1320 730 0 1 {lab=vss}
C {devices/lab_pin.sym} 1320 700 0 1 {lab=vss}
T {as Nks_p1} 1400 692 0 0 0.2 0.2 {}
T {output} 1300 800 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 1300 900 0 0 {name=Nq_p nfin=2 l=20n}
C {devices/lab_pin.sym} 1320 870 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1280 900 0 0 {lab=sb}
C {devices/lab_pin.sym} 1320 930 0 1 {lab=q}
C {devices/lab_pin.sym} 1320 900 0 1 {lab=vdd}
T {2 fins: the logic's 1 fF of pin and route and the wire at about fanout 5; off the keeper's loop, so q's load never slows it} 1400 892 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1300 1000 0 0 {name=Nq_n nfin=2 l=20n}
C {devices/lab_pin.sym} 1320 970 0 1 {lab=q}
C {devices/lab_pin.sym} 1280 1000 0 0 {lab=sb}
C {devices/lab_pin.sym} 1320 1030 0 1 {lab=vss}
C {devices/lab_pin.sym} 1320 1000 0 1 {lab=vss}
T {as Nq_p} 1400 992 0 0 0.2 0.2 {}
T {wire load on every internal net} -400 1500 0 0 0.25 0.25 {}
C {sym/cwire.sym} -300 1580 0 0 {name=Cw_dn gnd=vss}
C {devices/lab_pin.sym} -300 1570 0 0 {lab=dn}
C {sym/cwire.sym} -200 1580 0 0 {name=Cw_ckn gnd=vss}
C {devices/lab_pin.sym} -200 1570 0 0 {lab=ckn}
C {sym/cwire.sym} -100 1580 0 0 {name=Cw_ckp gnd=vss}
C {devices/lab_pin.sym} -100 1570 0 0 {lab=ckp}
C {sym/cwire.sym} 0 1580 0 0 {name=Cw_m gnd=vss}
C {devices/lab_pin.sym} 0 1570 0 0 {lab=m}
C {sym/cwire.sym} 100 1580 0 0 {name=Cw_mb gnd=vss}
C {devices/lab_pin.sym} 100 1570 0 0 {lab=mb}
C {sym/cwire.sym} 200 1580 0 0 {name=Cw_km_p gnd=vss}
C {devices/lab_pin.sym} 200 1570 0 0 {lab=km_p}
C {sym/cwire.sym} 300 1580 0 0 {name=Cw_km_n gnd=vss}
C {devices/lab_pin.sym} 300 1570 0 0 {lab=km_n}
C {sym/cwire.sym} 400 1580 0 0 {name=Cw_s gnd=vss}
C {devices/lab_pin.sym} 400 1570 0 0 {lab=s}
C {sym/cwire.sym} 500 1580 0 0 {name=Cw_sb gnd=vss}
C {devices/lab_pin.sym} 500 1570 0 0 {lab=sb}
C {sym/cwire.sym} 600 1580 0 0 {name=Cw_ks_p gnd=vss}
C {devices/lab_pin.sym} 600 1570 0 0 {lab=ks_p}
C {sym/cwire.sym} 700 1580 0 0 {name=Cw_ks_n gnd=vss}
C {devices/lab_pin.sym} 700 1570 0 0 {lab=ks_n}

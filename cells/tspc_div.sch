v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_div: synchronous counter and replacement window, clocked by the ring's stage 1 (ckp = s1.op, ckn = s1.on)} -400 -500 0 0 0.4 0.4 {}
T {4-bit up-counter of true-single-phase flops from L = 16 - N to 1111, then L again: N = 14 + \{n1,n0\} (code 11 also 16)} -400 -450 0 0 0.25 0.25 {}
T {sel = ckp and tc and en, tc = (q = 1111): the flops take ckn's rising edge; sel rises with ckp and falls with ckn's rise, once every N cycles [R1]} -400 -420 0 0 0.25 0.25 {}
T {ld forces every flop to 1 and stops the flop clock; a keeper on each flop holds the 1 while the ring is held; dv = q3} -400 -390 0 0 0.25 0.25 {}
T {sizes 1 fin unless said (gate about 0.06 fF a fin); critical path ckp's fall to g's rise within half a period} -400 -360 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -280 0 0 {name=p1 lab=ckp}
C {devices/ipin.sym} -300 -240 0 0 {name=p2 lab=ckn}
C {devices/ipin.sym} -300 -200 0 0 {name=p3 lab=n0}
C {devices/ipin.sym} -300 -160 0 0 {name=p4 lab=n1}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -300 -80 0 0 {name=p6 lab=ld}
C {devices/opin.sym} -320 -40 0 0 {name=p7 lab=sel}
C {devices/opin.sym} -320 0 0 0 {name=p8 lab=dv}
C {devices/iopin.sym} -320 40 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -320 80 0 0 {name=p10 lab=vss}
T {flop clock: ckn buffered, held low while ld = 1 (clk = ckn and not ld)} 0 -100 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 0 0 0 0 {name=Nck1p nfin=4 l=20n}
C {devices/lab_pin.sym} 20 -30 0 1 {lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {lab=ckn}
C {devices/lab_pin.sym} 20 30 0 1 {lab=ckb}
C {devices/lab_pin.sym} 20 0 0 1 {lab=vdd}
T {4 fins: ckn then carries ckp's load (the sel NAND, 8 fins), so stage 1's two sides stay matched} 100 -8 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 100 0 0 {name=Nck1n nfin=4 l=20n}
C {devices/lab_pin.sym} 20 70 0 1 {lab=ckb}
C {devices/lab_pin.sym} -20 100 0 0 {lab=ckn}
C {devices/lab_pin.sym} 20 130 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {lab=vss}
T {as Nck1p} 100 92 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 200 0 0 {name=Nck2pa nfin=6 l=20n}
C {devices/lab_pin.sym} 20 170 0 1 {lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {lab=ckb}
C {devices/lab_pin.sym} 20 230 0 1 {lab=ck1}
C {devices/lab_pin.sym} 20 200 0 1 {lab=vdd}
T {NOR(ckb, ld): two PMOS in series, 6 fins each for a sharp edge into 16 fins of flop clock gates} 100 192 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 300 0 0 {name=Nck2pb nfin=6 l=20n}
C {devices/lab_pin.sym} 20 270 0 1 {lab=ck1}
C {devices/lab_pin.sym} -20 300 0 0 {lab=ld}
C {devices/lab_pin.sym} 20 330 0 1 {lab=clk}
C {devices/lab_pin.sym} 20 300 0 1 {lab=vdd}
T {NOR(ckb, ld), as Nck2pa} 100 292 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 400 0 0 {name=Nck2na nfin=3 l=20n}
C {devices/lab_pin.sym} 20 370 0 1 {lab=clk}
C {devices/lab_pin.sym} -20 400 0 0 {lab=ckb}
C {devices/lab_pin.sym} 20 430 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {lab=vss}
T {NOR(ckb, ld) pull-down, 3 fins: as fast as the PMOS stack} 100 392 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 500 0 0 {name=Nck2nb nfin=1 l=20n}
C {devices/lab_pin.sym} 20 470 0 1 {lab=clk}
C {devices/lab_pin.sym} -20 500 0 0 {lab=ld}
C {devices/lab_pin.sym} 20 530 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {lab=vss}
T {holds clk low while ld = 1: static, 1 fin} 100 492 0 0 0.2 0.2 {}
T {flops 0..3 (Yuan-Svensson, positive edge): d_i -> qb_i (stage 3), q_i = not qb_i} 0 600 0 0 0.25 0.25 {}
T {stage 1 x = not d while clk is low; stage 2 y precharged while clk is low, y = d at its rise; stage 3 qb = not y while clk is high} 0 630 0 0 0.2 0.2 {}
T {each symbol below stands for the four devices its name lists, one a flop} 0 655 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 750 0 0 {name=N0s1pa,N1s1pa,N2s1pa,N3s1pa nfin=1 l=20n}
C {devices/lab_pin.sym} 20 720 0 1 {lab=vdd}
C {devices/lab_pin.sym} -20 750 0 0 {lab=d0,d1,d2,d3}
C {devices/lab_pin.sym} 20 780 0 1 {lab=m1_0,m1_1,m1_2,m1_3}
C {devices/lab_pin.sym} 20 750 0 1 {lab=vdd}
T {stage 1: p latch, transparent while clk is low} 200 742 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 850 0 0 {name=N0s1pb,N1s1pb,N2s1pb,N3s1pb nfin=1 l=20n}
C {devices/lab_pin.sym} 20 820 0 1 {lab=m1_0,m1_1,m1_2,m1_3}
C {devices/lab_pin.sym} -20 850 0 0 {lab=clk}
C {devices/lab_pin.sym} 20 880 0 1 {lab=x0,x1,x2,x3}
C {devices/lab_pin.sym} 20 850 0 1 {lab=vdd}
T {stage 1 clock} 200 842 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 950 0 0 {name=N0s1n,N1s1n,N2s1n,N3s1n nfin=1 l=20n}
C {devices/lab_pin.sym} 20 920 0 1 {lab=x0,x1,x2,x3}
C {devices/lab_pin.sym} -20 950 0 0 {lab=d0,d1,d2,d3}
C {devices/lab_pin.sym} 20 980 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 950 0 1 {lab=vss}
T {stage 1 pull-down} 200 942 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 1050 0 0 {name=N0s2p,N1s2p,N2s2p,N3s2p nfin=1 l=20n}
C {devices/lab_pin.sym} 20 1020 0 1 {lab=vdd}
C {devices/lab_pin.sym} -20 1050 0 0 {lab=clk}
C {devices/lab_pin.sym} 20 1080 0 1 {lab=y0,y1,y2,y3}
C {devices/lab_pin.sym} 20 1050 0 1 {lab=vdd}
T {stage 2 precharge} 200 1042 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 1150 0 0 {name=N0s2na,N1s2na,N2s2na,N3s2na nfin=2 l=20n}
C {devices/lab_pin.sym} 20 1120 0 1 {lab=y0,y1,y2,y3}
C {devices/lab_pin.sym} -20 1150 0 0 {lab=x0,x1,x2,x3}
C {devices/lab_pin.sym} 20 1180 0 1 {lab=m2_0,m2_1,m2_2,m2_3}
C {devices/lab_pin.sym} 20 1150 0 1 {lab=vss}
T {stage 2 evaluate: 2 fins in series, y falls before stage 3 can dip qb} 200 1142 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 1250 0 0 {name=N0s2nb,N1s2nb,N2s2nb,N3s2nb nfin=2 l=20n}
C {devices/lab_pin.sym} 20 1220 0 1 {lab=m2_0,m2_1,m2_2,m2_3}
C {devices/lab_pin.sym} -20 1250 0 0 {lab=clk}
C {devices/lab_pin.sym} 20 1280 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 1250 0 1 {lab=vss}
T {stage 2 clock, as its evaluate device} 200 1242 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 1350 0 0 {name=N0s3p,N1s3p,N2s3p,N3s3p nfin=1 l=20n}
C {devices/lab_pin.sym} 20 1320 0 1 {lab=vdd}
C {devices/lab_pin.sym} -20 1350 0 0 {lab=y0,y1,y2,y3}
C {devices/lab_pin.sym} 20 1380 0 1 {lab=qb0,qb1,qb2,qb3}
C {devices/lab_pin.sym} 20 1350 0 1 {lab=vdd}
T {stage 3 pull-up} 200 1342 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 1450 0 0 {name=N0s3na,N1s3na,N2s3na,N3s3na nfin=1 l=20n}
C {devices/lab_pin.sym} 20 1420 0 1 {lab=qb0,qb1,qb2,qb3}
C {devices/lab_pin.sym} -20 1450 0 0 {lab=clk}
C {devices/lab_pin.sym} 20 1480 0 1 {lab=m3_0,m3_1,m3_2,m3_3}
C {devices/lab_pin.sym} 20 1450 0 1 {lab=vss}
T {stage 3 clock} 200 1442 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 1550 0 0 {name=N0s3nb,N1s3nb,N2s3nb,N3s3nb nfin=1 l=20n}
C {devices/lab_pin.sym} 20 1520 0 1 {lab=m3_0,m3_1,m3_2,m3_3}
C {devices/lab_pin.sym} -20 1550 0 0 {lab=y0,y1,y2,y3}
C {devices/lab_pin.sym} 20 1580 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 1550 0 1 {lab=vss}
T {stage 3 pull-down} 200 1542 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 1650 0 0 {name=N0ip,N1ip,N2ip,N3ip nfin=1 l=20n}
C {devices/lab_pin.sym} 20 1620 0 1 {lab=vdd}
C {devices/lab_pin.sym} -20 1650 0 0 {lab=qb0,qb1,qb2,qb3}
C {devices/lab_pin.sym} 20 1680 0 1 {lab=q0,q1,q2,q3}
C {devices/lab_pin.sym} 20 1650 0 1 {lab=vdd}
T {q: drives the next-state logic and the keeper} 200 1642 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 1750 0 0 {name=N0in,N1in,N2in,N3in nfin=1 l=20n}
C {devices/lab_pin.sym} 20 1720 0 1 {lab=q0,q1,q2,q3}
C {devices/lab_pin.sym} -20 1750 0 0 {lab=qb0,qb1,qb2,qb3}
C {devices/lab_pin.sym} 20 1780 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 1750 0 1 {lab=vss}
T {q} 200 1742 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 1850 0 0 {name=N0kp,N1kp,N2kp,N3kp nfin=1 l=20n}
C {devices/lab_pin.sym} 20 1820 0 1 {lab=qb0,qb1,qb2,qb3}
C {devices/lab_pin.sym} -20 1850 0 0 {lab=q0,q1,q2,q3}
C {devices/lab_pin.sym} 20 1880 0 1 {lab=mk0,mk1,mk2,mk3}
C {devices/lab_pin.sym} 20 1850 0 1 {lab=vss}
T {keeper: holds qb low (q = 1) while clk is low ...} 200 1842 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 1950 0 0 {name=N0kc,N1kc,N2kc,N3kc nfin=1 l=20n}
C {devices/lab_pin.sym} 20 1920 0 1 {lab=mk0,mk1,mk2,mk3}
C {devices/lab_pin.sym} -20 1950 0 0 {lab=ckb}
C {devices/lab_pin.sym} 20 1980 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 1950 0 1 {lab=vss}
T {... and only then (ckb high): no fight with stage 3 when it evaluates} 200 1942 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 2050 0 0 {name=N0ld,N1ld,N2ld,N3ld nfin=1 l=20n}
C {devices/lab_pin.sym} 20 2020 0 1 {lab=qb0,qb1,qb2,qb3}
C {devices/lab_pin.sym} -20 2050 0 0 {lab=ld}
C {devices/lab_pin.sym} 20 2080 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 2050 0 1 {lab=vss}
T {load: qb low, q = 1 (only while clk is held low, no contention)} 200 2042 0 0 0.2 0.2 {}
T {carries: c2 = q1 q0, c3 = q2 c2 (each with its complement)} 1200 -100 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 1200 0 0 0 {name=Nc2pa nfin=1 l=20n}
C {devices/lab_pin.sym} 1220 -30 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {lab=q1}
C {devices/lab_pin.sym} 1220 30 0 1 {lab=c2b}
C {devices/lab_pin.sym} 1220 0 0 1 {lab=vdd}
T {NAND2} 1300 -8 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1200 100 0 0 {name=Nc2pb nfin=1 l=20n}
C {devices/lab_pin.sym} 1220 70 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1180 100 0 0 {lab=q0}
C {devices/lab_pin.sym} 1220 130 0 1 {lab=c2b}
C {devices/lab_pin.sym} 1220 100 0 1 {lab=vdd}
T {NAND2} 1300 92 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1200 200 0 0 {name=Nc2na nfin=2 l=20n}
C {devices/lab_pin.sym} 1220 170 0 1 {lab=c2b}
C {devices/lab_pin.sym} 1180 200 0 0 {lab=q1}
C {devices/lab_pin.sym} 1220 230 0 1 {lab=nc2}
C {devices/lab_pin.sym} 1220 200 0 1 {lab=vss}
T {NAND2, 2 in series} 1300 192 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1200 300 0 0 {name=Nc2nb nfin=2 l=20n}
C {devices/lab_pin.sym} 1220 270 0 1 {lab=nc2}
C {devices/lab_pin.sym} 1180 300 0 0 {lab=q0}
C {devices/lab_pin.sym} 1220 330 0 1 {lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {lab=vss}
T {NAND2, 2 in series} 1300 292 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1200 400 0 0 {name=Nc2ip nfin=1 l=20n}
C {devices/lab_pin.sym} 1220 370 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1180 400 0 0 {lab=c2b}
C {devices/lab_pin.sym} 1220 430 0 1 {lab=c2}
C {devices/lab_pin.sym} 1220 400 0 1 {lab=vdd}
T {inverter} 1300 392 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1200 500 0 0 {name=Nc2in nfin=1 l=20n}
C {devices/lab_pin.sym} 1220 470 0 1 {lab=c2}
C {devices/lab_pin.sym} 1180 500 0 0 {lab=c2b}
C {devices/lab_pin.sym} 1220 530 0 1 {lab=vss}
C {devices/lab_pin.sym} 1220 500 0 1 {lab=vss}
T {inverter} 1300 492 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1200 600 0 0 {name=Nc3pa nfin=1 l=20n}
C {devices/lab_pin.sym} 1220 570 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {lab=q2}
C {devices/lab_pin.sym} 1220 630 0 1 {lab=c3b}
C {devices/lab_pin.sym} 1220 600 0 1 {lab=vdd}
T {NAND2} 1300 592 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1200 700 0 0 {name=Nc3pb nfin=1 l=20n}
C {devices/lab_pin.sym} 1220 670 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1180 700 0 0 {lab=c2}
C {devices/lab_pin.sym} 1220 730 0 1 {lab=c3b}
C {devices/lab_pin.sym} 1220 700 0 1 {lab=vdd}
T {NAND2} 1300 692 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1200 800 0 0 {name=Nc3na nfin=2 l=20n}
C {devices/lab_pin.sym} 1220 770 0 1 {lab=c3b}
C {devices/lab_pin.sym} 1180 800 0 0 {lab=q2}
C {devices/lab_pin.sym} 1220 830 0 1 {lab=nc3}
C {devices/lab_pin.sym} 1220 800 0 1 {lab=vss}
T {NAND2, 2 in series} 1300 792 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1200 900 0 0 {name=Nc3nb nfin=2 l=20n}
C {devices/lab_pin.sym} 1220 870 0 1 {lab=nc3}
C {devices/lab_pin.sym} 1180 900 0 0 {lab=c2}
C {devices/lab_pin.sym} 1220 930 0 1 {lab=vss}
C {devices/lab_pin.sym} 1220 900 0 1 {lab=vss}
T {NAND2, 2 in series} 1300 892 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1200 1000 0 0 {name=Nc3ip nfin=1 l=20n}
C {devices/lab_pin.sym} 1220 970 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1180 1000 0 0 {lab=c3b}
C {devices/lab_pin.sym} 1220 1030 0 1 {lab=c3}
C {devices/lab_pin.sym} 1220 1000 0 1 {lab=vdd}
T {inverter} 1300 992 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1200 1100 0 0 {name=Nc3in nfin=1 l=20n}
C {devices/lab_pin.sym} 1220 1070 0 1 {lab=c3}
C {devices/lab_pin.sym} 1180 1100 0 0 {lab=c3b}
C {devices/lab_pin.sym} 1220 1130 0 1 {lab=vss}
C {devices/lab_pin.sym} 1220 1100 0 1 {lab=vss}
T {inverter} 1300 1092 0 0 0.2 0.2 {}
T {terminal state tcb = not(q3 q2 q1 q0) in one gate: it must settle within half a flop-clock period, the critical path} 1200 1200 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 1200 1300 0 0 {name=Ntcpa nfin=1 l=20n}
C {devices/lab_pin.sym} 1220 1270 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1180 1300 0 0 {lab=q3}
C {devices/lab_pin.sym} 1220 1330 0 1 {lab=tcb}
C {devices/lab_pin.sym} 1220 1300 0 1 {lab=vdd}
T {NAND4} 1300 1292 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1200 1400 0 0 {name=Ntcpb nfin=1 l=20n}
C {devices/lab_pin.sym} 1220 1370 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1180 1400 0 0 {lab=q2}
C {devices/lab_pin.sym} 1220 1430 0 1 {lab=tcb}
C {devices/lab_pin.sym} 1220 1400 0 1 {lab=vdd}
T {NAND4} 1300 1392 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1200 1500 0 0 {name=Ntcpc nfin=1 l=20n}
C {devices/lab_pin.sym} 1220 1470 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1180 1500 0 0 {lab=q1}
C {devices/lab_pin.sym} 1220 1530 0 1 {lab=tcb}
C {devices/lab_pin.sym} 1220 1500 0 1 {lab=vdd}
T {NAND4} 1300 1492 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1200 1600 0 0 {name=Ntcpd nfin=1 l=20n}
C {devices/lab_pin.sym} 1220 1570 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1180 1600 0 0 {lab=q0}
C {devices/lab_pin.sym} 1220 1630 0 1 {lab=tcb}
C {devices/lab_pin.sym} 1220 1600 0 1 {lab=vdd}
T {NAND4} 1300 1592 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1200 1700 0 0 {name=Ntcna nfin=3 l=20n}
C {devices/lab_pin.sym} 1220 1670 0 1 {lab=tcb}
C {devices/lab_pin.sym} 1180 1700 0 0 {lab=q0}
C {devices/lab_pin.sym} 1220 1730 0 1 {lab=ntca}
C {devices/lab_pin.sym} 1220 1700 0 1 {lab=vss}
T {NAND4, 4 in series, 3 fins: q0, the bit that enters 1111, nearest the output} 1300 1692 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1200 1800 0 0 {name=Ntcnb nfin=3 l=20n}
C {devices/lab_pin.sym} 1220 1770 0 1 {lab=ntca}
C {devices/lab_pin.sym} 1180 1800 0 0 {lab=q1}
C {devices/lab_pin.sym} 1220 1830 0 1 {lab=ntcb}
C {devices/lab_pin.sym} 1220 1800 0 1 {lab=vss}
T {NAND4} 1300 1792 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1200 1900 0 0 {name=Ntcnc nfin=3 l=20n}
C {devices/lab_pin.sym} 1220 1870 0 1 {lab=ntcb}
C {devices/lab_pin.sym} 1180 1900 0 0 {lab=q2}
C {devices/lab_pin.sym} 1220 1930 0 1 {lab=ntcc}
C {devices/lab_pin.sym} 1220 1900 0 1 {lab=vss}
T {NAND4} 1300 1892 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1200 2000 0 0 {name=Ntcnd nfin=3 l=20n}
C {devices/lab_pin.sym} 1220 1970 0 1 {lab=ntcc}
C {devices/lab_pin.sym} 1180 2000 0 0 {lab=q3}
C {devices/lab_pin.sym} 1220 2030 0 1 {lab=vss}
C {devices/lab_pin.sym} 1220 2000 0 1 {lab=vss}
T {NAND4} 1300 1992 0 0 0.2 0.2 {}
T {d0 = not(q0 and (tcb or n1 or n0b)) = not q0 or (tc and N = 15): OAI31, N = 15 is n1 n0 = 01} 2400 -100 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 2400 0 0 0 {name=Nn0ip nfin=1 l=20n}
C {devices/lab_pin.sym} 2420 -30 0 1 {lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {lab=n0}
C {devices/lab_pin.sym} 2420 30 0 1 {lab=n0b}
C {devices/lab_pin.sym} 2420 0 0 1 {lab=vdd}
T {static select} 2500 -8 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 2400 100 0 0 {name=Nn0in nfin=1 l=20n}
C {devices/lab_pin.sym} 2420 70 0 1 {lab=n0b}
C {devices/lab_pin.sym} 2380 100 0 0 {lab=n0}
C {devices/lab_pin.sym} 2420 130 0 1 {lab=vss}
C {devices/lab_pin.sym} 2420 100 0 1 {lab=vss}
T {static select} 2500 92 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 2400 200 0 0 {name=Nd0pa nfin=1 l=20n}
C {devices/lab_pin.sym} 2420 170 0 1 {lab=vdd}
C {devices/lab_pin.sym} 2380 200 0 0 {lab=q0}
C {devices/lab_pin.sym} 2420 230 0 1 {lab=d0}
C {devices/lab_pin.sym} 2420 200 0 1 {lab=vdd}
T {OAI31: q0} 2500 192 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 2400 300 0 0 {name=Nd0pb nfin=2 l=20n}
C {devices/lab_pin.sym} 2420 270 0 1 {lab=vdd}
C {devices/lab_pin.sym} 2380 300 0 0 {lab=tcb}
C {devices/lab_pin.sym} 2420 330 0 1 {lab=pd0a}
C {devices/lab_pin.sym} 2420 300 0 1 {lab=vdd}
T {OAI31: tcb, n1, n0b in series, 2 fins each} 2500 292 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 2400 400 0 0 {name=Nd0pc nfin=2 l=20n}
C {devices/lab_pin.sym} 2420 370 0 1 {lab=pd0a}
C {devices/lab_pin.sym} 2380 400 0 0 {lab=n1}
C {devices/lab_pin.sym} 2420 430 0 1 {lab=pd0b}
C {devices/lab_pin.sym} 2420 400 0 1 {lab=vdd}
T {OAI31} 2500 392 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 2400 500 0 0 {name=Nd0pd nfin=2 l=20n}
C {devices/lab_pin.sym} 2420 470 0 1 {lab=pd0b}
C {devices/lab_pin.sym} 2380 500 0 0 {lab=n0b}
C {devices/lab_pin.sym} 2420 530 0 1 {lab=d0}
C {devices/lab_pin.sym} 2420 500 0 1 {lab=vdd}
T {OAI31} 2500 492 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 2400 600 0 0 {name=Nd0na nfin=2 l=20n}
C {devices/lab_pin.sym} 2420 570 0 1 {lab=d0}
C {devices/lab_pin.sym} 2380 600 0 0 {lab=q0}
C {devices/lab_pin.sym} 2420 630 0 1 {lab=nd0}
C {devices/lab_pin.sym} 2420 600 0 1 {lab=vss}
T {OAI31: q0 in series with tcb || n1 || n0b} 2500 592 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 2400 700 0 0 {name=Nd0nb nfin=1 l=20n}
C {devices/lab_pin.sym} 2420 670 0 1 {lab=nd0}
C {devices/lab_pin.sym} 2380 700 0 0 {lab=tcb}
C {devices/lab_pin.sym} 2420 730 0 1 {lab=vss}
C {devices/lab_pin.sym} 2420 700 0 1 {lab=vss}
T {OAI31} 2500 692 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 2400 800 0 0 {name=Nd0nc nfin=1 l=20n}
C {devices/lab_pin.sym} 2420 770 0 1 {lab=nd0}
C {devices/lab_pin.sym} 2380 800 0 0 {lab=n1}
C {devices/lab_pin.sym} 2420 830 0 1 {lab=vss}
C {devices/lab_pin.sym} 2420 800 0 1 {lab=vss}
T {OAI31} 2500 792 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 2400 900 0 0 {name=Nd0nd nfin=1 l=20n}
C {devices/lab_pin.sym} 2420 870 0 1 {lab=nd0}
C {devices/lab_pin.sym} 2380 900 0 0 {lab=n0b}
C {devices/lab_pin.sym} 2420 930 0 1 {lab=vss}
C {devices/lab_pin.sym} 2420 900 0 1 {lab=vss}
T {OAI31} 2500 892 0 0 0.2 0.2 {}
T {ox1 = not((q1 or q0) and c2b) = not(q1 xor q0), static (the flops' qb float while clk is low: no pass gate on them)} 2400 1000 0 0 0.25 0.25 {}
T {d1 = not(ox1 and (tcb or n1 or n0)) = (q1 xor q0) or (tc and N = 14): OAI31, N = 14 is n1 n0 = 00} 2400 1030 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 2400 1130 0 0 {name=Nx1pa nfin=1 l=20n}
C {devices/lab_pin.sym} 2420 1100 0 1 {lab=vdd}
C {devices/lab_pin.sym} 2380 1130 0 0 {lab=q1}
C {devices/lab_pin.sym} 2420 1160 0 1 {lab=px1}
C {devices/lab_pin.sym} 2420 1130 0 1 {lab=vdd}
T {OAI21: q1, q0 in series} 2500 1122 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 2400 1230 0 0 {name=Nx1pb nfin=1 l=20n}
C {devices/lab_pin.sym} 2420 1200 0 1 {lab=px1}
C {devices/lab_pin.sym} 2380 1230 0 0 {lab=q0}
C {devices/lab_pin.sym} 2420 1260 0 1 {lab=ox1}
C {devices/lab_pin.sym} 2420 1230 0 1 {lab=vdd}
T {OAI21: q1, q0 in series} 2500 1222 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 2400 1330 0 0 {name=Nx1pc nfin=1 l=20n}
C {devices/lab_pin.sym} 2420 1300 0 1 {lab=vdd}
C {devices/lab_pin.sym} 2380 1330 0 0 {lab=c2b}
C {devices/lab_pin.sym} 2420 1360 0 1 {lab=ox1}
C {devices/lab_pin.sym} 2420 1330 0 1 {lab=vdd}
T {OAI21: c2b} 2500 1322 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 2400 1430 0 0 {name=Nx1na nfin=2 l=20n}
C {devices/lab_pin.sym} 2420 1400 0 1 {lab=ox1}
C {devices/lab_pin.sym} 2380 1430 0 0 {lab=c2b}
C {devices/lab_pin.sym} 2420 1460 0 1 {lab=nx1}
C {devices/lab_pin.sym} 2420 1430 0 1 {lab=vss}
T {OAI21: c2b in series with q1 || q0} 2500 1422 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 2400 1530 0 0 {name=Nx1nb nfin=2 l=20n}
C {devices/lab_pin.sym} 2420 1500 0 1 {lab=nx1}
C {devices/lab_pin.sym} 2380 1530 0 0 {lab=q1}
C {devices/lab_pin.sym} 2420 1560 0 1 {lab=vss}
C {devices/lab_pin.sym} 2420 1530 0 1 {lab=vss}
T {OAI21} 2500 1522 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 2400 1630 0 0 {name=Nx1nc nfin=2 l=20n}
C {devices/lab_pin.sym} 2420 1600 0 1 {lab=nx1}
C {devices/lab_pin.sym} 2380 1630 0 0 {lab=q0}
C {devices/lab_pin.sym} 2420 1660 0 1 {lab=vss}
C {devices/lab_pin.sym} 2420 1630 0 1 {lab=vss}
T {OAI21} 2500 1622 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 2400 1730 0 0 {name=Nd1pa nfin=1 l=20n}
C {devices/lab_pin.sym} 2420 1700 0 1 {lab=vdd}
C {devices/lab_pin.sym} 2380 1730 0 0 {lab=ox1}
C {devices/lab_pin.sym} 2420 1760 0 1 {lab=d1}
C {devices/lab_pin.sym} 2420 1730 0 1 {lab=vdd}
T {OAI31: ox1} 2500 1722 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 2400 1830 0 0 {name=Nd1pb nfin=2 l=20n}
C {devices/lab_pin.sym} 2420 1800 0 1 {lab=vdd}
C {devices/lab_pin.sym} 2380 1830 0 0 {lab=tcb}
C {devices/lab_pin.sym} 2420 1860 0 1 {lab=pd1a}
C {devices/lab_pin.sym} 2420 1830 0 1 {lab=vdd}
T {OAI31: tcb, n1, n0 in series, 2 fins each} 2500 1822 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 2400 1930 0 0 {name=Nd1pc nfin=2 l=20n}
C {devices/lab_pin.sym} 2420 1900 0 1 {lab=pd1a}
C {devices/lab_pin.sym} 2380 1930 0 0 {lab=n1}
C {devices/lab_pin.sym} 2420 1960 0 1 {lab=pd1b}
C {devices/lab_pin.sym} 2420 1930 0 1 {lab=vdd}
T {OAI31} 2500 1922 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 2400 2030 0 0 {name=Nd1pd nfin=2 l=20n}
C {devices/lab_pin.sym} 2420 2000 0 1 {lab=pd1b}
C {devices/lab_pin.sym} 2380 2030 0 0 {lab=n0}
C {devices/lab_pin.sym} 2420 2060 0 1 {lab=d1}
C {devices/lab_pin.sym} 2420 2030 0 1 {lab=vdd}
T {OAI31} 2500 2022 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 2400 2130 0 0 {name=Nd1na nfin=2 l=20n}
C {devices/lab_pin.sym} 2420 2100 0 1 {lab=d1}
C {devices/lab_pin.sym} 2380 2130 0 0 {lab=ox1}
C {devices/lab_pin.sym} 2420 2160 0 1 {lab=nd1}
C {devices/lab_pin.sym} 2420 2130 0 1 {lab=vss}
T {OAI31: ox1 in series with tcb || n1 || n0} 2500 2122 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 2400 2230 0 0 {name=Nd1nb nfin=1 l=20n}
C {devices/lab_pin.sym} 2420 2200 0 1 {lab=nd1}
C {devices/lab_pin.sym} 2380 2230 0 0 {lab=tcb}
C {devices/lab_pin.sym} 2420 2260 0 1 {lab=vss}
C {devices/lab_pin.sym} 2420 2230 0 1 {lab=vss}
T {OAI31} 2500 2222 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 2400 2330 0 0 {name=Nd1nc nfin=1 l=20n}
C {devices/lab_pin.sym} 2420 2300 0 1 {lab=nd1}
C {devices/lab_pin.sym} 2380 2330 0 0 {lab=n1}
C {devices/lab_pin.sym} 2420 2360 0 1 {lab=vss}
C {devices/lab_pin.sym} 2420 2330 0 1 {lab=vss}
T {OAI31} 2500 2322 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 2400 2430 0 0 {name=Nd1nd nfin=1 l=20n}
C {devices/lab_pin.sym} 2420 2400 0 1 {lab=nd1}
C {devices/lab_pin.sym} 2380 2430 0 0 {lab=n0}
C {devices/lab_pin.sym} 2420 2460 0 1 {lab=vss}
C {devices/lab_pin.sym} 2420 2430 0 1 {lab=vss}
T {OAI31} 2500 2422 0 0 0.2 0.2 {}
T {d2 = q2 xor c2, d3 = q3 xor c3 (transmission-gate muxes: the carry's complement when the bit is 1)} 3800 -100 0 0 0.25 0.25 {}
C {sym/nmos_lvt.sym} 3800 0 0 0 {name=Nd2na nfin=1 l=20n}
C {devices/lab_pin.sym} 3820 -30 0 1 {lab=d2}
C {devices/lab_pin.sym} 3780 0 0 0 {lab=q2}
C {devices/lab_pin.sym} 3820 30 0 1 {lab=c2b}
C {devices/lab_pin.sym} 3820 0 0 1 {lab=vss}
T {pass c2b while q2 = 1} 3900 -8 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 3800 100 0 0 {name=Nd2pa nfin=1 l=20n}
C {devices/lab_pin.sym} 3820 70 0 1 {lab=c2b}
C {devices/lab_pin.sym} 3780 100 0 0 {lab=qb2}
C {devices/lab_pin.sym} 3820 130 0 1 {lab=d2}
C {devices/lab_pin.sym} 3820 100 0 1 {lab=vdd}
T {pass c2b while q2 = 1} 3900 92 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 3800 200 0 0 {name=Nd2nb nfin=1 l=20n}
C {devices/lab_pin.sym} 3820 170 0 1 {lab=d2}
C {devices/lab_pin.sym} 3780 200 0 0 {lab=qb2}
C {devices/lab_pin.sym} 3820 230 0 1 {lab=c2}
C {devices/lab_pin.sym} 3820 200 0 1 {lab=vss}
T {pass c2 while q2 = 0} 3900 192 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 3800 300 0 0 {name=Nd2pb nfin=1 l=20n}
C {devices/lab_pin.sym} 3820 270 0 1 {lab=c2}
C {devices/lab_pin.sym} 3780 300 0 0 {lab=q2}
C {devices/lab_pin.sym} 3820 330 0 1 {lab=d2}
C {devices/lab_pin.sym} 3820 300 0 1 {lab=vdd}
T {pass c2 while q2 = 0} 3900 292 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 3800 400 0 0 {name=Nd3na nfin=1 l=20n}
C {devices/lab_pin.sym} 3820 370 0 1 {lab=d3}
C {devices/lab_pin.sym} 3780 400 0 0 {lab=q3}
C {devices/lab_pin.sym} 3820 430 0 1 {lab=c3b}
C {devices/lab_pin.sym} 3820 400 0 1 {lab=vss}
T {pass c3b while q3 = 1} 3900 392 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 3800 500 0 0 {name=Nd3pa nfin=1 l=20n}
C {devices/lab_pin.sym} 3820 470 0 1 {lab=c3b}
C {devices/lab_pin.sym} 3780 500 0 0 {lab=qb3}
C {devices/lab_pin.sym} 3820 530 0 1 {lab=d3}
C {devices/lab_pin.sym} 3820 500 0 1 {lab=vdd}
T {pass c3b while q3 = 1} 3900 492 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 3800 600 0 0 {name=Nd3nb nfin=1 l=20n}
C {devices/lab_pin.sym} 3820 570 0 1 {lab=d3}
C {devices/lab_pin.sym} 3780 600 0 0 {lab=qb3}
C {devices/lab_pin.sym} 3820 630 0 1 {lab=c3}
C {devices/lab_pin.sym} 3820 600 0 1 {lab=vss}
T {pass c3 while q3 = 0} 3900 592 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 3800 700 0 0 {name=Nd3pb nfin=1 l=20n}
C {devices/lab_pin.sym} 3820 670 0 1 {lab=c3}
C {devices/lab_pin.sym} 3780 700 0 0 {lab=q3}
C {devices/lab_pin.sym} 3820 730 0 1 {lab=d3}
C {devices/lab_pin.sym} 3820 700 0 1 {lab=vdd}
T {pass c3 while q3 = 0} 3900 692 0 0 0.2 0.2 {}
T {sel = ckp and g, g = tc and en = nor(tcb, enb): g is static over the window, so ckp meets a fast NAND2 and an inverter} 3800 800 0 0 0.25 0.25 {}
T {margins: T/4 less sel's rise delay before ap's rising crossing, T/4 less its fall delay before ap's next falling one [R10]} 3800 830 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 3800 930 0 0 {name=Nenip nfin=1 l=20n}
C {devices/lab_pin.sym} 3820 900 0 1 {lab=vdd}
C {devices/lab_pin.sym} 3780 930 0 0 {lab=en}
C {devices/lab_pin.sym} 3820 960 0 1 {lab=enb}
C {devices/lab_pin.sym} 3820 930 0 1 {lab=vdd}
T {static} 3900 922 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 3800 1030 0 0 {name=Nenin nfin=1 l=20n}
C {devices/lab_pin.sym} 3820 1000 0 1 {lab=enb}
C {devices/lab_pin.sym} 3780 1030 0 0 {lab=en}
C {devices/lab_pin.sym} 3820 1060 0 1 {lab=vss}
C {devices/lab_pin.sym} 3820 1030 0 1 {lab=vss}
T {static} 3900 1022 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 3800 1130 0 0 {name=Ngpa nfin=1 l=20n}
C {devices/lab_pin.sym} 3820 1100 0 1 {lab=vdd}
C {devices/lab_pin.sym} 3780 1130 0 0 {lab=tcb}
C {devices/lab_pin.sym} 3820 1160 0 1 {lab=pg}
C {devices/lab_pin.sym} 3820 1130 0 1 {lab=vdd}
T {NOR2, two in series} 3900 1122 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 3800 1230 0 0 {name=Ngpb nfin=1 l=20n}
C {devices/lab_pin.sym} 3820 1200 0 1 {lab=pg}
C {devices/lab_pin.sym} 3780 1230 0 0 {lab=enb}
C {devices/lab_pin.sym} 3820 1260 0 1 {lab=g}
C {devices/lab_pin.sym} 3820 1230 0 1 {lab=vdd}
T {NOR2} 3900 1222 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 3800 1330 0 0 {name=Ngna nfin=1 l=20n}
C {devices/lab_pin.sym} 3820 1300 0 1 {lab=g}
C {devices/lab_pin.sym} 3780 1330 0 0 {lab=tcb}
C {devices/lab_pin.sym} 3820 1360 0 1 {lab=vss}
C {devices/lab_pin.sym} 3820 1330 0 1 {lab=vss}
T {NOR2} 3900 1322 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 3800 1430 0 0 {name=Ngnb nfin=1 l=20n}
C {devices/lab_pin.sym} 3820 1400 0 1 {lab=g}
C {devices/lab_pin.sym} 3780 1430 0 0 {lab=enb}
C {devices/lab_pin.sym} 3820 1460 0 1 {lab=vss}
C {devices/lab_pin.sym} 3820 1430 0 1 {lab=vss}
T {NOR2} 3900 1422 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 3800 1530 0 0 {name=Nslpa nfin=4 l=20n}
C {devices/lab_pin.sym} 3820 1500 0 1 {lab=vdd}
C {devices/lab_pin.sym} 3780 1530 0 0 {lab=ckp}
C {devices/lab_pin.sym} 3820 1560 0 1 {lab=selb}
C {devices/lab_pin.sym} 3820 1530 0 1 {lab=vdd}
T {NAND2: 4 fins; ckp's fall slows below vdd / 2, so selb's rise is taken from ckb (Nslpc, Nslpd)} 3900 1522 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 3800 1630 0 0 {name=Nslpb nfin=1 l=20n}
C {devices/lab_pin.sym} 3820 1600 0 1 {lab=vdd}
C {devices/lab_pin.sym} 3780 1630 0 0 {lab=g}
C {devices/lab_pin.sym} 3820 1660 0 1 {lab=selb}
C {devices/lab_pin.sym} 3820 1630 0 1 {lab=vdd}
T {NAND2} 3900 1622 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 3800 1730 0 0 {name=Nslna nfin=4 l=20n}
C {devices/lab_pin.sym} 3820 1700 0 1 {lab=selb}
C {devices/lab_pin.sym} 3780 1730 0 0 {lab=ckp}
C {devices/lab_pin.sym} 3820 1760 0 1 {lab=nsl}
C {devices/lab_pin.sym} 3820 1730 0 1 {lab=vss}
T {NAND2, 2 in series, 4 fins: sel rises about 11 ps after ckp (tt); ckp sees 8 fins, ckn 8} 3900 1722 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 3800 1830 0 0 {name=Nslnb nfin=4 l=20n}
C {devices/lab_pin.sym} 3820 1800 0 1 {lab=nsl}
C {devices/lab_pin.sym} 3780 1830 0 0 {lab=g}
C {devices/lab_pin.sym} 3820 1860 0 1 {lab=vss}
C {devices/lab_pin.sym} 3820 1830 0 1 {lab=vss}
T {NAND2} 3900 1822 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 3800 1930 0 0 {name=Nslip nfin=8 l=20n}
C {devices/lab_pin.sym} 3820 1900 0 1 {lab=vdd}
C {devices/lab_pin.sym} 3780 1930 0 0 {lab=selb}
C {devices/lab_pin.sym} 3820 1960 0 1 {lab=sel}
C {devices/lab_pin.sym} 3820 1930 0 1 {lab=vdd}
T {sel's rise into the mux select (about 2 fF): 8 fins} 3900 1922 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 3800 2030 0 0 {name=Nslin nfin=8 l=20n}
C {devices/lab_pin.sym} 3820 2000 0 1 {lab=sel}
C {devices/lab_pin.sym} 3780 2030 0 0 {lab=selb}
C {devices/lab_pin.sym} 3820 2060 0 1 {lab=vss}
C {devices/lab_pin.sym} 3820 2030 0 1 {lab=vss}
T {sel's fall, as fast as its rise: the window must close 20 ps before ap's falling crossing [R10]} 3900 2022 0 0 0.2 0.2 {}
T {dv = q3, its own inverter so the logic's load stays off the counter} 3800 2130 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 3800 2230 0 0 {name=Ndvp nfin=2 l=20n}
C {devices/lab_pin.sym} 3820 2200 0 1 {lab=vdd}
C {devices/lab_pin.sym} 3780 2230 0 0 {lab=qb3}
C {devices/lab_pin.sym} 3820 2260 0 1 {lab=dv}
C {devices/lab_pin.sym} 3820 2230 0 1 {lab=vdd}
T {drives the logic's dv input} 3900 2222 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 3800 2330 0 0 {name=Ndvn nfin=2 l=20n}
C {devices/lab_pin.sym} 3820 2300 0 1 {lab=dv}
C {devices/lab_pin.sym} 3780 2330 0 0 {lab=qb3}
C {devices/lab_pin.sym} 3820 2360 0 1 {lab=vss}
C {devices/lab_pin.sym} 3820 2330 0 1 {lab=vss}
T {as Ndvp} 3900 2322 0 0 0.2 0.2 {}
T {sel's fall from ckn's rise: ckb falls within a few ps of it, while ckp's slow fall left selb 18 ps late at ss} 5200 800 0 0 0.25 0.25 {}
T {selb is pulled up while ckb and ckd are both low: from ckb's fall until ckd (ckb delayed and inverted) rises, about 25 ps at ss and 15 at ff} 5200 830 0 0 0.2 0.2 {}
T {ckd falls only after ckb has risen, so the pulse never meets the window's opening; once it ends Nslpa holds selb, ckp then below the NAND's threshold} 5200 860 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 5200 960 0 0 {name=Nckd1p nfin=1 l=20n}
C {devices/lab_pin.sym} 5220 930 0 1 {lab=vdd}
C {devices/lab_pin.sym} 5180 960 0 0 {lab=ckb}
C {devices/lab_pin.sym} 5220 990 0 1 {lab=ckd1}
C {devices/lab_pin.sym} 5220 960 0 1 {lab=vdd}
T {delay chain, three 1-fin inverters: 2 fins on ckb, the pulse's length} 5300 952 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 5200 1060 0 0 {name=Nckd1n nfin=1 l=20n}
C {devices/lab_pin.sym} 5220 1030 0 1 {lab=ckd1}
C {devices/lab_pin.sym} 5180 1060 0 0 {lab=ckb}
C {devices/lab_pin.sym} 5220 1090 0 1 {lab=vss}
C {devices/lab_pin.sym} 5220 1060 0 1 {lab=vss}
T {delay chain} 5300 1052 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 5200 1160 0 0 {name=Nckd2p nfin=1 l=20n}
C {devices/lab_pin.sym} 5220 1130 0 1 {lab=vdd}
C {devices/lab_pin.sym} 5180 1160 0 0 {lab=ckd1}
C {devices/lab_pin.sym} 5220 1190 0 1 {lab=ckd2}
C {devices/lab_pin.sym} 5220 1160 0 1 {lab=vdd}
T {delay chain} 5300 1152 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 5200 1260 0 0 {name=Nckd2n nfin=1 l=20n}
C {devices/lab_pin.sym} 5220 1230 0 1 {lab=ckd2}
C {devices/lab_pin.sym} 5180 1260 0 0 {lab=ckd1}
C {devices/lab_pin.sym} 5220 1290 0 1 {lab=vss}
C {devices/lab_pin.sym} 5220 1260 0 1 {lab=vss}
T {delay chain} 5300 1252 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 5200 1360 0 0 {name=Nckd3p nfin=1 l=20n}
C {devices/lab_pin.sym} 5220 1330 0 1 {lab=vdd}
C {devices/lab_pin.sym} 5180 1360 0 0 {lab=ckd2}
C {devices/lab_pin.sym} 5220 1390 0 1 {lab=ckd}
C {devices/lab_pin.sym} 5220 1360 0 1 {lab=vdd}
T {delay chain: ckd} 5300 1352 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 5200 1460 0 0 {name=Nckd3n nfin=1 l=20n}
C {devices/lab_pin.sym} 5220 1430 0 1 {lab=ckd}
C {devices/lab_pin.sym} 5180 1460 0 0 {lab=ckd2}
C {devices/lab_pin.sym} 5220 1490 0 1 {lab=vss}
C {devices/lab_pin.sym} 5220 1460 0 1 {lab=vss}
T {delay chain: ckd} 5300 1452 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 5200 1560 0 0 {name=Nslpc nfin=6 l=20n}
C {devices/lab_pin.sym} 5220 1530 0 1 {lab=vdd}
C {devices/lab_pin.sym} 5180 1560 0 0 {lab=ckb}
C {devices/lab_pin.sym} 5220 1590 0 1 {lab=psl}
C {devices/lab_pin.sym} 5220 1560 0 1 {lab=vdd}
T {pulse pull-up, 6 fins in series with Nslpd: selb crosses vdd / 2 about 11 ps after ckb's fall at ss (was 27), into 16 fins of the sel inverter} 5300 1552 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 5200 1660 0 0 {name=Nslpd nfin=6 l=20n}
C {devices/lab_pin.sym} 5220 1630 0 1 {lab=psl}
C {devices/lab_pin.sym} 5180 1660 0 0 {lab=ckd}
C {devices/lab_pin.sym} 5220 1690 0 1 {lab=selb}
C {devices/lab_pin.sym} 5220 1660 0 1 {lab=vdd}
T {6 fins, on the selb side: off (ckd high) as the window opens, so psl's charge stays off selb's fall there} 5300 1652 0 0 0.2 0.2 {}
T {wire load on every internal net (one symbol, the nets its label lists)} 0 2180 0 0 0.25 0.25 {}
C {sym/cwire.sym} 0 2260 0 0 {name=Cw_c2,Cw_c2b,Cw_c3,Cw_c3b,Cw_ck1,Cw_ckb,Cw_ckd,Cw_ckd1,Cw_ckd2,Cw_clk,Cw_d0,Cw_d1,Cw_d2,Cw_d3,Cw_enb,Cw_g,Cw_m1_0,Cw_m1_1,Cw_m1_2,Cw_m1_3,Cw_m2_0,Cw_m2_1,Cw_m2_2,Cw_m2_3,Cw_m3_0,Cw_m3_1,Cw_m3_2,Cw_m3_3,Cw_mk0,Cw_mk1,Cw_mk2,Cw_mk3,Cw_n0b,Cw_nc2,Cw_nc3,Cw_nd0,Cw_nd1,Cw_nsl,Cw_ntca,Cw_ntcb,Cw_ntcc,Cw_nx1,Cw_ox1,Cw_pd0a,Cw_pd0b,Cw_pd1a,Cw_pd1b,Cw_pg,Cw_psl,Cw_px1,Cw_q0,Cw_q1,Cw_q2,Cw_q3,Cw_qb0,Cw_qb1,Cw_qb2,Cw_qb3,Cw_selb,Cw_tcb,Cw_x0,Cw_x1,Cw_x2,Cw_x3,Cw_y0,Cw_y1,Cw_y2,Cw_y3 gnd=vss}
C {devices/lab_pin.sym} 0 2250 0 0 {lab=c2,c2b,c3,c3b,ck1,ckb,ckd,ckd1,ckd2,clk,d0,d1,d2,d3,enb,g,m1_0,m1_1,m1_2,m1_3,m2_0,m2_1,m2_2,m2_3,m3_0,m3_1,m3_2,m3_3,mk0,mk1,mk2,mk3,n0b,nc2,nc3,nd0,nd1,nsl,ntca,ntcb,ntcc,nx1,ox1,pd0a,pd0b,pd1a,pd1b,pg,psl,px1,q0,q1,q2,q3,qb0,qb1,qb2,qb3,selb,tcb,x0,x1,x2,x3,y0,y1,y2,y3}

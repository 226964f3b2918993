v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {edge_mux: the ring's fourth, non-inverting stage} -400 -420 0 0 0.4 0.4 {}
T {yp = en & (sel ? bp : ap),  yn = !en | (sel ? bn : an): sel = 1 passes b (the reference), sel = 0 passes a (the ring)} -400 -370 0 0 0.25 0.25 {}
T {en = 0 holds yp low and yn high, so the next rising edge of the selected input restarts the ring} -400 -340 0 0 0.25 0.25 {}
T {each side's edge crosses one 3-stack pull-down and one 2-stack pull-up (or the converse): the p and n edges match} -400 -310 0 0 0.25 0.25 {}
T {a and b paths are mirror images (data input at the top of its stack, split second-level stacks): only mismatch separates them} -400 -280 0 0 0.25 0.25 {}
T {minimum length on the signal path: 13.5 ps rising, 14.3 ps falling at tt from 20 ps edges into stage 1} -400 -250 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -160 0 0 {name=p1 lab=ap}
C {devices/ipin.sym} -300 -120 0 0 {name=p2 lab=an}
C {devices/ipin.sym} -300 -80 0 0 {name=p3 lab=bp}
C {devices/ipin.sym} -300 -40 0 0 {name=p4 lab=bn}
C {devices/ipin.sym} -300 0 0 0 {name=p5 lab=sel}
C {devices/ipin.sym} -300 40 0 0 {name=p6 lab=en}
C {devices/opin.sym} -320 80 0 0 {name=p7 lab=yp}
C {devices/opin.sym} -320 120 0 0 {name=p8 lab=yn}
C {devices/iopin.sym} -320 160 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -320 200 0 0 {name=p10 lab=vss}
T {sel inverter: 2 fins at 20 nm, the gate area on sel of 1 fin at 40 nm and about 4 x the drive: seln's rise opens the a side as the window closes [R26]} 100 -100 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 100 0 0 0 {name=Nselp nfin=2 l=20n}
C {devices/lab_pin.sym} 120 -30 0 1 {lab=vdd}
C {devices/lab_pin.sym} 80 0 0 0 {lab=sel}
C {devices/lab_pin.sym} 120 30 0 1 {lab=seln}
C {devices/lab_pin.sym} 120 0 0 1 {lab=vdd}
C {sym/nmos_lvt.sym} 100 100 0 0 {name=Nseln nfin=2 l=20n}
C {devices/lab_pin.sym} 120 70 0 1 {lab=seln}
C {devices/lab_pin.sym} 80 100 0 0 {lab=sel}
C {devices/lab_pin.sym} 120 130 0 1 {lab=vss}
C {devices/lab_pin.sym} 120 100 0 1 {lab=vss}
T {xa = nand3(ap, seln, en): data PMOS 4 fins for the rising edge, stack 6 fins for the 3-high pull-down} 100 220 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 100 320 0 0 {name=Nxap nfin=4 l=20n}
C {devices/lab_pin.sym} 120 290 0 1 {lab=vdd}
C {devices/lab_pin.sym} 80 320 0 0 {lab=ap}
C {devices/lab_pin.sym} 120 350 0 1 {lab=xa}
C {devices/lab_pin.sym} 120 320 0 1 {lab=vdd}
C {sym/pmos_lvt.sym} 300 320 0 0 {name=Nxas nfin=1 l=40n}
C {devices/lab_pin.sym} 320 290 0 1 {lab=vdd}
C {devices/lab_pin.sym} 280 320 0 0 {lab=seln}
C {devices/lab_pin.sym} 320 350 0 1 {lab=xa}
C {devices/lab_pin.sym} 320 320 0 1 {lab=vdd}
C {sym/pmos_lvt.sym} 500 320 0 0 {name=Nxae nfin=1 l=40n}
C {devices/lab_pin.sym} 520 290 0 1 {lab=vdd}
C {devices/lab_pin.sym} 480 320 0 0 {lab=en}
C {devices/lab_pin.sym} 520 350 0 1 {lab=xa}
C {devices/lab_pin.sym} 520 320 0 1 {lab=vdd}
C {sym/nmos_lvt.sym} 100 440 0 0 {name=Nxan1 nfin=6 l=20n}
C {devices/lab_pin.sym} 120 410 0 1 {lab=xa}
C {devices/lab_pin.sym} 80 440 0 0 {lab=ap}
C {devices/lab_pin.sym} 120 470 0 1 {lab=xa1}
C {devices/lab_pin.sym} 120 440 0 1 {lab=vss}
C {sym/nmos_lvt.sym} 100 540 0 0 {name=Nxan2 nfin=6 l=20n}
C {devices/lab_pin.sym} 120 510 0 1 {lab=xa1}
C {devices/lab_pin.sym} 80 540 0 0 {lab=seln}
C {devices/lab_pin.sym} 120 570 0 1 {lab=xa2}
C {devices/lab_pin.sym} 120 540 0 1 {lab=vss}
C {sym/nmos_lvt.sym} 100 640 0 0 {name=Nxan3 nfin=6 l=20n}
C {devices/lab_pin.sym} 120 610 0 1 {lab=xa2}
C {devices/lab_pin.sym} 80 640 0 0 {lab=en}
C {devices/lab_pin.sym} 120 670 0 1 {lab=vss}
C {devices/lab_pin.sym} 120 640 0 1 {lab=vss}
T {xb = nand3(bp, sel, en): the mirror image of xa but for its sel PMOS} 100 760 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 100 860 0 0 {name=Nxbp nfin=4 l=20n}
C {devices/lab_pin.sym} 120 830 0 1 {lab=vdd}
C {devices/lab_pin.sym} 80 860 0 0 {lab=bp}
C {devices/lab_pin.sym} 120 890 0 1 {lab=xb}
C {devices/lab_pin.sym} 120 860 0 1 {lab=vdd}
T {2 fins at 20 nm, the gate area of 1 at 40 nm: xb's rise after sel falls releases the b side before ap falls [R26]} 300 800 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 300 860 0 0 {name=Nxbs nfin=2 l=20n}
C {devices/lab_pin.sym} 320 830 0 1 {lab=vdd}
C {devices/lab_pin.sym} 280 860 0 0 {lab=sel}
C {devices/lab_pin.sym} 320 890 0 1 {lab=xb}
C {devices/lab_pin.sym} 320 860 0 1 {lab=vdd}
C {sym/pmos_lvt.sym} 500 860 0 0 {name=Nxbe nfin=1 l=40n}
C {devices/lab_pin.sym} 520 830 0 1 {lab=vdd}
C {devices/lab_pin.sym} 480 860 0 0 {lab=en}
C {devices/lab_pin.sym} 520 890 0 1 {lab=xb}
C {devices/lab_pin.sym} 520 860 0 1 {lab=vdd}
C {sym/nmos_lvt.sym} 100 980 0 0 {name=Nxbn1 nfin=6 l=20n}
C {devices/lab_pin.sym} 120 950 0 1 {lab=xb}
C {devices/lab_pin.sym} 80 980 0 0 {lab=bp}
C {devices/lab_pin.sym} 120 1010 0 1 {lab=xb1}
C {devices/lab_pin.sym} 120 980 0 1 {lab=vss}
C {sym/nmos_lvt.sym} 100 1080 0 0 {name=Nxbn2 nfin=6 l=20n}
C {devices/lab_pin.sym} 120 1050 0 1 {lab=xb1}
C {devices/lab_pin.sym} 80 1080 0 0 {lab=sel}
C {devices/lab_pin.sym} 120 1110 0 1 {lab=xb2}
C {devices/lab_pin.sym} 120 1080 0 1 {lab=vss}
C {sym/nmos_lvt.sym} 100 1180 0 0 {name=Nxbn3 nfin=6 l=20n}
C {devices/lab_pin.sym} 120 1150 0 1 {lab=xb2}
C {devices/lab_pin.sym} 80 1180 0 0 {lab=en}
C {devices/lab_pin.sym} 120 1210 0 1 {lab=vss}
C {devices/lab_pin.sym} 120 1180 0 1 {lab=vss}
T {yp = nand2(xa, xb): 6-fin PMOS to drive stage 1 (16 + 4 fins of gate); split 4-fin stacks} 100 1300 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 100 1400 0 0 {name=Nypa nfin=6 l=20n}
C {devices/lab_pin.sym} 120 1370 0 1 {lab=vdd}
C {devices/lab_pin.sym} 80 1400 0 0 {lab=xa}
C {devices/lab_pin.sym} 120 1430 0 1 {lab=yp}
C {devices/lab_pin.sym} 120 1400 0 1 {lab=vdd}
C {sym/pmos_lvt.sym} 300 1400 0 0 {name=Nypb nfin=6 l=20n}
C {devices/lab_pin.sym} 320 1370 0 1 {lab=vdd}
C {devices/lab_pin.sym} 280 1400 0 0 {lab=xb}
C {devices/lab_pin.sym} 320 1430 0 1 {lab=yp}
C {devices/lab_pin.sym} 320 1400 0 1 {lab=vdd}
C {sym/nmos_lvt.sym} 100 1520 0 0 {name=Nyna nfin=4 l=20n}
C {devices/lab_pin.sym} 120 1490 0 1 {lab=yp}
C {devices/lab_pin.sym} 80 1520 0 0 {lab=xa}
C {devices/lab_pin.sym} 120 1550 0 1 {lab=yp1}
C {devices/lab_pin.sym} 120 1520 0 1 {lab=vss}
C {sym/nmos_lvt.sym} 100 1620 0 0 {name=Nynb nfin=4 l=20n}
C {devices/lab_pin.sym} 120 1590 0 1 {lab=yp1}
C {devices/lab_pin.sym} 80 1620 0 0 {lab=xb}
C {devices/lab_pin.sym} 120 1650 0 1 {lab=vss}
C {devices/lab_pin.sym} 120 1620 0 1 {lab=vss}
C {sym/nmos_lvt.sym} 300 1520 0 0 {name=Nync nfin=4 l=20n}
C {devices/lab_pin.sym} 320 1490 0 1 {lab=yp}
C {devices/lab_pin.sym} 280 1520 0 0 {lab=xb}
C {devices/lab_pin.sym} 320 1550 0 1 {lab=yp2}
C {devices/lab_pin.sym} 320 1520 0 1 {lab=vss}
C {sym/nmos_lvt.sym} 300 1620 0 0 {name=Nynd nfin=4 l=20n}
C {devices/lab_pin.sym} 320 1590 0 1 {lab=yp2}
C {devices/lab_pin.sym} 280 1620 0 0 {lab=xa}
C {devices/lab_pin.sym} 320 1650 0 1 {lab=vss}
C {devices/lab_pin.sym} 320 1620 0 1 {lab=vss}
T {wa = nand2(an, seln): data PMOS 4 fins, 2-high stack 4 fins} 1300 220 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 1300 320 0 0 {name=Nwap nfin=4 l=20n}
C {devices/lab_pin.sym} 1320 290 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1280 320 0 0 {lab=an}
C {devices/lab_pin.sym} 1320 350 0 1 {lab=wa}
C {devices/lab_pin.sym} 1320 320 0 1 {lab=vdd}
C {sym/pmos_lvt.sym} 1500 320 0 0 {name=Nwas nfin=1 l=40n}
C {devices/lab_pin.sym} 1520 290 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1480 320 0 0 {lab=seln}
C {devices/lab_pin.sym} 1520 350 0 1 {lab=wa}
C {devices/lab_pin.sym} 1520 320 0 1 {lab=vdd}
C {sym/nmos_lvt.sym} 1300 440 0 0 {name=Nwan1 nfin=4 l=20n}
C {devices/lab_pin.sym} 1320 410 0 1 {lab=wa}
C {devices/lab_pin.sym} 1280 440 0 0 {lab=an}
C {devices/lab_pin.sym} 1320 470 0 1 {lab=wa1}
C {devices/lab_pin.sym} 1320 440 0 1 {lab=vss}
C {sym/nmos_lvt.sym} 1300 540 0 0 {name=Nwan2 nfin=4 l=20n}
C {devices/lab_pin.sym} 1320 510 0 1 {lab=wa1}
C {devices/lab_pin.sym} 1280 540 0 0 {lab=seln}
C {devices/lab_pin.sym} 1320 570 0 1 {lab=vss}
C {devices/lab_pin.sym} 1320 540 0 1 {lab=vss}
T {wb = nand2(bn, sel): as wa but for its sel PMOS} 1300 760 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 1300 860 0 0 {name=Nwbp nfin=4 l=20n}
C {devices/lab_pin.sym} 1320 830 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1280 860 0 0 {lab=bn}
C {devices/lab_pin.sym} 1320 890 0 1 {lab=wb}
C {devices/lab_pin.sym} 1320 860 0 1 {lab=vdd}
T {as Nxbs: wb's rise after sel falls, should bn be high} 1500 800 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1500 860 0 0 {name=Nwbs nfin=2 l=20n}
C {devices/lab_pin.sym} 1520 830 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1480 860 0 0 {lab=sel}
C {devices/lab_pin.sym} 1520 890 0 1 {lab=wb}
C {devices/lab_pin.sym} 1520 860 0 1 {lab=vdd}
C {sym/nmos_lvt.sym} 1300 980 0 0 {name=Nwbn1 nfin=4 l=20n}
C {devices/lab_pin.sym} 1320 950 0 1 {lab=wb}
C {devices/lab_pin.sym} 1280 980 0 0 {lab=bn}
C {devices/lab_pin.sym} 1320 1010 0 1 {lab=wb1}
C {devices/lab_pin.sym} 1320 980 0 1 {lab=vss}
C {sym/nmos_lvt.sym} 1300 1080 0 0 {name=Nwbn2 nfin=4 l=20n}
C {devices/lab_pin.sym} 1320 1050 0 1 {lab=wb1}
C {devices/lab_pin.sym} 1280 1080 0 0 {lab=sel}
C {devices/lab_pin.sym} 1320 1110 0 1 {lab=vss}
C {devices/lab_pin.sym} 1320 1080 0 1 {lab=vss}
T {yn = nand3(wa, wb, en): 6-fin PMOS like yp; split 6-fin stacks over a shared 12-fin en device} 1300 1300 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 1300 1400 0 0 {name=Nzpa nfin=6 l=20n}
C {devices/lab_pin.sym} 1320 1370 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1280 1400 0 0 {lab=wa}
C {devices/lab_pin.sym} 1320 1430 0 1 {lab=yn}
C {devices/lab_pin.sym} 1320 1400 0 1 {lab=vdd}
C {sym/pmos_lvt.sym} 1500 1400 0 0 {name=Nzpb nfin=6 l=20n}
C {devices/lab_pin.sym} 1520 1370 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1480 1400 0 0 {lab=wb}
C {devices/lab_pin.sym} 1520 1430 0 1 {lab=yn}
C {devices/lab_pin.sym} 1520 1400 0 1 {lab=vdd}
C {sym/pmos_lvt.sym} 1700 1400 0 0 {name=Nzpe nfin=1 l=40n}
C {devices/lab_pin.sym} 1720 1370 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1680 1400 0 0 {lab=en}
C {devices/lab_pin.sym} 1720 1430 0 1 {lab=yn}
C {devices/lab_pin.sym} 1720 1400 0 1 {lab=vdd}
C {sym/nmos_lvt.sym} 1300 1520 0 0 {name=Nzna nfin=6 l=20n}
C {devices/lab_pin.sym} 1320 1490 0 1 {lab=yn}
C {devices/lab_pin.sym} 1280 1520 0 0 {lab=wa}
C {devices/lab_pin.sym} 1320 1550 0 1 {lab=yn1}
C {devices/lab_pin.sym} 1320 1520 0 1 {lab=vss}
C {sym/nmos_lvt.sym} 1300 1620 0 0 {name=Nznb nfin=6 l=20n}
C {devices/lab_pin.sym} 1320 1590 0 1 {lab=yn1}
C {devices/lab_pin.sym} 1280 1620 0 0 {lab=wb}
C {devices/lab_pin.sym} 1320 1650 0 1 {lab=yn3}
C {devices/lab_pin.sym} 1320 1620 0 1 {lab=vss}
C {sym/nmos_lvt.sym} 1500 1520 0 0 {name=Nznc nfin=6 l=20n}
C {devices/lab_pin.sym} 1520 1490 0 1 {lab=yn}
C {devices/lab_pin.sym} 1480 1520 0 0 {lab=wb}
C {devices/lab_pin.sym} 1520 1550 0 1 {lab=yn2}
C {devices/lab_pin.sym} 1520 1520 0 1 {lab=vss}
C {sym/nmos_lvt.sym} 1500 1620 0 0 {name=Nznd nfin=6 l=20n}
C {devices/lab_pin.sym} 1520 1590 0 1 {lab=yn2}
C {devices/lab_pin.sym} 1480 1620 0 0 {lab=wa}
C {devices/lab_pin.sym} 1520 1650 0 1 {lab=yn3}
C {devices/lab_pin.sym} 1520 1620 0 1 {lab=vss}
C {sym/nmos_lvt.sym} 1400 1740 0 0 {name=Nzne nfin=12 l=20n}
C {devices/lab_pin.sym} 1420 1710 0 1 {lab=yn3}
C {devices/lab_pin.sym} 1380 1740 0 0 {lab=en}
C {devices/lab_pin.sym} 1420 1770 0 1 {lab=vss}
C {devices/lab_pin.sym} 1420 1740 0 1 {lab=vss}
T {wire load on every internal net} 100 1760 0 0 0.25 0.25 {}
C {sym/cwire.sym} 140 1840 0 0 {name=Cw_seln gnd=vss}
C {devices/lab_pin.sym} 140 1830 0 0 {lab=seln}
C {sym/cwire.sym} 240 1840 0 0 {name=Cw_xa gnd=vss}
C {devices/lab_pin.sym} 240 1830 0 0 {lab=xa}
C {sym/cwire.sym} 340 1840 0 0 {name=Cw_xa1 gnd=vss}
C {devices/lab_pin.sym} 340 1830 0 0 {lab=xa1}
C {sym/cwire.sym} 440 1840 0 0 {name=Cw_xa2 gnd=vss}
C {devices/lab_pin.sym} 440 1830 0 0 {lab=xa2}
C {sym/cwire.sym} 540 1840 0 0 {name=Cw_xb gnd=vss}
C {devices/lab_pin.sym} 540 1830 0 0 {lab=xb}
C {sym/cwire.sym} 640 1840 0 0 {name=Cw_xb1 gnd=vss}
C {devices/lab_pin.sym} 640 1830 0 0 {lab=xb1}
C {sym/cwire.sym} 740 1840 0 0 {name=Cw_xb2 gnd=vss}
C {devices/lab_pin.sym} 740 1830 0 0 {lab=xb2}
C {sym/cwire.sym} 840 1840 0 0 {name=Cw_yp1 gnd=vss}
C {devices/lab_pin.sym} 840 1830 0 0 {lab=yp1}
C {sym/cwire.sym} 140 1940 0 0 {name=Cw_yp2 gnd=vss}
C {devices/lab_pin.sym} 140 1930 0 0 {lab=yp2}
C {sym/cwire.sym} 240 1940 0 0 {name=Cw_wa gnd=vss}
C {devices/lab_pin.sym} 240 1930 0 0 {lab=wa}
C {sym/cwire.sym} 340 1940 0 0 {name=Cw_wa1 gnd=vss}
C {devices/lab_pin.sym} 340 1930 0 0 {lab=wa1}
C {sym/cwire.sym} 440 1940 0 0 {name=Cw_wb gnd=vss}
C {devices/lab_pin.sym} 440 1930 0 0 {lab=wb}
C {sym/cwire.sym} 540 1940 0 0 {name=Cw_wb1 gnd=vss}
C {devices/lab_pin.sym} 540 1930 0 0 {lab=wb1}
C {sym/cwire.sym} 640 1940 0 0 {name=Cw_yn1 gnd=vss}
C {devices/lab_pin.sym} 640 1930 0 0 {lab=yn1}
C {sym/cwire.sym} 740 1940 0 0 {name=Cw_yn2 gnd=vss}
C {devices/lab_pin.sym} 740 1930 0 0 {lab=yn2}
C {sym/cwire.sym} 840 1940 0 0 {name=Cw_yn3 gnd=vss}
C {devices/lab_pin.sym} 840 1930 0 0 {lab=yn3}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_rx: reference receiver (312.5 MHz, 50 ohm, 20 ps edges)} -400 -420 0 0 0.4 0.4 {}
T {rp = not(not ref), the mux's b input; rclk = not(not ref), the sampler's clock alone; lclk = not(not ref), the logic's and the sel flop's clock} -400 -370 0 0 0.25 0.25 {}
T {rn = not(tg(ref)), the mux's complementary b input: the always-on gate stands in for rp's first inverter} -400 -340 0 0 0.25 0.25 {}
T {rp/rn leave a few ps after rclk on purpose [R11]: the replaced edge leaves the mux when the ring's own would have} -400 -310 0 0 0.25 0.25 {}
T {loads: rp and rn about 0.8 fF each; rclk the bbpd's clock (18 fins) and its wire; lclk the logic's clock tree root and route (6 fF until the flow gives it) and the sel flop; input <= 5 fF, 0.2 mW} -400 -280 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -180 0 0 {name=p1 lab=ref}
C {devices/opin.sym} -320 -140 0 0 {name=p2 lab=rp}
C {devices/opin.sym} -320 -100 0 0 {name=p3 lab=rn}
C {devices/opin.sym} -320 -60 0 0 {name=p4 lab=rclk}
C {devices/opin.sym} -320 -20 0 0 {name=p7 lab=lclk}
C {devices/iopin.sym} -320 20 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -320 60 0 0 {name=p6 lab=vss}
T {first stage: the only devices on the 50 ohm input (about 1.8 fF with the gate)} 0 -100 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 0 0 0 0 {name=Nia_p nfin=9 l=20n}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=xa}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {drives rp's, rclk's and lclk's inverters (24 fins a polarity) at fanout 2.7, the ratio of 6 fins to 16 before lclk:} 100 -8 0 0 0.2 0.2 {}
T {xa's edge, and with it rp's and rclk's delays, stay where they were} 100 12 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 100 0 0 {name=Nia_n nfin=9 l=20n}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 lab=xa}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {as Nia_p} 100 92 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 220 0 0 {name=Ntg_n nfin=2 l=56n}
C {devices/lab_pin.sym} 20 190 0 1 {name=l9 lab=ref}
C {devices/lab_pin.sym} -20 220 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 20 250 0 1 {name=l11 lab=xb}
C {devices/lab_pin.sym} 20 220 0 1 {name=l12 lab=vss}
T {always-on gate; l=56n sets its delay to Nia's: rn within 0.35 ps of rp at every corner} 100 212 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 320 0 0 {name=Ntg_p nfin=2 l=56n}
C {devices/lab_pin.sym} 20 290 0 1 {name=l13 lab=xb}
C {devices/lab_pin.sym} -20 320 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 20 350 0 1 {name=l15 lab=ref}
C {devices/lab_pin.sym} 20 320 0 1 {name=l16 lab=vdd}
T {always-on gate, as Ntg_n} 100 312 0 0 0.2 0.2 {}
T {outputs} 0 420 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 0 520 0 0 {name=Nrp_p nfin=2 l=20n}
C {devices/lab_pin.sym} 20 490 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 520 0 0 {name=l18 lab=xa}
C {devices/lab_pin.sym} 20 550 0 1 {name=l19 lab=rp}
C {devices/lab_pin.sym} 20 520 0 1 {name=l20 lab=vdd}
T {2 fins into the mux's b input: rp's edge slowed so that the b path's delay matches the a path's [R11]} 100 504 0 0 0.2 0.2 {}
T {(4 fins: the replaced edge 4 ps early at tt, 3 fins: 3 ps early, 1 fin: 4 ps late)} 100 524 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 620 0 0 {name=Nrp_n nfin=2 l=20n}
C {devices/lab_pin.sym} 20 590 0 1 {name=l21 lab=rp}
C {devices/lab_pin.sym} -20 620 0 0 {name=l22 lab=xa}
C {devices/lab_pin.sym} 20 650 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 620 0 1 {name=l24 lab=vss}
T {as Nrp_p} 100 612 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 740 0 0 {name=Nrn_p nfin=2 l=20n}
C {devices/lab_pin.sym} 20 710 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 740 0 0 {name=l26 lab=xb}
C {devices/lab_pin.sym} 20 770 0 1 {name=l27 lab=rn}
C {devices/lab_pin.sym} 20 740 0 1 {name=l28 lab=vdd}
T {the same load as rp: the same inverter} 100 732 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 840 0 0 {name=Nrn_n nfin=2 l=20n}
C {devices/lab_pin.sym} 20 810 0 1 {name=l29 lab=rn}
C {devices/lab_pin.sym} -20 840 0 0 {name=l30 lab=xb}
C {devices/lab_pin.sym} 20 870 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 840 0 1 {name=l32 lab=vss}
T {as Nrn_p} 100 832 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 960 0 0 {name=Nrc_p nfin=14 l=20n}
C {devices/lab_pin.sym} 20 930 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 960 0 0 {name=l34 lab=xa}
C {devices/lab_pin.sym} 20 990 0 1 {name=l35 lab=rclk}
C {devices/lab_pin.sym} 20 960 0 1 {name=l36 lab=vdd}
T {rclk's load (bbpd clock 18 fins + wire, nothing of the logic): 14 fins give the sharp edge (about 2.5 ps) on which the sampler's aperture is set;} 100 944 0 0 0.2 0.2 {}
T {rp follows it by the a path's excess} 100 964 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 1060 0 0 {name=Nrc_n nfin=14 l=20n}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l37 lab=rclk}
C {devices/lab_pin.sym} -20 1060 0 0 {name=l38 lab=xa}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 1060 0 1 {name=l40 lab=vss}
T {as Nrc_p} 100 1052 0 0 0.2 0.2 {}
T {weak cross-coupled pair on rp/rn: pulls their crossings together} 0 1160 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 0 1260 0 0 {name=Nxp_p nfin=1 l=40n}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -20 1260 0 0 {name=l42 lab=rn}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l43 lab=rp}
C {devices/lab_pin.sym} 20 1260 0 1 {name=l44 lab=vdd}
T {long and 1 fin: aligns without slowing rp} 100 1252 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 1360 0 0 {name=Nxp_n nfin=1 l=40n}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l45 lab=rp}
C {devices/lab_pin.sym} -20 1360 0 0 {name=l46 lab=rn}
C {devices/lab_pin.sym} 20 1390 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 1360 0 1 {name=l48 lab=vss}
T {as Nxp_p} 100 1352 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 1480 0 0 {name=Nxn_p nfin=1 l=40n}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 1480 0 0 {name=l50 lab=rp}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l51 lab=rn}
C {devices/lab_pin.sym} 20 1480 0 1 {name=l52 lab=vdd}
T {as Nxp_p} 100 1472 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 1580 0 0 {name=Nxn_n nfin=1 l=40n}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l53 lab=rn}
C {devices/lab_pin.sym} -20 1580 0 0 {name=l54 lab=rp}
C {devices/lab_pin.sym} 20 1610 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 1580 0 1 {name=l56 lab=vss}
T {as Nxp_p} 100 1572 0 0 0.2 0.2 {}
T {logic clock: its own inverter on xa, so the logic's load never moves rclk} 0 1680 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 0 1780 0 0 {name=Nlc_p nfin=8 l=20n}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} -20 1780 0 0 {name=l60 lab=xa}
C {devices/lab_pin.sym} 20 1810 0 1 {name=l61 lab=lclk}
C {devices/lab_pin.sym} 20 1780 0 1 {name=l62 lab=vdd}
T {lclk's load (clock tree root and route 6 fF, sel flop, wire): 8 fins give an edge of about 13 ps (19 at ss), ample for a 312.5 MHz} 100 1764 0 0 0.2 0.2 {}
T {logic clock, and add a third to xa's load (Nia grows with it)} 100 1784 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 1880 0 0 {name=Nlc_n nfin=8 l=20n}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l63 lab=lclk}
C {devices/lab_pin.sym} -20 1880 0 0 {name=l64 lab=xa}
C {devices/lab_pin.sym} 20 1910 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 20 1880 0 1 {name=l66 lab=vss}
T {as Nlc_p} 100 1872 0 0 0.2 0.2 {}
T {wire load on every internal net} -400 1980 0 0 0.25 0.25 {}
C {sym/cwire.sym} -300 2060 0 0 {name=Cw_xa gnd=vss}
C {devices/lab_pin.sym} -300 2050 0 0 {name=l57 lab=xa}
C {sym/cwire.sym} -200 2060 0 0 {name=Cw_xb gnd=vss}
C {devices/lab_pin.sym} -200 2050 0 0 {name=l58 lab=xb}

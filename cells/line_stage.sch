v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {line_stage: one delay stage of the ring (inverting: op falls when ip rises)} -400 -420 0 0 0.4 0.4 {}
T {two inverters (ip->op, in->on) with cross-coupled keepers over a shared tail tl that starves the falling edges lightly} -400 -370 0 0 0.25 0.25 {}
T {tuning load: a PMOS from each output to a small C, gate at vti: loads the top of the swing, less as vti rises (vtp: 1/10)} -400 -340 0 0 0.25 0.25 {}
T {band bank: a bit at 1 switches its C in (larger code, slower); binary weights, monotonic; 5.0 fF fixed sets band 0} -400 -310 0 0 0.25 0.25 {}
T {inverters at minimum length for speed; the tail devices, which carry its flicker, are long} -400 -280 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=ip}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=in}
C {devices/opin.sym} -320 -120 0 0 {name=p3 lab=op}
C {devices/opin.sym} -320 -80 0 0 {name=p4 lab=on}
C {devices/ipin.sym} -300 -40 0 0 {name=p5 lab=vti}
C {devices/ipin.sym} -300 0 0 0 {name=p6 lab=vtp}
C {devices/ipin.sym} -300 40 0 0 {name=p7 lab=b0}
C {devices/ipin.sym} -300 80 0 0 {name=p8 lab=b1}
C {devices/ipin.sym} -300 120 0 0 {name=p9 lab=b2}
C {devices/ipin.sym} -300 160 0 0 {name=p10 lab=b3}
C {devices/ipin.sym} -300 200 0 0 {name=p11 lab=nbias}
C {devices/iopin.sym} -320 240 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -320 280 0 0 {name=p13 lab=vss}
T {inverters: 16 fins so that the tail, not the inverter, sets the falling edge} 0 -100 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 0 0 0 0 {name=Nip nfin=16 l=20n}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ip}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=op}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sym/nmos_lvt.sym} 0 100 0 0 {name=Nin nfin=16 l=20n}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 lab=op}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=ip}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=tl}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
C {sym/pmos_lvt.sym} 300 0 0 0 {name=Nipn nfin=16 l=20n}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=on}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=vdd}
C {sym/nmos_lvt.sym} 300 100 0 0 {name=Ninn nfin=16 l=20n}
C {devices/lab_pin.sym} 320 70 0 1 {name=l13 lab=on}
C {devices/lab_pin.sym} 280 100 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 320 130 0 1 {name=l15 lab=tl}
C {devices/lab_pin.sym} 320 100 0 1 {name=l16 lab=vss}
T {keepers: a quarter of the inverter, enough to hold op and on complementary} 0 200 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 0 300 0 0 {name=Nkp nfin=4 l=20n}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=on}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 lab=op}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=vdd}
C {sym/nmos_lvt.sym} 0 400 0 0 {name=Nkn nfin=4 l=20n}
C {devices/lab_pin.sym} 20 370 0 1 {name=l21 lab=op}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 lab=on}
C {devices/lab_pin.sym} 20 430 0 1 {name=l23 lab=tl}
C {devices/lab_pin.sym} 20 400 0 1 {name=l24 lab=vss}
C {sym/pmos_lvt.sym} 300 300 0 0 {name=Nkpn nfin=4 l=20n}
C {devices/lab_pin.sym} 320 270 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 280 300 0 0 {name=l26 lab=op}
C {devices/lab_pin.sym} 320 330 0 1 {name=l27 lab=on}
C {devices/lab_pin.sym} 320 300 0 1 {name=l28 lab=vdd}
C {sym/nmos_lvt.sym} 300 400 0 0 {name=Nknn nfin=4 l=20n}
C {devices/lab_pin.sym} 320 370 0 1 {name=l29 lab=on}
C {devices/lab_pin.sym} 280 400 0 0 {name=l30 lab=op}
C {devices/lab_pin.sym} 320 430 0 1 {name=l31 lab=tl}
C {devices/lab_pin.sym} 320 400 0 1 {name=l32 lab=vss}
T {tail: a mirror of nbias, an always-on long device and the vti and vtp NMOS} 0 500 0 0 0.25 0.25 {}
C {sym/nmos_lvt.sym} 0 600 0 0 {name=Nfix nfin=2 l=40n}
C {devices/lab_pin.sym} 20 570 0 1 {name=l33 lab=tl}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 lab=nbias}
C {devices/lab_pin.sym} 20 630 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 lab=vss}
T {fixed part: 1 x the bias reference (20 uA); 2 fins: a bias seed moved the slowest band 6.5 % at ff, 17 % with 8} 100 592 0 0 0.2 0.2 {}
C {sym/nmos_slvt.sym} 0 720 0 0 {name=Nraw nfin=42 l=1.2u}
C {devices/lab_pin.sym} 20 690 0 1 {name=l37 lab=tl}
C {devices/lab_pin.sym} -20 720 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 20 750 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 720 0 1 {name=l40 lab=vss}
T {always-on part, most of the edge current: large overdrive, so 12 mV moves it little; long for low flicker} 100 704 0 0 0.2 0.2 {}
T {(nbias alone: integral span 12 % at ss, 45 % at ff)} 100 724 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 840 0 0 {name=Nvti nfin=3 l=300n}
C {devices/lab_pin.sym} 20 810 0 1 {name=l41 lab=tl}
C {devices/lab_pin.sym} -20 840 0 0 {name=l42 lab=vti}
C {devices/lab_pin.sym} 20 870 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 840 0 1 {name=l44 lab=vss}
T {tuning, weak: the top taps' share of the gain; 3 fins at L = 300 nm, the W/L of 10 fins at 1 um at a tenth of its gate area:} 100 824 0 0 0.2 0.2 {}
T {tl's rise at each start kicked vti 6 mV through lpf_int's 0.1 pF, now 0.7 mV} 100 844 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 960 0 0 {name=Nvtp nfin=1 l=1u}
C {devices/lab_pin.sym} 20 930 0 1 {name=l45 lab=tl}
C {devices/lab_pin.sym} -20 960 0 0 {name=l46 lab=vtp}
C {devices/lab_pin.sym} 20 990 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 960 0 1 {name=l48 lab=vss}
T {vtp's: 1/10 of the first cut's vti device (its kick on vtp is a tenth, into lpf_prop)} 100 952 0 0 0.2 0.2 {}
T {tuning loads, vti: 10 fins, L = 150 nm (gain within 1.3 x its mean over each band), 0.45 fF} 0 1060 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 0 1160 0 0 {name=Nqip nfin=10 l=150n}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l49 lab=op}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l50 lab=vti}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l51 lab=cip}
C {devices/lab_pin.sym} 20 1160 0 1 {name=l52 lab=vdd}
C {sym/cap.sym} 120 1260 0 0 {name=Cqip value=0.45f}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l53 lab=cip}
C {devices/lab_pin.sym} 120 1290 0 1 {name=l54 lab=vss}
C {sym/pmos_lvt.sym} 300 1160 0 0 {name=Nqin nfin=10 l=150n}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l55 lab=on}
C {devices/lab_pin.sym} 280 1160 0 0 {name=l56 lab=vti}
C {devices/lab_pin.sym} 320 1190 0 1 {name=l57 lab=cin}
C {devices/lab_pin.sym} 320 1160 0 1 {name=l58 lab=vdd}
C {sym/cap.sym} 420 1260 0 0 {name=Cqin value=0.45f}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l59 lab=cin}
C {devices/lab_pin.sym} 420 1290 0 1 {name=l60 lab=vss}
T {tuning loads, vtp: 1/10 of the vti loads} 0 1360 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 0 1460 0 0 {name=Nqpp nfin=1 l=150n}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l61 lab=op}
C {devices/lab_pin.sym} -20 1460 0 0 {name=l62 lab=vtp}
C {devices/lab_pin.sym} 20 1490 0 1 {name=l63 lab=cpp}
C {devices/lab_pin.sym} 20 1460 0 1 {name=l64 lab=vdd}
C {sym/cap.sym} 120 1560 0 0 {name=Cqpp value=0.045f}
C {devices/lab_pin.sym} 120 1530 0 1 {name=l65 lab=cpp}
C {devices/lab_pin.sym} 120 1590 0 1 {name=l66 lab=vss}
C {sym/pmos_lvt.sym} 300 1460 0 0 {name=Nqpn nfin=1 l=150n}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l67 lab=on}
C {devices/lab_pin.sym} 280 1460 0 0 {name=l68 lab=vtp}
C {devices/lab_pin.sym} 320 1490 0 1 {name=l69 lab=cpn}
C {devices/lab_pin.sym} 320 1460 0 1 {name=l70 lab=vdd}
C {sym/cap.sym} 420 1560 0 0 {name=Cqpn value=0.045f}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l71 lab=cpn}
C {devices/lab_pin.sym} 420 1590 0 1 {name=l72 lab=vss}
T {fixed load: sets band 0; 5.0 fF, not 5.6, for 5.2 GHz at ss with the wire load doubled (the band bits' off nodes carry it)} 0 1660 0 0 0.25 0.25 {}
C {sym/cap.sym} 20 1760 0 0 {name=Cfp value=5.0f}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l73 lab=op}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l74 lab=vss}
C {sym/cap.sym} 320 1760 0 0 {name=Cfn value=5.0f}
C {devices/lab_pin.sym} 320 1730 0 1 {name=l75 lab=on}
C {devices/lab_pin.sym} 320 1790 0 1 {name=l76 lab=vss}
T {band bank: unit 1.7 fF, switches scaled with their C (on-resistance x C constant); p side left, n side right} 1000 -100 0 0 0.25 0.25 {}
C {sym/cap.sym} 1020 0 0 0 {name=Cb0p value=1.7f}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l77 lab=op}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l78 lab=x0p}
C {sym/nmos_lvt.sym} 1000 100 0 0 {name=Ns0p nfin=2 l=20n}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l79 lab=x0p}
C {devices/lab_pin.sym} 980 100 0 0 {name=l80 lab=b0}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l82 lab=vss}
C {sym/cap.sym} 1220 0 0 0 {name=Cb1p value=3.4f}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l83 lab=op}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l84 lab=x1p}
C {sym/nmos_lvt.sym} 1200 100 0 0 {name=Ns1p nfin=4 l=20n}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l85 lab=x1p}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l86 lab=b1}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l88 lab=vss}
C {sym/cap.sym} 1420 0 0 0 {name=Cb2p value=6.8f}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l89 lab=op}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l90 lab=x2p}
C {sym/nmos_lvt.sym} 1400 100 0 0 {name=Ns2p nfin=8 l=20n}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l91 lab=x2p}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l92 lab=b2}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l94 lab=vss}
C {sym/cap.sym} 1620 0 0 0 {name=Cb3p value=13.6f}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l95 lab=op}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l96 lab=x3p}
C {sym/nmos_lvt.sym} 1600 100 0 0 {name=Ns3p nfin=16 l=20n}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l97 lab=x3p}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l98 lab=b3}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l100 lab=vss}
C {sym/cap.sym} 1020 260 0 0 {name=Cb0n value=1.7f}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l101 lab=on}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l102 lab=x0n}
C {sym/nmos_lvt.sym} 1000 360 0 0 {name=Ns0n nfin=2 l=20n}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l103 lab=x0n}
C {devices/lab_pin.sym} 980 360 0 0 {name=l104 lab=b0}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l106 lab=vss}
C {sym/cap.sym} 1220 260 0 0 {name=Cb1n value=3.4f}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l107 lab=on}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l108 lab=x1n}
C {sym/nmos_lvt.sym} 1200 360 0 0 {name=Ns1n nfin=4 l=20n}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l109 lab=x1n}
C {devices/lab_pin.sym} 1180 360 0 0 {name=l110 lab=b1}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1220 360 0 1 {name=l112 lab=vss}
C {sym/cap.sym} 1420 260 0 0 {name=Cb2n value=6.8f}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l113 lab=on}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l114 lab=x2n}
C {sym/nmos_lvt.sym} 1400 360 0 0 {name=Ns2n nfin=8 l=20n}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l115 lab=x2n}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l116 lab=b2}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l118 lab=vss}
C {sym/cap.sym} 1620 260 0 0 {name=Cb3n value=13.6f}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l119 lab=on}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l120 lab=x3n}
C {sym/nmos_lvt.sym} 1600 360 0 0 {name=Ns3n nfin=16 l=20n}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l121 lab=x3n}
C {devices/lab_pin.sym} 1580 360 0 0 {name=l122 lab=b3}
C {devices/lab_pin.sym} 1620 390 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1620 360 0 1 {name=l124 lab=vss}
T {wire load on every internal net} 1000 500 0 0 0.25 0.25 {}
C {sym/cwire.sym} 1040 580 0 0 {name=Cw_tl gnd=vss}
C {devices/lab_pin.sym} 1040 570 0 0 {name=l125 lab=tl}
C {sym/cwire.sym} 1140 580 0 0 {name=Cw_cip gnd=vss}
C {devices/lab_pin.sym} 1140 570 0 0 {name=l126 lab=cip}
C {sym/cwire.sym} 1240 580 0 0 {name=Cw_cin gnd=vss}
C {devices/lab_pin.sym} 1240 570 0 0 {name=l127 lab=cin}
C {sym/cwire.sym} 1340 580 0 0 {name=Cw_cpp gnd=vss}
C {devices/lab_pin.sym} 1340 570 0 0 {name=l128 lab=cpp}
C {sym/cwire.sym} 1440 580 0 0 {name=Cw_cpn gnd=vss}
C {devices/lab_pin.sym} 1440 570 0 0 {name=l129 lab=cpn}
C {sym/cwire.sym} 1040 680 0 0 {name=Cw_x0p gnd=vss}
C {devices/lab_pin.sym} 1040 670 0 0 {name=l130 lab=x0p}
C {sym/cwire.sym} 1140 680 0 0 {name=Cw_x1p gnd=vss}
C {devices/lab_pin.sym} 1140 670 0 0 {name=l131 lab=x1p}
C {sym/cwire.sym} 1240 680 0 0 {name=Cw_x2p gnd=vss}
C {devices/lab_pin.sym} 1240 670 0 0 {name=l132 lab=x2p}
C {sym/cwire.sym} 1340 680 0 0 {name=Cw_x3p gnd=vss}
C {devices/lab_pin.sym} 1340 670 0 0 {name=l133 lab=x3p}
C {sym/cwire.sym} 1040 780 0 0 {name=Cw_x0n gnd=vss}
C {devices/lab_pin.sym} 1040 770 0 0 {name=l134 lab=x0n}
C {sym/cwire.sym} 1140 780 0 0 {name=Cw_x1n gnd=vss}
C {devices/lab_pin.sym} 1140 770 0 0 {name=l135 lab=x1n}
C {sym/cwire.sym} 1240 780 0 0 {name=Cw_x2n gnd=vss}
C {devices/lab_pin.sym} 1240 770 0 0 {name=l136 lab=x2n}
C {sym/cwire.sym} 1340 780 0 0 {name=Cw_x3n gnd=vss}
C {devices/lab_pin.sym} 1340 770 0 0 {name=l137 lab=x3n}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf: output buffer, two tapered inverter chains (1 : 3 : 10 : 40 fins) into the serializer (20 fF a side)} -400 -360 0 0 0.4 0.4 {}
T {ip = s2.op, in = s2.on; op follows ip, on follows in (four inversions a side)} -400 -310 0 0 0.25 0.25 {}
T {the ring swings about 0.15 to 0.70 V: cross-coupled pairs after stages 1 and 2 switch both sides at the inputs' crossing} -400 -280 0 0 0.25 0.25 {}
T {budget: duty 50 +- 2 %, 20-80 % edges <= 15 ps into 20 fF, 0.8 mW at 5 GHz tt; 1 fin is about 0.06 fF of gate and 40 uA (tt)} -400 -250 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -160 0 0 {name=p1 lab=ip}
C {devices/ipin.sym} -300 -120 0 0 {name=p2 lab=in}
C {devices/opin.sym} -320 -80 0 0 {name=p3 lab=op}
C {devices/opin.sym} -320 -40 0 0 {name=p4 lab=on}
C {devices/iopin.sym} -320 0 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -320 40 0 0 {name=p6 lab=vss}
T {side p: ip -> p1 -> p2 -> p3 -> op} 0 -100 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 0 0 0 0 {name=Np1p nfin=1 l=20n}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ip}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=p1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1 fin: the ring sees 2 fins, as small as it gets} 100 -8 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 100 0 0 {name=Np1n nfin=1 l=20n}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 lab=p1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=ip}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {1 fin: light load on the ring's stage 2} 100 92 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 220 0 0 {name=Np2p nfin=3 l=20n}
C {devices/lab_pin.sym} 20 190 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l10 lab=p1}
C {devices/lab_pin.sym} 20 250 0 1 {name=l11 lab=p2}
C {devices/lab_pin.sym} 20 220 0 1 {name=l12 lab=vdd}
T {taper x3} 100 212 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 320 0 0 {name=Np2n nfin=3 l=20n}
C {devices/lab_pin.sym} 20 290 0 1 {name=l13 lab=p2}
C {devices/lab_pin.sym} -20 320 0 0 {name=l14 lab=p1}
C {devices/lab_pin.sym} 20 350 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l16 lab=vss}
T {taper x3} 100 312 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 440 0 0 {name=Np3p nfin=10 l=20n}
C {devices/lab_pin.sym} 20 410 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 440 0 0 {name=l18 lab=p2}
C {devices/lab_pin.sym} 20 470 0 1 {name=l19 lab=p3}
C {devices/lab_pin.sym} 20 440 0 1 {name=l20 lab=vdd}
T {taper x3.3} 100 432 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 540 0 0 {name=Np3n nfin=10 l=20n}
C {devices/lab_pin.sym} 20 510 0 1 {name=l21 lab=p3}
C {devices/lab_pin.sym} -20 540 0 0 {name=l22 lab=p2}
C {devices/lab_pin.sym} 20 570 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 540 0 1 {name=l24 lab=vss}
T {taper x3.3} 100 532 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 660 0 0 {name=Np4p nfin=40 l=20n}
C {devices/lab_pin.sym} 20 630 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 660 0 0 {name=l26 lab=p3}
C {devices/lab_pin.sym} 20 690 0 1 {name=l27 lab=op}
C {devices/lab_pin.sym} 20 660 0 1 {name=l28 lab=vdd}
T {taper x4; 20-80 % edge into 20 fF: 14 ps at ss} 100 652 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 760 0 0 {name=Np4n nfin=40 l=20n}
C {devices/lab_pin.sym} 20 730 0 1 {name=l29 lab=op}
C {devices/lab_pin.sym} -20 760 0 0 {name=l30 lab=p3}
C {devices/lab_pin.sym} 20 790 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 760 0 1 {name=l32 lab=vss}
T {taper x4; 20-80 % edge into 20 fF: 14 ps at ss} 100 752 0 0 0.2 0.2 {}
T {side n: in -> n1 -> n2 -> n3 -> on (the same chain)} 900 -100 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 900 0 0 0 {name=Nn1p nfin=1 l=20n}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l34 lab=in}
C {devices/lab_pin.sym} 920 30 0 1 {name=l35 lab=n1}
C {devices/lab_pin.sym} 920 0 0 1 {name=l36 lab=vdd}
T {as Np1p} 1000 -8 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 900 100 0 0 {name=Nn1n nfin=1 l=20n}
C {devices/lab_pin.sym} 920 70 0 1 {name=l37 lab=n1}
C {devices/lab_pin.sym} 880 100 0 0 {name=l38 lab=in}
C {devices/lab_pin.sym} 920 130 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 920 100 0 1 {name=l40 lab=vss}
T {as Np1n} 1000 92 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 900 220 0 0 {name=Nn2p nfin=3 l=20n}
C {devices/lab_pin.sym} 920 190 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 880 220 0 0 {name=l42 lab=n1}
C {devices/lab_pin.sym} 920 250 0 1 {name=l43 lab=n2}
C {devices/lab_pin.sym} 920 220 0 1 {name=l44 lab=vdd}
T {as Np2p} 1000 212 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 900 320 0 0 {name=Nn2n nfin=3 l=20n}
C {devices/lab_pin.sym} 920 290 0 1 {name=l45 lab=n2}
C {devices/lab_pin.sym} 880 320 0 0 {name=l46 lab=n1}
C {devices/lab_pin.sym} 920 350 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 320 0 1 {name=l48 lab=vss}
T {as Np2n} 1000 312 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 900 440 0 0 {name=Nn3p nfin=10 l=20n}
C {devices/lab_pin.sym} 920 410 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 880 440 0 0 {name=l50 lab=n2}
C {devices/lab_pin.sym} 920 470 0 1 {name=l51 lab=n3}
C {devices/lab_pin.sym} 920 440 0 1 {name=l52 lab=vdd}
T {as Np3p} 1000 432 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 900 540 0 0 {name=Nn3n nfin=10 l=20n}
C {devices/lab_pin.sym} 920 510 0 1 {name=l53 lab=n3}
C {devices/lab_pin.sym} 880 540 0 0 {name=l54 lab=n2}
C {devices/lab_pin.sym} 920 570 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 920 540 0 1 {name=l56 lab=vss}
T {as Np3n} 1000 532 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 900 660 0 0 {name=Nn4p nfin=40 l=20n}
C {devices/lab_pin.sym} 920 630 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 880 660 0 0 {name=l58 lab=n3}
C {devices/lab_pin.sym} 920 690 0 1 {name=l59 lab=on}
C {devices/lab_pin.sym} 920 660 0 1 {name=l60 lab=vdd}
T {as Np4p} 1000 652 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 900 760 0 0 {name=Nn4n nfin=40 l=20n}
C {devices/lab_pin.sym} 920 730 0 1 {name=l61 lab=on}
C {devices/lab_pin.sym} 880 760 0 0 {name=l62 lab=n3}
C {devices/lab_pin.sym} 920 790 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 920 760 0 1 {name=l64 lab=vss}
T {as Np4n} 1000 752 0 0 0.2 0.2 {}
T {cross-coupled pair on the outputs: aligns the crossings, small enough to keep each edge in budget} 1800 -100 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 1800 0 0 0 {name=Nxpp nfin=10 l=20n}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l66 lab=on}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l67 lab=op}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l68 lab=vdd}
T {1/4 of the last stage} 1900 -8 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1800 100 0 0 {name=Nxpn nfin=10 l=20n}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l69 lab=op}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l70 lab=on}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l72 lab=vss}
T {1/4 of the last stage} 1900 92 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1800 220 0 0 {name=Nxnp nfin=10 l=20n}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l74 lab=op}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l75 lab=on}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l76 lab=vdd}
T {1/4 of the last stage} 1900 212 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1800 320 0 0 {name=Nxnn nfin=10 l=20n}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l77 lab=on}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l78 lab=op}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1820 320 0 1 {name=l80 lab=vss}
T {1/4 of the last stage} 1900 312 0 0 0.2 0.2 {}
T {cross-coupled pairs between the sides: at p1/n1 as strong as the first stage; 2 fins at p2/n2 clean up the rest} 1800 400 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 1800 500 0 0 {name=Nx1pp nfin=1 l=20n}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l82 lab=n1}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l83 lab=p1}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l84 lab=vdd}
T {as strong as the first inverter: the pair sets the switching time} 1900 492 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1800 600 0 0 {name=Nx1pn nfin=1 l=20n}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l85 lab=p1}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l86 lab=n1}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l88 lab=vss}
T {as Nx1pp} 1900 592 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1800 720 0 0 {name=Nx1np nfin=1 l=20n}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1780 720 0 0 {name=l90 lab=p1}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l91 lab=n1}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l92 lab=vdd}
T {as Nx1pp} 1900 712 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1800 820 0 0 {name=Nx1nn nfin=1 l=20n}
C {devices/lab_pin.sym} 1820 790 0 1 {name=l93 lab=n1}
C {devices/lab_pin.sym} 1780 820 0 0 {name=l94 lab=p1}
C {devices/lab_pin.sym} 1820 850 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1820 820 0 1 {name=l96 lab=vss}
T {as Nx1pp} 1900 812 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1800 940 0 0 {name=Nx2pp nfin=2 l=20n}
C {devices/lab_pin.sym} 1820 910 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1780 940 0 0 {name=l98 lab=n2}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l99 lab=p2}
C {devices/lab_pin.sym} 1820 940 0 1 {name=l100 lab=vdd}
T {2/3 of the second stage: aligns what the first pair leaves} 1900 932 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1800 1040 0 0 {name=Nx2pn nfin=2 l=20n}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l101 lab=p2}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l102 lab=n2}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l104 lab=vss}
T {as Nx2pp} 1900 1032 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1800 1160 0 0 {name=Nx2np nfin=2 l=20n}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1780 1160 0 0 {name=l106 lab=p2}
C {devices/lab_pin.sym} 1820 1190 0 1 {name=l107 lab=n2}
C {devices/lab_pin.sym} 1820 1160 0 1 {name=l108 lab=vdd}
T {as Nx2pp} 1900 1152 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1800 1260 0 0 {name=Nx2nn nfin=2 l=20n}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l109 lab=n2}
C {devices/lab_pin.sym} 1780 1260 0 0 {name=l110 lab=p2}
C {devices/lab_pin.sym} 1820 1290 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1820 1260 0 1 {name=l112 lab=vss}
T {as Nx2pp} 1900 1252 0 0 0.2 0.2 {}
T {wire load on every internal net} -400 900 0 0 0.25 0.25 {}
C {sym/cwire.sym} -300 980 0 0 {name=Cw_p1 gnd=vss}
C {devices/lab_pin.sym} -300 970 0 0 {name=l113 lab=p1}
C {sym/cwire.sym} -200 980 0 0 {name=Cw_p2 gnd=vss}
C {devices/lab_pin.sym} -200 970 0 0 {name=l114 lab=p2}
C {sym/cwire.sym} -100 980 0 0 {name=Cw_p3 gnd=vss}
C {devices/lab_pin.sym} -100 970 0 0 {name=l115 lab=p3}
C {sym/cwire.sym} 0 980 0 0 {name=Cw_n1 gnd=vss}
C {devices/lab_pin.sym} 0 970 0 0 {name=l116 lab=n1}
C {sym/cwire.sym} 100 980 0 0 {name=Cw_n2 gnd=vss}
C {devices/lab_pin.sym} 100 970 0 0 {name=l117 lab=n2}
C {sym/cwire.sym} 200 980 0 0 {name=Cw_n3 gnd=vss}
C {devices/lab_pin.sym} 200 970 0 0 {name=l118 lab=n3}

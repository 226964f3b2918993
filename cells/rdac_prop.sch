v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rdac_prop: proportional RDAC, a 32-tap string over a narrow window about mid-supply, split at its centre} -400 -420 0 0 0.4 0.4 {}
T {vss - Rb - p0 - Ru - p1 ... p31 - Rt - vdd, Rb = Rt = 97 Ru: tap j = vdd (97 + j)/225, 3.1 mV a tap at 0.7 V} -400 -370 0 0 0.25 0.25 {}
T {one-hot up_k connects tap 16 + k to oup, one-hot dn_k tap 15 - k to odn (k = kp; kp = 0 still steps one tap [R9])} -400 -340 0 0 0.25 0.25 {}
T {every tap within 0.43 to 0.57 vdd, at least 0.29 V below vdd: an NMOS gated by the select passes it (32 transistors, not 128)} -400 -310 0 0 0.25 0.25 {}
T {Thevenin at the centre 56 Ru = 3.4 kohm sets lpf_prop's pole for the supply; a change of kp sees about 0.5 kohm} -400 -280 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=up0,up1,up2,up3,up4,up5,up6,up7,up8,up9,up10,up11,up12,up13,up14,up15}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=dn0,dn1,dn2,dn3,dn4,dn5,dn6,dn7,dn8,dn9,dn10,dn11,dn12,dn13,dn14,dn15}
C {devices/opin.sym} -320 -120 0 0 {name=p3 lab=oup}
C {devices/opin.sym} -320 -80 0 0 {name=p4 lab=odn}
C {devices/iopin.sym} -320 -40 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -320 0 0 0 {name=p6 lab=vss}
T {string (each symbol below stands for the devices its name lists)} 0 -100 0 0 0.25 0.25 {}
C {sym/res.sym} 0 0 0 0 {name=Rb value=5820}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=p0}
T {97 Ru: sets the window's bottom at 0.431 vdd} 100 -8 0 0 0.2 0.2 {}
C {sym/res.sym} 0 120 0 0 {name=Ru0,Ru1,Ru2,Ru3,Ru4,Ru5,Ru6,Ru7,Ru8,Ru9,Ru10,Ru11,Ru12,Ru13,Ru14,Ru15,Ru16,Ru17,Ru18,Ru19,Ru20,Ru21,Ru22,Ru23,Ru24,Ru25,Ru26,Ru27,Ru28,Ru29,Ru30 value=60}
C {devices/lab_pin.sym} 0 90 0 1 {name=l3 lab=p0,p1,p2,p3,p4,p5,p6,p7,p8,p9,p10,p11,p12,p13,p14,p15,p16,p17,p18,p19,p20,p21,p22,p23,p24,p25,p26,p27,p28,p29,p30}
C {devices/lab_pin.sym} 0 150 0 1 {name=l4 lab=p1,p2,p3,p4,p5,p6,p7,p8,p9,p10,p11,p12,p13,p14,p15,p16,p17,p18,p19,p20,p21,p22,p23,p24,p25,p26,p27,p28,p29,p30,p31}
T {unit, 31 of them: 3.1 mV a tap at 0.7 V, 52 uA in the string (13.5 kohm at tt)} 100 112 0 0 0.2 0.2 {}
C {sym/res.sym} 0 240 0 0 {name=Rt value=5820}
C {devices/lab_pin.sym} 0 210 0 1 {name=l5 lab=p31}
C {devices/lab_pin.sym} 0 270 0 1 {name=l6 lab=vdd}
T {97 Ru: sets the window's top at 0.569 vdd} 100 232 0 0 0.2 0.2 {}
T {upper half: tap 16 + k to oup (0.50 to 0.57 vdd: the NMOS sees the least gate drive here)} 0 340 0 0 0.25 0.25 {}
C {sym/nmos_lvt.sym} 0 440 0 0 {name=Nup0,Nup1,Nup2,Nup3,Nup4,Nup5,Nup6,Nup7,Nup8,Nup9,Nup10,Nup11,Nup12,Nup13,Nup14,Nup15 nfin=48 l=20n}
C {devices/lab_pin.sym} 20 410 0 1 {name=l7 lab=p16,p17,p18,p19,p20,p21,p22,p23,p24,p25,p26,p27,p28,p29,p30,p31}
C {devices/lab_pin.sym} -20 440 0 0 {name=l8 lab=up0,up1,up2,up3,up4,up5,up6,up7,up8,up9,up10,up11,up12,up13,up14,up15}
C {devices/lab_pin.sym} 20 470 0 1 {name=l9 lab=oup}
C {devices/lab_pin.sym} 20 440 0 1 {name=l10 lab=vss}
T {48 fins: 0.45 kohm at 0.57 vdd (tt), under the 0.5 kohm between taps} 100 492 0 0 0.2 0.2 {}
T {lower half: tap 15 - k to odn (0.43 to 0.50 vdd)} 0 560 0 0 0.25 0.25 {}
C {sym/nmos_lvt.sym} 0 660 0 0 {name=Ndn0,Ndn1,Ndn2,Ndn3,Ndn4,Ndn5,Ndn6,Ndn7,Ndn8,Ndn9,Ndn10,Ndn11,Ndn12,Ndn13,Ndn14,Ndn15 nfin=36 l=20n}
C {devices/lab_pin.sym} 20 630 0 1 {name=l11 lab=p15,p14,p13,p12,p11,p10,p9,p8,p7,p6,p5,p4,p3,p2,p1,p0}
C {devices/lab_pin.sym} -20 660 0 0 {name=l12 lab=dn0,dn1,dn2,dn3,dn4,dn5,dn6,dn7,dn8,dn9,dn10,dn11,dn12,dn13,dn14,dn15}
C {devices/lab_pin.sym} 20 690 0 1 {name=l13 lab=odn}
C {devices/lab_pin.sym} 20 660 0 1 {name=l14 lab=vss}
T {36 fins: 0.36 kohm at 0.50 vdd (tt), as the upper half} 100 712 0 0 0.2 0.2 {}
T {wire load on every internal net} 0 780 0 0 0.25 0.25 {}
C {sym/cwire.sym} 0 860 0 0 {name=Cw_p0,Cw_p1,Cw_p2,Cw_p3,Cw_p4,Cw_p5,Cw_p6,Cw_p7,Cw_p8,Cw_p9,Cw_p10,Cw_p11,Cw_p12,Cw_p13,Cw_p14,Cw_p15,Cw_p16,Cw_p17,Cw_p18,Cw_p19,Cw_p20,Cw_p21,Cw_p22,Cw_p23,Cw_p24,Cw_p25,Cw_p26,Cw_p27,Cw_p28,Cw_p29,Cw_p30,Cw_p31 gnd=vss}
C {devices/lab_pin.sym} 0 850 0 0 {name=l15 lab=p0,p1,p2,p3,p4,p5,p6,p7,p8,p9,p10,p11,p12,p13,p14,p15,p16,p17,p18,p19,p20,p21,p22,p23,p24,p25,p26,p27,p28,p29,p30,p31}

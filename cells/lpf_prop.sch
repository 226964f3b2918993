v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf_prop: proportional filter, two RC sections, one for each half of rdac_prop (oup, odn) into pmux} -400 -330 0 0 0.4 0.4 {}
T {holds off the string's supply ripple, and the charge vtp's 3 fF draws at each pmux switch-over (C1 + C2: about 1 % of the step)} -400 -280 0 0 0.25 0.25 {}
T {first pole: the RDAC's own resistance, 53 MHz for the supply (tt); a change of kp sees about 1 kohm: 370 MHz, 1 % in 1.9 ns} -400 -250 0 0 0.25 0.25 {}
T {second pole, R2 on C1 in series with C2, about 10 GHz: C2 answers a switch-over at once} -400 -220 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -120 0 0 {name=p1 lab=in}
C {devices/opin.sym} -320 -80 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -320 -40 0 0 {name=p3 lab=vss}
C {sym/res.sym} 0 0 0 0 {name=R1 value=100}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=mid}
T {100 ohm: the RDAC already makes the first section; this bounds it if a switch is strong} 100 -8 0 0 0.2 0.2 {}
C {sym/cap.sym} 0 120 0 0 {name=C1 value=100f}
C {devices/lab_pin.sym} 0 90 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} 0 150 0 1 {name=l4 lab=vss}
T {100 fF: a quarter of the 0.4 pF, on the string's side} 100 112 0 0 0.2 0.2 {}
C {sym/res.sym} 0 240 0 0 {name=R2 value=200}
C {devices/lab_pin.sym} 0 210 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} 0 270 0 1 {name=l6 lab=out}
T {200 ohm x 75 fF (C1 in series with C2) = 15 ps: refills C2 well within pmux's 200 ps} 100 232 0 0 0.2 0.2 {}
C {sym/cap.sym} 0 360 0 0 {name=C2 value=300f}
C {devices/lab_pin.sym} 0 330 0 1 {name=l7 lab=out}
C {devices/lab_pin.sym} 0 390 0 1 {name=l8 lab=vss}
T {300 fF: reservoir beside pmux, 85 x vtp's 3.5 fF: about 1 % of the step drawn at a switch-over} 100 352 0 0 0.2 0.2 {}
T {wire load} -400 440 0 0 0.25 0.25 {}
C {sym/cwire.sym} -300 500 0 0 {name=Cw_mid gnd=vss}
C {devices/lab_pin.sym} -300 490 0 0 {name=l9 lab=mid}

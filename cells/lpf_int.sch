v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf_int: integral filter, two RC sections from rdac_int's out to the three line stages' vti gates} -400 -300 0 0 0.4 0.4 {}
T {poles 14.9 and 36.2 MHz at tt (11.8 and 28.6 at ss, 19.5 and 47.3 at ff): 3 x the loop's crossover or more [R16]} -400 -250 0 0 0.25 0.25 {}
T {the first section counts the RDAC's own 8.3 kohm (centre taps, tt); the second at 5 x its impedance loads it by C2/C1 = 0.2} -400 -220 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -120 0 0 {name=p1 lab=in}
C {devices/opin.sym} -320 -80 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -320 -40 0 0 {name=p3 lab=vss}
C {sym/res.sym} 0 0 0 0 {name=R1 value=19.1k}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=mid}
T {with the RDAC's 8.3 kohm: 27.4 kohm x 0.25 pF = 6.9 ns, the first section's time constant} 100 -8 0 0 0.2 0.2 {}
C {sym/cap.sym} 0 120 0 0 {name=C1 value=0.25p}
C {devices/lab_pin.sym} 0 90 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} 0 150 0 1 {name=l4 lab=vss}
T {0.25 pF: half the first cut's, for poles twice as high; still 50 x the mid node's wire} 100 112 0 0 0.2 0.2 {}
C {sym/res.sym} 0 240 0 0 {name=R2 value=137k}
C {devices/lab_pin.sym} 0 210 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} 0 270 0 1 {name=l6 lab=out}
T {137 kohm x 0.05 pF = 6.9 ns, the same time constant at 5 x the impedance} 100 232 0 0 0.2 0.2 {}
C {sym/cap.sym} 0 360 0 0 {name=C2 value=0.05p}
C {devices/lab_pin.sym} 0 330 0 1 {name=l7 lab=out}
C {devices/lab_pin.sym} 0 390 0 1 {name=l8 lab=vss}
T {0.05 pF: 10 x the vti gates it drives, and a light load on C1} 100 352 0 0 0.2 0.2 {}
T {wire load} -400 440 0 0 0.25 0.25 {}
C {sym/cwire.sym} -300 500 0 0 {name=Cw_mid gnd=vss}
C {devices/lab_pin.sym} -300 490 0 0 {name=l9 lab=mid}

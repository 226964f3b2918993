v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmux: proportional mux} -400 -260 0 0 0.4 0.4 {}
T {out = a while s = 1 (ring late: speed up), else b} -400 -210 0 0 0.25 0.25 {}
T {both levels near vdd/2 (0.43 to 0.57 vdd): NMOS and PMOS conduct alike} -400 -180 0 0 0.25 0.25 {}
T {out into the vtp gates (about 3 fF): within 1 % of the step in 200 ps at tt} -400 -150 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -60 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 -20 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 20 0 0 {name=p3 lab=s}
C {devices/opin.sym} -320 60 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -320 100 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -320 140 0 0 {name=p6 lab=vss}
T {s inverter} 0 -90 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 0 0 0 0 {name=Ninvp nfin=1 l=20n}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=s}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=sb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {minimum: drives only two 2-fin gates} 100 -8 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 100 0 0 {name=Ninvn nfin=1 l=20n}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 lab=sb}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=s}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {minimum: as its PMOS} 100 92 0 0 0.2 0.2 {}
C {sym/cwire.sym} 0 200 0 0 {name=Cw_sb gnd=vss}
C {devices/lab_pin.sym} 0 190 0 0 {name=l9 lab=sb}
T {a gate: on while s = 1} 600 -90 0 0 0.25 0.25 {}
C {sym/nmos_lvt.sym} 600 0 0 0 {name=Nan nfin=2 l=20n}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l10 lab=out}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=s}
C {devices/lab_pin.sym} 620 30 0 1 {name=l12 lab=a}
C {devices/lab_pin.sym} 620 0 0 1 {name=l13 lab=vss}
T {2 fins each side: gate about 4 kohm at vdd/2, 15 ps on 3.5 fF} 700 -8 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 600 100 0 0 {name=Nap nfin=2 l=20n}
C {devices/lab_pin.sym} 620 130 0 1 {name=l14 lab=out}
C {devices/lab_pin.sym} 580 100 0 0 {name=l15 lab=sb}
C {devices/lab_pin.sym} 620 70 0 1 {name=l16 lab=a}
C {devices/lab_pin.sym} 620 100 0 1 {name=l17 lab=vdd}
T {as its NMOS; equal fins cancel most of the injected charge} 700 92 0 0 0.2 0.2 {}
T {b gate: on while s = 0} 600 210 0 0 0.25 0.25 {}
C {sym/nmos_lvt.sym} 600 300 0 0 {name=Nbn nfin=2 l=20n}
C {devices/lab_pin.sym} 620 270 0 1 {name=l18 lab=out}
C {devices/lab_pin.sym} 580 300 0 0 {name=l19 lab=sb}
C {devices/lab_pin.sym} 620 330 0 1 {name=l20 lab=b}
C {devices/lab_pin.sym} 620 300 0 1 {name=l21 lab=vss}
T {as the a gate} 700 292 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 600 400 0 0 {name=Nbp nfin=2 l=20n}
C {devices/lab_pin.sym} 620 430 0 1 {name=l22 lab=out}
C {devices/lab_pin.sym} 580 400 0 0 {name=l23 lab=s}
C {devices/lab_pin.sym} 620 370 0 1 {name=l24 lab=b}
C {devices/lab_pin.sym} 620 400 0 1 {name=l25 lab=vdd}
T {as the a gate} 700 392 0 0 0.2 0.2 {}

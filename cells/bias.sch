v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier with start-up} -400 -300 0 0 0.4 0.4 {}
T {nbias: the gate of an NMOS mirror (2 fins, L = 40 nm) carrying 20 uA; the line stages mirror it} -400 -250 0 0 0.25 0.25 {}
T {Nm1 and Nm4 carry I; Nm2 (4 x Nm1) at the same current with its source raised by I Rs: Rs sets I} -400 -220 0 0 0.25 0.25 {}
T {nominal 19.7 / 18.3 / 18.7 uA (tt / ss / ff); 35 % rms with 12 mV mismatch, so the line takes a 1 x share} -400 -190 0 0 0.25 0.25 {}
C {devices/opin.sym} -320 -100 0 0 {name=p1 lab=nbias}
C {devices/iopin.sym} -320 -60 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -320 -20 0 0 {name=p3 lab=vss}
T {reference and loop} 0 -100 0 0 0.25 0.25 {}
C {sym/nmos_lvt.sym} 0 0 0 0 {name=Nm1 nfin=2 l=40n}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=nbias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {reference: the size every mirror of nbias counts in (2 fins, L = 40 nm, 20 uA)} 100 -8 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 120 0 0 {name=Nm2 nfin=8 l=40n}
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 lab=pg}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=nbias}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 lab=ns}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 lab=vss}
T {4 x the reference: the Vgs difference across Rs sets the current} 100 112 0 0 0.2 0.2 {}
C {sym/res.sym} 0 240 0 0 {name=Rs value=5.1k}
C {devices/lab_pin.sym} 0 210 0 1 {name=l9 lab=ns}
C {devices/lab_pin.sym} 0 270 0 1 {name=l10 lab=vss}
T {sets I; ideal, spread with rscale} 100 232 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 360 0 0 {name=Nm3 nfin=8 l=40n}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -20 360 0 0 {name=l12 lab=pg}
C {devices/lab_pin.sym} 20 390 0 1 {name=l13 lab=pg}
C {devices/lab_pin.sym} 20 360 0 1 {name=l14 lab=vdd}
T {PMOS mirror, 8 fins: |Vgs| low enough to leave Nm2 and Nm1 in saturation at 0.665 V} 100 352 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 480 0 0 {name=Nm4 nfin=8 l=40n}
C {devices/lab_pin.sym} 20 450 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -20 480 0 0 {name=l16 lab=pg}
C {devices/lab_pin.sym} 20 510 0 1 {name=l17 lab=nbias}
C {devices/lab_pin.sym} 20 480 0 1 {name=l18 lab=vdd}
T {as Nm3} 100 472 0 0 0.2 0.2 {}
T {start-up: with no current su is high and Nsu1 pulls the PMOS gates low; then Nsu2 holds su low} 0 580 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 0 680 0 0 {name=Nsu3 nfin=1 l=2u}
C {devices/lab_pin.sym} 20 650 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -20 680 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 20 710 0 1 {name=l21 lab=su}
C {devices/lab_pin.sym} 20 680 0 1 {name=l22 lab=vdd}
T {long and weak: a few uA at most} 100 672 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 800 0 0 {name=Nsu2 nfin=4 l=40n}
C {devices/lab_pin.sym} 20 770 0 1 {name=l23 lab=su}
C {devices/lab_pin.sym} -20 800 0 0 {name=l24 lab=nbias}
C {devices/lab_pin.sym} 20 830 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l26 lab=vss}
T {strong enough to hold su near ground in operation} 100 792 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 920 0 0 {name=Nsu1 nfin=1 l=40n}
C {devices/lab_pin.sym} 20 890 0 1 {name=l27 lab=pg}
C {devices/lab_pin.sym} -20 920 0 0 {name=l28 lab=su}
C {devices/lab_pin.sym} 20 950 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 20 920 0 1 {name=l30 lab=vss}
T {1 fin: off in operation (leakage only)} 100 912 0 0 0.2 0.2 {}
T {wire load on every internal net} -400 1020 0 0 0.25 0.25 {}
C {sym/cwire.sym} -300 1100 0 0 {name=Cw_pg gnd=vss}
C {devices/lab_pin.sym} -300 1090 0 0 {name=l31 lab=pg}
C {sym/cwire.sym} -200 1100 0 0 {name=Cw_ns gnd=vss}
C {devices/lab_pin.sym} -200 1090 0 0 {name=l32 lab=ns}
C {sym/cwire.sym} -100 1100 0 0 {name=Cw_su gnd=vss}
C {devices/lab_pin.sym} -100 1090 0 0 {name=l33 lab=su}

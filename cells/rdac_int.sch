v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rdac_int: integral RDAC, 68 equal unit resistors from vss to vdd; tap k (0..66) = (k+1)/68 x vdd} -400 -420 0 0 0.4 0.4 {}
T {one-hot s_k = 1 connects tap k to out: taps 0..33 through an NMOS gated by s_k, taps 34..66 through a PMOS gated by not s_k} -400 -370 0 0 0.25 0.25 {}
T {not s_k from a pseudo-NMOS inverter (NMOS pull-down, resistor pull-up): 100 transistors, not 133 (CMOS inverters) or 268 (gates)} -400 -340 0 0 0.25 0.25 {}
T {string 17 kohm, 41 uA at tt (limit 60 uA; 51 uA at ff); Thevenin 4.25 kohm at mid-string, counted in lpf_int's first pole} -400 -310 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=s0,s1,s2,s3,s4,s5,s6,s7,s8,s9,s10,s11,s12,s13,s14,s15,s16,s17,s18,s19,s20,s21,s22,s23,s24,s25,s26,s27,s28,s29,s30,s31,s32,s33,s34,s35,s36,s37,s38,s39,s40,s41,s42,s43,s44,s45,s46,s47,s48,s49,s50,s51,s52,s53,s54,s55,s56,s57,s58,s59,s60,s61,s62,s63,s64,s65,s66}
C {devices/opin.sym} -320 -160 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -320 -120 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -320 -80 0 0 {name=p4 lab=vss}
T {string: vss - Ru - t0 - Ru - t1 ... t66 - Ru - vdd (each symbol below stands for the devices its name lists)} 0 -100 0 0 0.25 0.25 {}
C {sym/res.sym} 0 0 0 0 {name=Rs0,Rs1,Rs2,Rs3,Rs4,Rs5,Rs6,Rs7,Rs8,Rs9,Rs10,Rs11,Rs12,Rs13,Rs14,Rs15,Rs16,Rs17,Rs18,Rs19,Rs20,Rs21,Rs22,Rs23,Rs24,Rs25,Rs26,Rs27,Rs28,Rs29,Rs30,Rs31,Rs32,Rs33,Rs34,Rs35,Rs36,Rs37,Rs38,Rs39,Rs40,Rs41,Rs42,Rs43,Rs44,Rs45,Rs46,Rs47,Rs48,Rs49,Rs50,Rs51,Rs52,Rs53,Rs54,Rs55,Rs56,Rs57,Rs58,Rs59,Rs60,Rs61,Rs62,Rs63,Rs64,Rs65,Rs66,Rs67 value=250}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=vss,t0,t1,t2,t3,t4,t5,t6,t7,t8,t9,t10,t11,t12,t13,t14,t15,t16,t17,t18,t19,t20,t21,t22,t23,t24,t25,t26,t27,t28,t29,t30,t31,t32,t33,t34,t35,t36,t37,t38,t39,t40,t41,t42,t43,t44,t45,t46,t47,t48,t49,t50,t51,t52,t53,t54,t55,t56,t57,t58,t59,t60,t61,t62,t63,t64,t65,t66}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=t0,t1,t2,t3,t4,t5,t6,t7,t8,t9,t10,t11,t12,t13,t14,t15,t16,t17,t18,t19,t20,t21,t22,t23,t24,t25,t26,t27,t28,t29,t30,t31,t32,t33,t34,t35,t36,t37,t38,t39,t40,t41,t42,t43,t44,t45,t46,t47,t48,t49,t50,t51,t52,t53,t54,t55,t56,t57,t58,t59,t60,t61,t62,t63,t64,t65,t66,vdd}
T {unit: 68 x 250 ohm = 17 kohm, 41 uA at tt} 100 -8 0 0 0.2 0.2 {}
T {lower half: NMOS pass devices, gate = select (tap at or below vdd/2, so Vgs >= vdd/2 when on)} 0 100 0 0 0.25 0.25 {}
C {sym/nmos_lvt.sym} 0 200 0 0 {name=Nsw0,Nsw1,Nsw2,Nsw3,Nsw4,Nsw5,Nsw6,Nsw7,Nsw8,Nsw9,Nsw10,Nsw11,Nsw12,Nsw13,Nsw14,Nsw15,Nsw16,Nsw17,Nsw18,Nsw19,Nsw20,Nsw21,Nsw22,Nsw23,Nsw24,Nsw25,Nsw26,Nsw27,Nsw28,Nsw29,Nsw30,Nsw31,Nsw32,Nsw33 nfin=4 l=20n}
C {devices/lab_pin.sym} 20 170 0 1 {name=l3 lab=t0,t1,t2,t3,t4,t5,t6,t7,t8,t9,t10,t11,t12,t13,t14,t15,t16,t17,t18,t19,t20,t21,t22,t23,t24,t25,t26,t27,t28,t29,t30,t31,t32,t33}
C {devices/lab_pin.sym} -20 200 0 0 {name=l4 lab=s0,s1,s2,s3,s4,s5,s6,s7,s8,s9,s10,s11,s12,s13,s14,s15,s16,s17,s18,s19,s20,s21,s22,s23,s24,s25,s26,s27,s28,s29,s30,s31,s32,s33}
C {devices/lab_pin.sym} 20 230 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} 20 200 0 1 {name=l6 lab=vss}
T {4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm} 100 252 0 0 0.2 0.2 {}
T {upper half: PMOS pass devices; gate g_k = not s_k from a pseudo-NMOS inverter} 0 320 0 0 0.25 0.25 {}
C {sym/pmos_lvt.sym} 0 420 0 0 {name=Nsw34,Nsw35,Nsw36,Nsw37,Nsw38,Nsw39,Nsw40,Nsw41,Nsw42,Nsw43,Nsw44,Nsw45,Nsw46,Nsw47,Nsw48,Nsw49,Nsw50,Nsw51,Nsw52,Nsw53,Nsw54,Nsw55,Nsw56,Nsw57,Nsw58,Nsw59,Nsw60,Nsw61,Nsw62,Nsw63,Nsw64,Nsw65,Nsw66 nfin=6 l=20n}
C {devices/lab_pin.sym} 20 390 0 1 {name=l7 lab=out}
C {devices/lab_pin.sym} -20 420 0 0 {name=l8 lab=g34,g35,g36,g37,g38,g39,g40,g41,g42,g43,g44,g45,g46,g47,g48,g49,g50,g51,g52,g53,g54,g55,g56,g57,g58,g59,g60,g61,g62,g63,g64,g65,g66}
C {devices/lab_pin.sym} 20 450 0 1 {name=l9 lab=t34,t35,t36,t37,t38,t39,t40,t41,t42,t43,t44,t45,t46,t47,t48,t49,t50,t51,t52,t53,t54,t55,t56,t57,t58,t59,t60,t61,t62,t63,t64,t65,t66}
C {devices/lab_pin.sym} 20 420 0 1 {name=l10 lab=vdd}
T {6 fins: 4.0 kohm just above vdd/2, near the NMOS below} 100 472 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 580 0 0 {name=Ninv34,Ninv35,Ninv36,Ninv37,Ninv38,Ninv39,Ninv40,Ninv41,Ninv42,Ninv43,Ninv44,Ninv45,Ninv46,Ninv47,Ninv48,Ninv49,Ninv50,Ninv51,Ninv52,Ninv53,Ninv54,Ninv55,Ninv56,Ninv57,Ninv58,Ninv59,Ninv60,Ninv61,Ninv62,Ninv63,Ninv64,Ninv65,Ninv66 nfin=1 l=20n}
C {devices/lab_pin.sym} 20 550 0 1 {name=l11 lab=g34,g35,g36,g37,g38,g39,g40,g41,g42,g43,g44,g45,g46,g47,g48,g49,g50,g51,g52,g53,g54,g55,g56,g57,g58,g59,g60,g61,g62,g63,g64,g65,g66}
C {devices/lab_pin.sym} -20 580 0 0 {name=l12 lab=s34,s35,s36,s37,s38,s39,s40,s41,s42,s43,s44,s45,s46,s47,s48,s49,s50,s51,s52,s53,s54,s55,s56,s57,s58,s59,s60,s61,s62,s63,s64,s65,s66}
C {devices/lab_pin.sym} 20 610 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 20 580 0 1 {name=l14 lab=vss}
T {1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected} 100 632 0 0 0.2 0.2 {}
C {sym/res.sym} 0 740 0 0 {name=Rpu34,Rpu35,Rpu36,Rpu37,Rpu38,Rpu39,Rpu40,Rpu41,Rpu42,Rpu43,Rpu44,Rpu45,Rpu46,Rpu47,Rpu48,Rpu49,Rpu50,Rpu51,Rpu52,Rpu53,Rpu54,Rpu55,Rpu56,Rpu57,Rpu58,Rpu59,Rpu60,Rpu61,Rpu62,Rpu63,Rpu64,Rpu65,Rpu66 value=100k}
C {devices/lab_pin.sym} 0 710 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 0 770 0 1 {name=l16 lab=g34,g35,g36,g37,g38,g39,g40,g41,g42,g43,g44,g45,g46,g47,g48,g49,g50,g51,g52,g53,g54,g55,g56,g57,g58,g59,g60,g61,g62,g63,g64,g65,g66}
T {pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off} 100 792 0 0 0.2 0.2 {}
T {wire load on every tap and every PMOS gate} 0 860 0 0 0.25 0.25 {}
C {sym/cwire.sym} 0 940 0 0 {name=Cw_t0,Cw_t1,Cw_t2,Cw_t3,Cw_t4,Cw_t5,Cw_t6,Cw_t7,Cw_t8,Cw_t9,Cw_t10,Cw_t11,Cw_t12,Cw_t13,Cw_t14,Cw_t15,Cw_t16,Cw_t17,Cw_t18,Cw_t19,Cw_t20,Cw_t21,Cw_t22,Cw_t23,Cw_t24,Cw_t25,Cw_t26,Cw_t27,Cw_t28,Cw_t29,Cw_t30,Cw_t31,Cw_t32,Cw_t33,Cw_t34,Cw_t35,Cw_t36,Cw_t37,Cw_t38,Cw_t39,Cw_t40,Cw_t41,Cw_t42,Cw_t43,Cw_t44,Cw_t45,Cw_t46,Cw_t47,Cw_t48,Cw_t49,Cw_t50,Cw_t51,Cw_t52,Cw_t53,Cw_t54,Cw_t55,Cw_t56,Cw_t57,Cw_t58,Cw_t59,Cw_t60,Cw_t61,Cw_t62,Cw_t63,Cw_t64,Cw_t65,Cw_t66 gnd=vss}
C {devices/lab_pin.sym} 0 930 0 0 {name=l17 lab=t0,t1,t2,t3,t4,t5,t6,t7,t8,t9,t10,t11,t12,t13,t14,t15,t16,t17,t18,t19,t20,t21,t22,t23,t24,t25,t26,t27,t28,t29,t30,t31,t32,t33,t34,t35,t36,t37,t38,t39,t40,t41,t42,t43,t44,t45,t46,t47,t48,t49,t50,t51,t52,t53,t54,t55,t56,t57,t58,t59,t60,t61,t62,t63,t64,t65,t66}
C {sym/cwire.sym} 0 1040 0 0 {name=Cw_g34,Cw_g35,Cw_g36,Cw_g37,Cw_g38,Cw_g39,Cw_g40,Cw_g41,Cw_g42,Cw_g43,Cw_g44,Cw_g45,Cw_g46,Cw_g47,Cw_g48,Cw_g49,Cw_g50,Cw_g51,Cw_g52,Cw_g53,Cw_g54,Cw_g55,Cw_g56,Cw_g57,Cw_g58,Cw_g59,Cw_g60,Cw_g61,Cw_g62,Cw_g63,Cw_g64,Cw_g65,Cw_g66 gnd=vss}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l18 lab=g34,g35,g36,g37,g38,g39,g40,g41,g42,g43,g44,g45,g46,g47,g48,g49,g50,g51,g52,g53,g54,g55,g56,g57,g58,g59,g60,g61,g62,g63,g64,g65,g66}

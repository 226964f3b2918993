* rdac_int: Alom integral RDAC. 68 equal unit resistors from vss to vdd; tap k (0..66) = (k+1)/68 x vdd.
* One-hot s_k = 1 connects tap k to out. Taps 0..33 (0 to vdd/2) pass through an NMOS whose gate is s_k
* itself; taps 34..66 (above vdd/2) through a PMOS whose gate is s_k's complement, made by a pseudo-NMOS
* inverter (an NMOS pull-down and a resistor pull-up). Every tap thus gets the device that conducts at its
* level, the selects need no complement below mid-supply, and the cell holds 67 + 33 = 100 transistors (and 33
* resistors) instead of 133 with CMOS inverters or 268 with transmission gates: the closed loop evaluates every
* transistor at every time step. The pull-up draws 7 uA only while its tap is selected.
* Unit resistor 250 ohm: string 17 kohm, 41 uA at tt (limit 60 uA; 51 uA even at ff, rscale 0.85, 0.735 V);
* Thevenin 4.25 kohm at mid-string, which lpf_int counts in its first pole.
* Ports: s0 .. s66 (active-high one-hot selects), out, vdd, vss.
.subckt rdac_int
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26
+ s27 s28 s29 s30 s31 s32 s33 s34 s35 s36 s37 s38 s39 s40 s41 s42 s43 s44 s45 s46 s47 s48 s49 s50
+ s51 s52 s53 s54 s55 s56 s57 s58 s59 s60 s61 s62 s63 s64 s65 s66 out vdd vss
* string: vss - Ru - t0 - Ru - t1 ... t66 - Ru - vdd (68 units)
Rs0 vss t0 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs1 t0 t1 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs2 t1 t2 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs3 t2 t3 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs4 t3 t4 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs5 t4 t5 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs6 t5 t6 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs7 t6 t7 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs8 t7 t8 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs9 t8 t9 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs10 t9 t10 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs11 t10 t11 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs12 t11 t12 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs13 t12 t13 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs14 t13 t14 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs15 t14 t15 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs16 t15 t16 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs17 t16 t17 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs18 t17 t18 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs19 t18 t19 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs20 t19 t20 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs21 t20 t21 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs22 t21 t22 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs23 t22 t23 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs24 t23 t24 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs25 t24 t25 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs26 t25 t26 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs27 t26 t27 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs28 t27 t28 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs29 t28 t29 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs30 t29 t30 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs31 t30 t31 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs32 t31 t32 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs33 t32 t33 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs34 t33 t34 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs35 t34 t35 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs36 t35 t36 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs37 t36 t37 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs38 t37 t38 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs39 t38 t39 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs40 t39 t40 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs41 t40 t41 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs42 t41 t42 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs43 t42 t43 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs44 t43 t44 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs45 t44 t45 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs46 t45 t46 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs47 t46 t47 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs48 t47 t48 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs49 t48 t49 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs50 t49 t50 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs51 t50 t51 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs52 t51 t52 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs53 t52 t53 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs54 t53 t54 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs55 t54 t55 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs56 t55 t56 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs57 t56 t57 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs58 t57 t58 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs59 t58 t59 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs60 t59 t60 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs61 t60 t61 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs62 t61 t62 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs63 t62 t63 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs64 t63 t64 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs65 t64 t65 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs66 t65 t66 {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
Rs67 t66 vdd {250*rscale} $ unit: 68 x 250 ohm = 17 kohm, 41 uA at tt
* wire load on every tap
Cw_t0 t0 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_t4 t4 vss {cwire}
Cw_t5 t5 vss {cwire}
Cw_t6 t6 vss {cwire}
Cw_t7 t7 vss {cwire}
Cw_t8 t8 vss {cwire}
Cw_t9 t9 vss {cwire}
Cw_t10 t10 vss {cwire}
Cw_t11 t11 vss {cwire}
Cw_t12 t12 vss {cwire}
Cw_t13 t13 vss {cwire}
Cw_t14 t14 vss {cwire}
Cw_t15 t15 vss {cwire}
Cw_t16 t16 vss {cwire}
Cw_t17 t17 vss {cwire}
Cw_t18 t18 vss {cwire}
Cw_t19 t19 vss {cwire}
Cw_t20 t20 vss {cwire}
Cw_t21 t21 vss {cwire}
Cw_t22 t22 vss {cwire}
Cw_t23 t23 vss {cwire}
Cw_t24 t24 vss {cwire}
Cw_t25 t25 vss {cwire}
Cw_t26 t26 vss {cwire}
Cw_t27 t27 vss {cwire}
Cw_t28 t28 vss {cwire}
Cw_t29 t29 vss {cwire}
Cw_t30 t30 vss {cwire}
Cw_t31 t31 vss {cwire}
Cw_t32 t32 vss {cwire}
Cw_t33 t33 vss {cwire}
Cw_t34 t34 vss {cwire}
Cw_t35 t35 vss {cwire}
Cw_t36 t36 vss {cwire}
Cw_t37 t37 vss {cwire}
Cw_t38 t38 vss {cwire}
Cw_t39 t39 vss {cwire}
Cw_t40 t40 vss {cwire}
Cw_t41 t41 vss {cwire}
Cw_t42 t42 vss {cwire}
Cw_t43 t43 vss {cwire}
Cw_t44 t44 vss {cwire}
Cw_t45 t45 vss {cwire}
Cw_t46 t46 vss {cwire}
Cw_t47 t47 vss {cwire}
Cw_t48 t48 vss {cwire}
Cw_t49 t49 vss {cwire}
Cw_t50 t50 vss {cwire}
Cw_t51 t51 vss {cwire}
Cw_t52 t52 vss {cwire}
Cw_t53 t53 vss {cwire}
Cw_t54 t54 vss {cwire}
Cw_t55 t55 vss {cwire}
Cw_t56 t56 vss {cwire}
Cw_t57 t57 vss {cwire}
Cw_t58 t58 vss {cwire}
Cw_t59 t59 vss {cwire}
Cw_t60 t60 vss {cwire}
Cw_t61 t61 vss {cwire}
Cw_t62 t62 vss {cwire}
Cw_t63 t63 vss {cwire}
Cw_t64 t64 vss {cwire}
Cw_t65 t65 vss {cwire}
Cw_t66 t66 vss {cwire}
* lower half: NMOS pass devices, gate = select (tap at or below vdd/2, so Vgs >= vdd/2 when on)
Nsw0 t0 s0 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw1 t1 s1 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw2 t2 s2 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw3 t3 s3 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw4 t4 s4 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw5 t5 s5 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw6 t6 s6 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw7 t7 s7 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw8 t8 s8 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw9 t9 s9 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw10 t10 s10 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw11 t11 s11 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw12 t12 s12 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw13 t13 s13 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw14 t14 s14 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw15 t15 s15 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw16 t16 s16 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw17 t17 s17 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw18 t18 s18 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw19 t19 s19 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw20 t20 s20 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw21 t21 s21 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw22 t22 s22 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw23 t23 s23 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw24 t24 s24 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw25 t25 s25 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw26 t26 s26 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw27 t27 s27 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw28 t28 s28 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw29 t29 s29 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw30 t30 s30 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw31 t31 s31 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw32 t32 s32 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
Nsw33 t33 s33 out vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: 3.4 kohm at vdd/2, under the string's 4.25 kohm
* upper half: PMOS pass devices; gate g_k = not s_k from a pseudo-NMOS inverter
Nsw34 t34 g34 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv34 g34 s34 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu34 vdd g34 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g34 g34 vss {cwire}
Nsw35 t35 g35 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv35 g35 s35 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu35 vdd g35 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g35 g35 vss {cwire}
Nsw36 t36 g36 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv36 g36 s36 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu36 vdd g36 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g36 g36 vss {cwire}
Nsw37 t37 g37 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv37 g37 s37 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu37 vdd g37 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g37 g37 vss {cwire}
Nsw38 t38 g38 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv38 g38 s38 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu38 vdd g38 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g38 g38 vss {cwire}
Nsw39 t39 g39 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv39 g39 s39 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu39 vdd g39 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g39 g39 vss {cwire}
Nsw40 t40 g40 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv40 g40 s40 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu40 vdd g40 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g40 g40 vss {cwire}
Nsw41 t41 g41 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv41 g41 s41 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu41 vdd g41 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g41 g41 vss {cwire}
Nsw42 t42 g42 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv42 g42 s42 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu42 vdd g42 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g42 g42 vss {cwire}
Nsw43 t43 g43 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv43 g43 s43 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu43 vdd g43 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g43 g43 vss {cwire}
Nsw44 t44 g44 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv44 g44 s44 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu44 vdd g44 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g44 g44 vss {cwire}
Nsw45 t45 g45 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv45 g45 s45 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu45 vdd g45 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g45 g45 vss {cwire}
Nsw46 t46 g46 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv46 g46 s46 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu46 vdd g46 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g46 g46 vss {cwire}
Nsw47 t47 g47 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv47 g47 s47 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu47 vdd g47 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g47 g47 vss {cwire}
Nsw48 t48 g48 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv48 g48 s48 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu48 vdd g48 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g48 g48 vss {cwire}
Nsw49 t49 g49 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv49 g49 s49 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu49 vdd g49 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g49 g49 vss {cwire}
Nsw50 t50 g50 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv50 g50 s50 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu50 vdd g50 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g50 g50 vss {cwire}
Nsw51 t51 g51 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv51 g51 s51 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu51 vdd g51 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g51 g51 vss {cwire}
Nsw52 t52 g52 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv52 g52 s52 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu52 vdd g52 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g52 g52 vss {cwire}
Nsw53 t53 g53 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv53 g53 s53 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu53 vdd g53 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g53 g53 vss {cwire}
Nsw54 t54 g54 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv54 g54 s54 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu54 vdd g54 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g54 g54 vss {cwire}
Nsw55 t55 g55 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv55 g55 s55 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu55 vdd g55 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g55 g55 vss {cwire}
Nsw56 t56 g56 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv56 g56 s56 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu56 vdd g56 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g56 g56 vss {cwire}
Nsw57 t57 g57 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv57 g57 s57 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu57 vdd g57 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g57 g57 vss {cwire}
Nsw58 t58 g58 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv58 g58 s58 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu58 vdd g58 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g58 g58 vss {cwire}
Nsw59 t59 g59 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv59 g59 s59 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu59 vdd g59 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g59 g59 vss {cwire}
Nsw60 t60 g60 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv60 g60 s60 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu60 vdd g60 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g60 g60 vss {cwire}
Nsw61 t61 g61 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv61 g61 s61 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu61 vdd g61 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g61 g61 vss {cwire}
Nsw62 t62 g62 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv62 g62 s62 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu62 vdd g62 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g62 g62 vss {cwire}
Nsw63 t63 g63 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv63 g63 s63 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu63 vdd g63 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g63 g63 vss {cwire}
Nsw64 t64 g64 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv64 g64 s64 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu64 vdd g64 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g64 g64 vss {cwire}
Nsw65 t65 g65 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv65 g65 s65 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu65 vdd g65 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g65 g65 vss {cwire}
Nsw66 t66 g66 out vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 6 fins: 4.0 kohm just above vdd/2, near the NMOS below
Ninv66 g66 s66 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: against the 100 kohm pull-up holds g at 36 mV (tt) when selected
Rpu66 vdd g66 {100k*rscale} $ pull-up: 7 uA only while selected; about 60 ps to turn the PMOS off
Cw_g66 g66 vss {cwire}
.ends rdac_int

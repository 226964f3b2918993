* rdac_int (stand-in): Alom's integral RDAC as an ideal one-hot tap selector. Ports as cells/rdac_int.sp.
*   out is driven towards tap k, vdd x (k+1)/68, through R_out = 8.3 kohm x rscale for the one-hot
*   s_k (thresholds at vdd/2, 10 mV logistic): I(out) = sum_k g(s_k) (vdd (k+1)/68 - V(out)) / R_out.
*   R_out is what cells/lpf_int.sp counts in its first pole: the string's Thevenin resistance at the
*   centre taps (4.25 kohm) plus the switch, at tt; its fall towards the end taps is left out. No select
*   high: out floats (the filter holds; 1 Gohm to vdd/2 keeps the DC point defined); two high: their mean.
*   Rstr draws the string's current from vdd (17 kohm: 41 uA at tt) for the power meter.
.subckt rdac_int
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26
+ s27 s28 s29 s30 s31 s32 s33 s34 s35 s36 s37 s38 s39 s40 s41 s42 s43 s44 s45 s46 s47 s48 s49 s50
+ s51 s52 s53 s54 s55 s56 s57 s58 s59 s60 s61 s62 s63 s64 s65 s66 out vdd vss
Rstr vdd vss {17k*rscale}
Bout vss out I = (
+ 0.5*(1+tanh((V(s0,vss)-0.5*V(vdd,vss))/0.01))*(1*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s1,vss)-0.5*V(vdd,vss))/0.01))*(2*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s2,vss)-0.5*V(vdd,vss))/0.01))*(3*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s3,vss)-0.5*V(vdd,vss))/0.01))*(4*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s4,vss)-0.5*V(vdd,vss))/0.01))*(5*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s5,vss)-0.5*V(vdd,vss))/0.01))*(6*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s6,vss)-0.5*V(vdd,vss))/0.01))*(7*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s7,vss)-0.5*V(vdd,vss))/0.01))*(8*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s8,vss)-0.5*V(vdd,vss))/0.01))*(9*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s9,vss)-0.5*V(vdd,vss))/0.01))*(10*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s10,vss)-0.5*V(vdd,vss))/0.01))*(11*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s11,vss)-0.5*V(vdd,vss))/0.01))*(12*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s12,vss)-0.5*V(vdd,vss))/0.01))*(13*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s13,vss)-0.5*V(vdd,vss))/0.01))*(14*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s14,vss)-0.5*V(vdd,vss))/0.01))*(15*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s15,vss)-0.5*V(vdd,vss))/0.01))*(16*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s16,vss)-0.5*V(vdd,vss))/0.01))*(17*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s17,vss)-0.5*V(vdd,vss))/0.01))*(18*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s18,vss)-0.5*V(vdd,vss))/0.01))*(19*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s19,vss)-0.5*V(vdd,vss))/0.01))*(20*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s20,vss)-0.5*V(vdd,vss))/0.01))*(21*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s21,vss)-0.5*V(vdd,vss))/0.01))*(22*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s22,vss)-0.5*V(vdd,vss))/0.01))*(23*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s23,vss)-0.5*V(vdd,vss))/0.01))*(24*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s24,vss)-0.5*V(vdd,vss))/0.01))*(25*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s25,vss)-0.5*V(vdd,vss))/0.01))*(26*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s26,vss)-0.5*V(vdd,vss))/0.01))*(27*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s27,vss)-0.5*V(vdd,vss))/0.01))*(28*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s28,vss)-0.5*V(vdd,vss))/0.01))*(29*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s29,vss)-0.5*V(vdd,vss))/0.01))*(30*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s30,vss)-0.5*V(vdd,vss))/0.01))*(31*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s31,vss)-0.5*V(vdd,vss))/0.01))*(32*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s32,vss)-0.5*V(vdd,vss))/0.01))*(33*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s33,vss)-0.5*V(vdd,vss))/0.01))*(34*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s34,vss)-0.5*V(vdd,vss))/0.01))*(35*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s35,vss)-0.5*V(vdd,vss))/0.01))*(36*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s36,vss)-0.5*V(vdd,vss))/0.01))*(37*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s37,vss)-0.5*V(vdd,vss))/0.01))*(38*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s38,vss)-0.5*V(vdd,vss))/0.01))*(39*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s39,vss)-0.5*V(vdd,vss))/0.01))*(40*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s40,vss)-0.5*V(vdd,vss))/0.01))*(41*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s41,vss)-0.5*V(vdd,vss))/0.01))*(42*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s42,vss)-0.5*V(vdd,vss))/0.01))*(43*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s43,vss)-0.5*V(vdd,vss))/0.01))*(44*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s44,vss)-0.5*V(vdd,vss))/0.01))*(45*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s45,vss)-0.5*V(vdd,vss))/0.01))*(46*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s46,vss)-0.5*V(vdd,vss))/0.01))*(47*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s47,vss)-0.5*V(vdd,vss))/0.01))*(48*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s48,vss)-0.5*V(vdd,vss))/0.01))*(49*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s49,vss)-0.5*V(vdd,vss))/0.01))*(50*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s50,vss)-0.5*V(vdd,vss))/0.01))*(51*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s51,vss)-0.5*V(vdd,vss))/0.01))*(52*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s52,vss)-0.5*V(vdd,vss))/0.01))*(53*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s53,vss)-0.5*V(vdd,vss))/0.01))*(54*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s54,vss)-0.5*V(vdd,vss))/0.01))*(55*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s55,vss)-0.5*V(vdd,vss))/0.01))*(56*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s56,vss)-0.5*V(vdd,vss))/0.01))*(57*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s57,vss)-0.5*V(vdd,vss))/0.01))*(58*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s58,vss)-0.5*V(vdd,vss))/0.01))*(59*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s59,vss)-0.5*V(vdd,vss))/0.01))*(60*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s60,vss)-0.5*V(vdd,vss))/0.01))*(61*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s61,vss)-0.5*V(vdd,vss))/0.01))*(62*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s62,vss)-0.5*V(vdd,vss))/0.01))*(63*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s63,vss)-0.5*V(vdd,vss))/0.01))*(64*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s64,vss)-0.5*V(vdd,vss))/0.01))*(65*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s65,vss)-0.5*V(vdd,vss))/0.01))*(66*V(vdd,vss)/68-V(out,vss))
+ + 0.5*(1+tanh((V(s66,vss)-0.5*V(vdd,vss))/0.01))*(67*V(vdd,vss)/68-V(out,vss))
+ )/(8.3k*rscale) + (0.5*V(vdd,vss)-V(out,vss))/1e9
.ends rdac_int

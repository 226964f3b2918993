* rdac_prop (stand-in): Alom's proportional RDAC as an ideal pair of one-hot tap selectors.
* Ports as cells/rdac_prop.sp. Taps j = 0..31 at vdd x (97 + j)/225 (a narrow window about mid-supply):
*   oup towards tap 16 + k for the one-hot up_k: vdd x (113 + k)/225
*   odn towards tap 15 - k for the one-hot dn_k: vdd x (112 - k)/225
*   each through R_out = 4.6 kohm x rscale, the string's Thevenin resistance at its centre plus the switch
*   at tt, as cells/lpf_prop.sp counts it (thresholds at vdd/2, 10 mV logistic). No select high: the
*   output floats (its filter holds; 1 Gohm to vdd/2 keeps the DC point defined); two high: their mean.
*   Rstr draws the string's current from vdd (13.5 kohm: 52 uA at tt) for the power meter.
.subckt rdac_prop
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 dn0 dn1 dn2 dn3 dn4 dn5 dn6
+ dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 oup odn vdd vss
Rstr vdd vss {13.5k*rscale}
Boup vss oup I = (
+ 0.5*(1+tanh((V(up0,vss)-0.5*V(vdd,vss))/0.01))*(113*V(vdd,vss)/225-V(oup,vss))
+ + 0.5*(1+tanh((V(up1,vss)-0.5*V(vdd,vss))/0.01))*(114*V(vdd,vss)/225-V(oup,vss))
+ + 0.5*(1+tanh((V(up2,vss)-0.5*V(vdd,vss))/0.01))*(115*V(vdd,vss)/225-V(oup,vss))
+ + 0.5*(1+tanh((V(up3,vss)-0.5*V(vdd,vss))/0.01))*(116*V(vdd,vss)/225-V(oup,vss))
+ + 0.5*(1+tanh((V(up4,vss)-0.5*V(vdd,vss))/0.01))*(117*V(vdd,vss)/225-V(oup,vss))
+ + 0.5*(1+tanh((V(up5,vss)-0.5*V(vdd,vss))/0.01))*(118*V(vdd,vss)/225-V(oup,vss))
+ + 0.5*(1+tanh((V(up6,vss)-0.5*V(vdd,vss))/0.01))*(119*V(vdd,vss)/225-V(oup,vss))
+ + 0.5*(1+tanh((V(up7,vss)-0.5*V(vdd,vss))/0.01))*(120*V(vdd,vss)/225-V(oup,vss))
+ + 0.5*(1+tanh((V(up8,vss)-0.5*V(vdd,vss))/0.01))*(121*V(vdd,vss)/225-V(oup,vss))
+ + 0.5*(1+tanh((V(up9,vss)-0.5*V(vdd,vss))/0.01))*(122*V(vdd,vss)/225-V(oup,vss))
+ + 0.5*(1+tanh((V(up10,vss)-0.5*V(vdd,vss))/0.01))*(123*V(vdd,vss)/225-V(oup,vss))
+ + 0.5*(1+tanh((V(up11,vss)-0.5*V(vdd,vss))/0.01))*(124*V(vdd,vss)/225-V(oup,vss))
+ + 0.5*(1+tanh((V(up12,vss)-0.5*V(vdd,vss))/0.01))*(125*V(vdd,vss)/225-V(oup,vss))
+ + 0.5*(1+tanh((V(up13,vss)-0.5*V(vdd,vss))/0.01))*(126*V(vdd,vss)/225-V(oup,vss))
+ + 0.5*(1+tanh((V(up14,vss)-0.5*V(vdd,vss))/0.01))*(127*V(vdd,vss)/225-V(oup,vss))
+ + 0.5*(1+tanh((V(up15,vss)-0.5*V(vdd,vss))/0.01))*(128*V(vdd,vss)/225-V(oup,vss))
+ )/(4.6k*rscale) + (0.5*V(vdd,vss)-V(oup,vss))/1e9
Bodn vss odn I = (
+ 0.5*(1+tanh((V(dn0,vss)-0.5*V(vdd,vss))/0.01))*(112*V(vdd,vss)/225-V(odn,vss))
+ + 0.5*(1+tanh((V(dn1,vss)-0.5*V(vdd,vss))/0.01))*(111*V(vdd,vss)/225-V(odn,vss))
+ + 0.5*(1+tanh((V(dn2,vss)-0.5*V(vdd,vss))/0.01))*(110*V(vdd,vss)/225-V(odn,vss))
+ + 0.5*(1+tanh((V(dn3,vss)-0.5*V(vdd,vss))/0.01))*(109*V(vdd,vss)/225-V(odn,vss))
+ + 0.5*(1+tanh((V(dn4,vss)-0.5*V(vdd,vss))/0.01))*(108*V(vdd,vss)/225-V(odn,vss))
+ + 0.5*(1+tanh((V(dn5,vss)-0.5*V(vdd,vss))/0.01))*(107*V(vdd,vss)/225-V(odn,vss))
+ + 0.5*(1+tanh((V(dn6,vss)-0.5*V(vdd,vss))/0.01))*(106*V(vdd,vss)/225-V(odn,vss))
+ + 0.5*(1+tanh((V(dn7,vss)-0.5*V(vdd,vss))/0.01))*(105*V(vdd,vss)/225-V(odn,vss))
+ + 0.5*(1+tanh((V(dn8,vss)-0.5*V(vdd,vss))/0.01))*(104*V(vdd,vss)/225-V(odn,vss))
+ + 0.5*(1+tanh((V(dn9,vss)-0.5*V(vdd,vss))/0.01))*(103*V(vdd,vss)/225-V(odn,vss))
+ + 0.5*(1+tanh((V(dn10,vss)-0.5*V(vdd,vss))/0.01))*(102*V(vdd,vss)/225-V(odn,vss))
+ + 0.5*(1+tanh((V(dn11,vss)-0.5*V(vdd,vss))/0.01))*(101*V(vdd,vss)/225-V(odn,vss))
+ + 0.5*(1+tanh((V(dn12,vss)-0.5*V(vdd,vss))/0.01))*(100*V(vdd,vss)/225-V(odn,vss))
+ + 0.5*(1+tanh((V(dn13,vss)-0.5*V(vdd,vss))/0.01))*(99*V(vdd,vss)/225-V(odn,vss))
+ + 0.5*(1+tanh((V(dn14,vss)-0.5*V(vdd,vss))/0.01))*(98*V(vdd,vss)/225-V(odn,vss))
+ + 0.5*(1+tanh((V(dn15,vss)-0.5*V(vdd,vss))/0.01))*(97*V(vdd,vss)/225-V(odn,vss))
+ )/(4.6k*rscale) + (0.5*V(vdd,vss)-V(odn,vss))/1e9
.ends rdac_prop

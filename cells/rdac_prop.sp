* rdac_prop: Alom proportional RDAC, a 32-tap string over a narrow window about mid-supply, split at its centre.
* vss - Rb - p0 - Ru - p1 ... p31 - Rt - vdd, Rb = Rt = 97 Ru, 31 Ru between taps: tap j = vdd x (97 + j)/225,
* 3.1 mV a tap at 0.7 V. One-hot up_k connects upper tap 16 + k to oup; one-hot dn_k connects lower tap 15 - k
* to odn (k = kp; kp = 0 still steps one tap [R9]). Every tap lies between 0.43 and 0.57 x vdd, at least
* 0.29 V below vdd at every corner, so an NMOS whose gate is the select itself passes it: no complement, no
* inverter, 32 transistors in all (a transmission gate and inverter per tap would be 128).
* Ru = 60 ohm: string 13.5 kohm, 52 uA at tt. Thevenin at the centre 56 Ru = 3.4 kohm, which sets lpf_prop's pole
* for the supply; a change of kp moves the halves apart and sees only the switch and the 0.5 kohm that adjacent
* taps differ by (self minus mutual resistance), which lets lpf_prop settle within one reference period.
* Ports: up0 .. up15, dn0 .. dn15 (active-high one-hot selects), oup, odn, vdd, vss.
.subckt rdac_prop
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 oup odn vdd vss
Rb vss p0 {5820*rscale} $ 97 Ru: sets the window's bottom at 0.431 vdd
Ru0 p0 p1 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru1 p1 p2 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru2 p2 p3 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru3 p3 p4 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru4 p4 p5 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru5 p5 p6 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru6 p6 p7 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru7 p7 p8 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru8 p8 p9 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru9 p9 p10 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru10 p10 p11 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru11 p11 p12 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru12 p12 p13 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru13 p13 p14 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru14 p14 p15 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru15 p15 p16 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru16 p16 p17 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru17 p17 p18 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru18 p18 p19 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru19 p19 p20 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru20 p20 p21 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru21 p21 p22 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru22 p22 p23 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru23 p23 p24 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru24 p24 p25 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru25 p25 p26 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru26 p26 p27 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru27 p27 p28 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru28 p28 p29 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru29 p29 p30 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Ru30 p30 p31 {60*rscale} $ unit: 3.1 mV a tap at 0.7 V, 52 uA in the string
Rt p31 vdd {5820*rscale} $ 97 Ru: sets the window's top at 0.569 vdd
Cw_p0 p0 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_p4 p4 vss {cwire}
Cw_p5 p5 vss {cwire}
Cw_p6 p6 vss {cwire}
Cw_p7 p7 vss {cwire}
Cw_p8 p8 vss {cwire}
Cw_p9 p9 vss {cwire}
Cw_p10 p10 vss {cwire}
Cw_p11 p11 vss {cwire}
Cw_p12 p12 vss {cwire}
Cw_p13 p13 vss {cwire}
Cw_p14 p14 vss {cwire}
Cw_p15 p15 vss {cwire}
Cw_p16 p16 vss {cwire}
Cw_p17 p17 vss {cwire}
Cw_p18 p18 vss {cwire}
Cw_p19 p19 vss {cwire}
Cw_p20 p20 vss {cwire}
Cw_p21 p21 vss {cwire}
Cw_p22 p22 vss {cwire}
Cw_p23 p23 vss {cwire}
Cw_p24 p24 vss {cwire}
Cw_p25 p25 vss {cwire}
Cw_p26 p26 vss {cwire}
Cw_p27 p27 vss {cwire}
Cw_p28 p28 vss {cwire}
Cw_p29 p29 vss {cwire}
Cw_p30 p30 vss {cwire}
Cw_p31 p31 vss {cwire}
* upper half: tap 16 + k to oup (0.50 to 0.57 vdd: the NMOS sees the least gate drive here)
Nup0 p16 up0 oup vss nmos_lvt nfin=48 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 48 fins: 0.45 kohm at 0.57 vdd (tt), under the 0.5 kohm between taps
Nup1 p17 up1 oup vss nmos_lvt nfin=48 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 48 fins: 0.45 kohm at 0.57 vdd (tt), under the 0.5 kohm between taps
Nup2 p18 up2 oup vss nmos_lvt nfin=48 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 48 fins: 0.45 kohm at 0.57 vdd (tt), under the 0.5 kohm between taps
Nup3 p19 up3 oup vss nmos_lvt nfin=48 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 48 fins: 0.45 kohm at 0.57 vdd (tt), under the 0.5 kohm between taps
Nup4 p20 up4 oup vss nmos_lvt nfin=48 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 48 fins: 0.45 kohm at 0.57 vdd (tt), under the 0.5 kohm between taps
Nup5 p21 up5 oup vss nmos_lvt nfin=48 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 48 fins: 0.45 kohm at 0.57 vdd (tt), under the 0.5 kohm between taps
Nup6 p22 up6 oup vss nmos_lvt nfin=48 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 48 fins: 0.45 kohm at 0.57 vdd (tt), under the 0.5 kohm between taps
Nup7 p23 up7 oup vss nmos_lvt nfin=48 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 48 fins: 0.45 kohm at 0.57 vdd (tt), under the 0.5 kohm between taps
Nup8 p24 up8 oup vss nmos_lvt nfin=48 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 48 fins: 0.45 kohm at 0.57 vdd (tt), under the 0.5 kohm between taps
Nup9 p25 up9 oup vss nmos_lvt nfin=48 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 48 fins: 0.45 kohm at 0.57 vdd (tt), under the 0.5 kohm between taps
Nup10 p26 up10 oup vss nmos_lvt nfin=48 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 48 fins: 0.45 kohm at 0.57 vdd (tt), under the 0.5 kohm between taps
Nup11 p27 up11 oup vss nmos_lvt nfin=48 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 48 fins: 0.45 kohm at 0.57 vdd (tt), under the 0.5 kohm between taps
Nup12 p28 up12 oup vss nmos_lvt nfin=48 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 48 fins: 0.45 kohm at 0.57 vdd (tt), under the 0.5 kohm between taps
Nup13 p29 up13 oup vss nmos_lvt nfin=48 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 48 fins: 0.45 kohm at 0.57 vdd (tt), under the 0.5 kohm between taps
Nup14 p30 up14 oup vss nmos_lvt nfin=48 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 48 fins: 0.45 kohm at 0.57 vdd (tt), under the 0.5 kohm between taps
Nup15 p31 up15 oup vss nmos_lvt nfin=48 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 48 fins: 0.45 kohm at 0.57 vdd (tt), under the 0.5 kohm between taps
* lower half: tap 15 - k to odn (0.43 to 0.50 vdd)
Ndn0 p15 dn0 odn vss nmos_lvt nfin=36 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 36 fins: 0.36 kohm at 0.50 vdd (tt), as the upper half
Ndn1 p14 dn1 odn vss nmos_lvt nfin=36 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 36 fins: 0.36 kohm at 0.50 vdd (tt), as the upper half
Ndn2 p13 dn2 odn vss nmos_lvt nfin=36 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 36 fins: 0.36 kohm at 0.50 vdd (tt), as the upper half
Ndn3 p12 dn3 odn vss nmos_lvt nfin=36 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 36 fins: 0.36 kohm at 0.50 vdd (tt), as the upper half
Ndn4 p11 dn4 odn vss nmos_lvt nfin=36 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 36 fins: 0.36 kohm at 0.50 vdd (tt), as the upper half
Ndn5 p10 dn5 odn vss nmos_lvt nfin=36 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 36 fins: 0.36 kohm at 0.50 vdd (tt), as the upper half
Ndn6 p9 dn6 odn vss nmos_lvt nfin=36 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 36 fins: 0.36 kohm at 0.50 vdd (tt), as the upper half
Ndn7 p8 dn7 odn vss nmos_lvt nfin=36 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 36 fins: 0.36 kohm at 0.50 vdd (tt), as the upper half
Ndn8 p7 dn8 odn vss nmos_lvt nfin=36 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 36 fins: 0.36 kohm at 0.50 vdd (tt), as the upper half
Ndn9 p6 dn9 odn vss nmos_lvt nfin=36 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 36 fins: 0.36 kohm at 0.50 vdd (tt), as the upper half
Ndn10 p5 dn10 odn vss nmos_lvt nfin=36 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 36 fins: 0.36 kohm at 0.50 vdd (tt), as the upper half
Ndn11 p4 dn11 odn vss nmos_lvt nfin=36 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 36 fins: 0.36 kohm at 0.50 vdd (tt), as the upper half
Ndn12 p3 dn12 odn vss nmos_lvt nfin=36 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 36 fins: 0.36 kohm at 0.50 vdd (tt), as the upper half
Ndn13 p2 dn13 odn vss nmos_lvt nfin=36 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 36 fins: 0.36 kohm at 0.50 vdd (tt), as the upper half
Ndn14 p1 dn14 odn vss nmos_lvt nfin=36 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 36 fins: 0.36 kohm at 0.50 vdd (tt), as the upper half
Ndn15 p0 dn15 odn vss nmos_lvt nfin=36 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 36 fins: 0.36 kohm at 0.50 vdd (tt), as the upper half
.ends rdac_prop

* rdac_prop stand-in: two one-hot selectors of switches through R_out
.subckt rdac_prop
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 dn0 dn1 dn2 dn3 dn4 dn5 dn6
+ dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 oup odn vdd vss
Rstr vdd vss {13.5k*rscale}
Eu0 tu0 vss vdd vss 0.5022222222
Su0 tu0 oup up0 vss rdac_prop_sw
Eu1 tu1 vss vdd vss 0.5066666667
Su1 tu1 oup up1 vss rdac_prop_sw
Eu2 tu2 vss vdd vss 0.5111111111
Su2 tu2 oup up2 vss rdac_prop_sw
Eu3 tu3 vss vdd vss 0.5155555556
Su3 tu3 oup up3 vss rdac_prop_sw
Eu4 tu4 vss vdd vss 0.5200000000
Su4 tu4 oup up4 vss rdac_prop_sw
Eu5 tu5 vss vdd vss 0.5244444444
Su5 tu5 oup up5 vss rdac_prop_sw
Eu6 tu6 vss vdd vss 0.5288888889
Su6 tu6 oup up6 vss rdac_prop_sw
Eu7 tu7 vss vdd vss 0.5333333333
Su7 tu7 oup up7 vss rdac_prop_sw
Eu8 tu8 vss vdd vss 0.5377777778
Su8 tu8 oup up8 vss rdac_prop_sw
Eu9 tu9 vss vdd vss 0.5422222222
Su9 tu9 oup up9 vss rdac_prop_sw
Eu10 tu10 vss vdd vss 0.5466666667
Su10 tu10 oup up10 vss rdac_prop_sw
Eu11 tu11 vss vdd vss 0.5511111111
Su11 tu11 oup up11 vss rdac_prop_sw
Eu12 tu12 vss vdd vss 0.5555555556
Su12 tu12 oup up12 vss rdac_prop_sw
Eu13 tu13 vss vdd vss 0.5600000000
Su13 tu13 oup up13 vss rdac_prop_sw
Eu14 tu14 vss vdd vss 0.5644444444
Su14 tu14 oup up14 vss rdac_prop_sw
Eu15 tu15 vss vdd vss 0.5688888889
Su15 tu15 oup up15 vss rdac_prop_sw
Ed0 td0 vss vdd vss 0.4977777778
Sd0 td0 odn dn0 vss rdac_prop_sw
Ed1 td1 vss vdd vss 0.4933333333
Sd1 td1 odn dn1 vss rdac_prop_sw
Ed2 td2 vss vdd vss 0.4888888889
Sd2 td2 odn dn2 vss rdac_prop_sw
Ed3 td3 vss vdd vss 0.4844444444
Sd3 td3 odn dn3 vss rdac_prop_sw
Ed4 td4 vss vdd vss 0.4800000000
Sd4 td4 odn dn4 vss rdac_prop_sw
Ed5 td5 vss vdd vss 0.4755555556
Sd5 td5 odn dn5 vss rdac_prop_sw
Ed6 td6 vss vdd vss 0.4711111111
Sd6 td6 odn dn6 vss rdac_prop_sw
Ed7 td7 vss vdd vss 0.4666666667
Sd7 td7 odn dn7 vss rdac_prop_sw
Ed8 td8 vss vdd vss 0.4622222222
Sd8 td8 odn dn8 vss rdac_prop_sw
Ed9 td9 vss vdd vss 0.4577777778
Sd9 td9 odn dn9 vss rdac_prop_sw
Ed10 td10 vss vdd vss 0.4533333333
Sd10 td10 odn dn10 vss rdac_prop_sw
Ed11 td11 vss vdd vss 0.4488888889
Sd11 td11 odn dn11 vss rdac_prop_sw
Ed12 td12 vss vdd vss 0.4444444444
Sd12 td12 odn dn12 vss rdac_prop_sw
Ed13 td13 vss vdd vss 0.4400000000
Sd13 td13 odn dn13 vss rdac_prop_sw
Ed14 td14 vss vdd vss 0.4355555556
Sd14 td14 odn dn14 vss rdac_prop_sw
Ed15 td15 vss vdd vss 0.4311111111
Sd15 td15 odn dn15 vss rdac_prop_sw
Rflu oup vhalf 1e9
Rfld odn vhalf 1e9
Ehalf vhalf vss vdd vss 0.5
.ends rdac_prop
.model rdac_prop_sw sw vt={vdd/2} vh={0.05*vdd} ron={4.6k*rscale} roff=1e12

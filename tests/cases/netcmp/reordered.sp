* ref.sp in another order, with other device and internal net names and R and C pins turned round
.subckt cmp a b y vdd vss
Cwire_2 vss n2 {cwire}
N4 y n1 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)}
Rload vss y {1000*rscale}
N2 n2 b vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)}
N5 n1 b vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)}
Cload vss n1 {1f*cscale}
N3 y n1 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)}
N1 n1 a n2 vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)}
Cwire_1 n1 vss {cwire}
N6 n1 a vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)}
.ends cmp

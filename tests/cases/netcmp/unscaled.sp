* ref.sp with R1 not scaled by rscale
.subckt cmp a b y vdd vss
Npa x a vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)}
Npb x b vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nna x a m vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nnb m b vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nip y x vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nin y x vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)}
R1 y vss {1k}
C1 x vss {1f*cscale}
Cw_x x vss {cwire}
Cw_m m vss {cwire}
.ends cmp

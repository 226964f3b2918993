* pmux: Alom proportional mux. Two transmission gates steered by s = bb (the sampler's q): out = a (upper
* proportional level) when s = 1 (ring late: speed up), else b. Its own inverter makes s's complement.
* out drives the vtp gates of the three line stages, about 3 fF plus wire: out must settle within 1 % of the
* step within 200 ps at tt. Both levels sit near vdd/2 (0.43 to 0.57 vdd), where NMOS and PMOS conduct alike.
* Ports: a (upper level, from lpf_prop on oup), b (lower level, from lpf_prop on odn), s, out, vdd, vss.
.subckt pmux a b s out vdd vss
Ninvp sb s vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ minimum: drives only two 2-fin gates
Ninvn sb s vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ minimum: as its PMOS
Nan out s a vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 2 fins each side: gate about 4 kohm at vdd/2, 15 ps on 3.5 fF
Nap out sb a vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as its NMOS; equal fins cancel most of the injected charge
Nbn out sb b vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as the a gate
Nbp out s b vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as the a gate
Cw_sb sb vss {cwire}
.ends pmux

* outbuf: Alom's output buffer. Two tapered inverter chains (1 : 3 : 10 : 40 fins, ratios 3 to 4),
* one a side, driving the serializer input (20 fF a side) from the ring's stage 2 (ip = s2.op,
* in = s2.on). op follows ip, on follows in (four inversions a side). The ring's nodes swing about
* 0.15 to 0.70 V, so their crossing sits above an inverter's threshold: alone, each side's first
* inverter switched early on a rising input and late on a falling one (duty 56 %, op/on skew 13 ps).
* Cross-coupled inverter pairs after the first and second stages make the two sides switch
* together, at the average of their thresholds' times, which is the inputs' crossing; a third pair on
* op/on holds the outputs' crossings together.
* Budget (Alom architecture): duty 50 +- 2 %, 20-80 % edges <= 15 ps into 20 fF, 0.8 mW at 5 GHz tt.
* Sizes: 1 fin of gate cap is about 0.06 fF, 1 fin drives about 40 uA (tt, 0.7 V). 20 fF over
* 0.42 V in 15 ps needs about 0.56 mA, i.e. 14 fins on; 40 fins give the 20-80 % edge with margin
* at ss (0.75 x tt drive).
.subckt outbuf ip in op on vdd vss
* side p: ip -> p1 -> p2 -> p3 -> op
Np1p p1 ip vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: the ring sees 2 fins, as small as it gets
Np1n p1 ip vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1 fin: light load on the ring's stage 2
Np2p p2 p1 vdd vdd pmos_lvt nfin=3 l=20n delvtrand={agauss(0,vt_sigma,1)} $ taper x3
Np2n p2 p1 vss vss nmos_lvt nfin=3 l=20n delvtrand={agauss(0,vt_sigma,1)} $ taper x3
Np3p p3 p2 vdd vdd pmos_lvt nfin=10 l=20n delvtrand={agauss(0,vt_sigma,1)} $ taper x3.3
Np3n p3 p2 vss vss nmos_lvt nfin=10 l=20n delvtrand={agauss(0,vt_sigma,1)} $ taper x3.3
Np4p op p3 vdd vdd pmos_lvt nfin=40 l=20n delvtrand={agauss(0,vt_sigma,1)} $ taper x4; 20-80 % edge into 20 fF: 14 ps at ss
Np4n op p3 vss vss nmos_lvt nfin=40 l=20n delvtrand={agauss(0,vt_sigma,1)} $ taper x4; 20-80 % edge into 20 fF: 14 ps at ss
* side n: in -> n1 -> n2 -> n3 -> on (the same chain)
Nn1p n1 in vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as Np1p
Nn1n n1 in vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as Np1n
Nn2p n2 n1 vdd vdd pmos_lvt nfin=3 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as Np2p
Nn2n n2 n1 vss vss nmos_lvt nfin=3 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as Np2n
Nn3p n3 n2 vdd vdd pmos_lvt nfin=10 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as Np3p
Nn3n n3 n2 vss vss nmos_lvt nfin=10 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as Np3n
Nn4p on n3 vdd vdd pmos_lvt nfin=40 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as Np4p
Nn4n on n3 vss vss nmos_lvt nfin=40 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as Np4n
* cross-coupled pair on the outputs: a quarter of the last stage, enough to align the crossings,
* small enough that each side still switches within its edge budget
Nxpp op on vdd vdd pmos_lvt nfin=10 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1/4 of the last stage
Nxpn op on vss vss nmos_lvt nfin=10 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1/4 of the last stage
Nxnp on op vdd vdd pmos_lvt nfin=10 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1/4 of the last stage
Nxnn on op vss vss nmos_lvt nfin=10 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 1/4 of the last stage
* cross-coupled pairs between the sides: as strong as the first stage at p1/n1, so the two sides
* switch at the inputs' crossing; 2 fins at p2/n2 clean up what is left
Nx1pp p1 n1 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as strong as the first inverter: the pair sets the switching time
Nx1pn p1 n1 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as Nx1pp
Nx1np n1 p1 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as Nx1pp
Nx1nn n1 p1 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as Nx1pp
Nx2pp p2 n2 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 2/3 of the second stage: aligns what the first pair leaves
Nx2pn p2 n2 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as Nx2pp
Nx2np n2 p2 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as Nx2pp
Nx2nn n2 p2 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as Nx2pp
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
.ends outbuf

* edge_mux: the ring's fourth, non-inverting stage (docs/interfaces.md).
*   yp = en & (sel ? bp : ap),  yn = !en | (sel ? bn : an)
* sel = 1 passes b (the reference), sel = 0 passes a (the ring); en = 0 holds yp low and yn high, so
* the next rising edge of the selected input restarts the ring.
* Two gate levels on each side:
*   p side: xa = nand3(ap, seln, en), xb = nand3(bp, sel, en), yp = nand2(xa, xb)
*   n side: wa = nand2(an, seln),     wb = nand2(bn, sel),     yn = nand3(wa, wb, en)
* Each side's edge crosses one 3-stack pull-down and one 2-stack pull-up (or the converse), so the
* p and n edges match. The a and b paths are mirror images: the data input sits at the top of its
* first-level stack, and the second-level gates use split stacks (xa over xb in parallel with xb
* over xa), so a-to-y and b-to-y see the same devices in the same places; only mismatch separates them.
* Minimum length on the signal path: the mux is a fixed part of the ring's delay, so it is kept fast
* (13.5 ps rising, 14.3 ps falling at tt from 20 ps edges into stage 1), which leaves the tuned stages
* a larger share of the period. a-to-y and b-to-y agree within 0.04 ps at tt, ss and ff (nominal).
.subckt edge_mux ap an bp bn sel en yp yn vdd vss
* sel inverter: static control, minimum size
Nselp seln sel vdd vdd pmos_lvt nfin=1 l=40n delvtrand={agauss(0,vt_sigma,1)}
Nseln seln sel vss vss nmos_lvt nfin=1 l=40n delvtrand={agauss(0,vt_sigma,1)}
* xa = nand3(ap, seln, en): data PMOS 4 fins for the rising edge, stack 6 fins for the 3-high pull-down
Nxap xa ap vdd vdd pmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nxas xa seln vdd vdd pmos_lvt nfin=1 l=40n delvtrand={agauss(0,vt_sigma,1)}
Nxae xa en vdd vdd pmos_lvt nfin=1 l=40n delvtrand={agauss(0,vt_sigma,1)}
Nxan1 xa ap xa1 vss nmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nxan2 xa1 seln xa2 vss nmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nxan3 xa2 en vss vss nmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)}
* xb = nand3(bp, sel, en): the mirror image of xa
Nxbp xb bp vdd vdd pmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nxbs xb sel vdd vdd pmos_lvt nfin=1 l=40n delvtrand={agauss(0,vt_sigma,1)}
Nxbe xb en vdd vdd pmos_lvt nfin=1 l=40n delvtrand={agauss(0,vt_sigma,1)}
Nxbn1 xb bp xb1 vss nmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nxbn2 xb1 sel xb2 vss nmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nxbn3 xb2 en vss vss nmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)}
* yp = nand2(xa, xb): 6-fin PMOS to drive stage 1 (16 + 4 fins of gate); split 4-fin stacks
Nypa yp xa vdd vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nypb yp xb vdd vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nyna yp xa yp1 vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nynb yp1 xb vss vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nync yp xb yp2 vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nynd yp2 xa vss vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)}
* wa = nand2(an, seln), wb = nand2(bn, sel): data PMOS 4 fins, 2-high stack 4 fins
Nwap wa an vdd vdd pmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nwas wa seln vdd vdd pmos_lvt nfin=1 l=40n delvtrand={agauss(0,vt_sigma,1)}
Nwan1 wa an wa1 vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nwan2 wa1 seln vss vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nwbp wb bn vdd vdd pmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nwbs wb sel vdd vdd pmos_lvt nfin=1 l=40n delvtrand={agauss(0,vt_sigma,1)}
Nwbn1 wb bn wb1 vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nwbn2 wb1 sel vss vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)}
* yn = nand3(wa, wb, en): 6-fin PMOS like yp; split 6-fin stacks over a shared 12-fin en device
Nzpa yn wa vdd vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nzpb yn wb vdd vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nzpe yn en vdd vdd pmos_lvt nfin=1 l=40n delvtrand={agauss(0,vt_sigma,1)}
Nzna yn wa yn1 vss nmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nznb yn1 wb yn3 vss nmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nznc yn wb yn2 vss nmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nznd yn2 wa yn3 vss nmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)}
Nzne yn3 en vss vss nmos_lvt nfin=12 l=20n delvtrand={agauss(0,vt_sigma,1)}
* wire load on every internal net
Cw_seln seln vss {cwire}
Cw_xa xa vss {cwire}
Cw_xa1 xa1 vss {cwire}
Cw_xa2 xa2 vss {cwire}
Cw_xb xb vss {cwire}
Cw_xb1 xb1 vss {cwire}
Cw_xb2 xb2 vss {cwire}
Cw_yp1 yp1 vss {cwire}
Cw_yp2 yp2 vss {cwire}
Cw_wa wa vss {cwire}
Cw_wa1 wa1 vss {cwire}
Cw_wb wb vss {cwire}
Cw_wb1 wb1 vss {cwire}
Cw_yn1 yn1 vss {cwire}
Cw_yn2 yn2 vss {cwire}
Cw_yn3 yn3 vss {cwire}
.ends edge_mux

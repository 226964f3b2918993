* bias: beta multiplier with start-up; nbias is the gate of an NMOS mirror (2 fins, L = 40 nm)
* carrying 20 uA (docs/interfaces.md). The line stages mirror it into their tails.
* Loop: Nm1 (diode, the 2-fin reference) and Nm4 (PMOS mirror) carry I; Nm2 (4 x Nm1) runs at the
* same current with its source raised by I*Rs, so I is set by Rs (ideal, spread with rscale).
* Start-up: with no current nbias is low, Nsu2 is off, the long Nsu3 pulls su high and Nsu1 pulls the
* PMOS gates low until current flows; then Nsu2 pulls su to ground and Nsu1 is off (leakage only).
* Nominal 19.7 / 18.3 / 18.7 uA (tt / ss / ff) in a 2-fin mirror at 0.3 V. With 12 mV mismatch the
* current moves about 35 % rms (20 seeds; one settles at 0.3 uA, a low state the start-up does not
* leave): the line therefore takes only a 1 x share of its tail from nbias (cells/line_stage.sp).
.subckt bias nbias vdd vss
* reference: the size every mirror of nbias counts in (2 fins, L = 40 nm, 20 uA)
Nm1 nbias nbias vss vss nmos_lvt nfin=2 l=40n delvtrand={agauss(0,vt_sigma,1)}
* 4 x the reference: the Vgs difference across Rs sets the current
Nm2 pg nbias ns vss nmos_lvt nfin=8 l=40n delvtrand={agauss(0,vt_sigma,1)}
Rs ns vss {5.1k*rscale}
* PMOS mirror, 8 fins: |Vgs| low enough to leave Nm2 and Nm1 in saturation at 0.665 V
Nm3 pg pg vdd vdd pmos_lvt nfin=8 l=40n delvtrand={agauss(0,vt_sigma,1)}
Nm4 nbias pg vdd vdd pmos_lvt nfin=8 l=40n delvtrand={agauss(0,vt_sigma,1)}
* start-up: Nsu3 long and weak (a few uA at most), Nsu2 strong enough to hold su near ground in operation
Nsu3 su vss vdd vdd pmos_lvt nfin=1 l=2u delvtrand={agauss(0,vt_sigma,1)}
Nsu2 su nbias vss vss nmos_lvt nfin=4 l=40n delvtrand={agauss(0,vt_sigma,1)}
Nsu1 pg su vss vss nmos_lvt nfin=1 l=40n delvtrand={agauss(0,vt_sigma,1)}
* wire load on every internal net
Cw_pg pg vss {cwire}
Cw_ns ns vss {cwire}
Cw_su su vss {cwire}
.ends bias

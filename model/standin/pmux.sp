* pmux (stand-in): Alom's proportional mux as an ideal switch. Ports as cells/pmux.sp.
*   out = a when s > vdd/2, else b (a logistic blend 10 mV wide about vdd/2 while s crosses)
* An ideal voltage source: no on-resistance, no charge injection, no load on a or b.
.subckt pmux a b s out vdd vss
Bout out vss V = V(b,vss) + (V(a,vss)-V(b,vss))*0.5*(1+tanh((V(s,vss)-0.5*V(vdd,vss))/0.01))
.ends pmux

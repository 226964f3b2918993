* pmux stand-in: ideal switch
.subckt pmux a b s out vdd vss
Bout out vss V = V(b,vss) + (V(a,vss)-V(b,vss))*0.5*(1+tanh((V(s,vss)-0.5*V(vdd,vss))/0.01))
.ends pmux

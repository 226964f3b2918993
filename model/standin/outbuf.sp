* outbuf stand-in: ideal buffer
.subckt outbuf ip in op on vdd vss
Cip ip vss 0.1f
Cin in vss 0.1f
Bop op vss V = V(ip, vss)
Bon on vss V = V(in, vss)
.ends outbuf

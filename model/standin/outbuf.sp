* outbuf (stand-in): Alom's output buffer as an ideal buffer. Ports as cells/outbuf.sp.
*   op = ip, on = in: ideal voltage sources, no delay; each input is 0.1 fF.
* It leaves out the buffer's delay, edge shaping, duty-cycle correction and its power.
.subckt outbuf ip in op on vdd vss
Cip ip vss 0.1f
Cin in vss 0.1f
Bop op vss V = V(ip, vss)
Bon on vss V = V(in, vss)
.ends outbuf

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=pmos
format="@name @pinlist pmos_rvt nfin=@nfin l=@l delvtrand=\{agauss(0,vt_sigma,1)\}"
template="name=N1 nfin=1 l=20n"}
V {}
S {}
E {}
L 4 5 -30 5 30 {}
L 4 5 -20 20 -20 {}
L 4 20 -30 20 -20 {}
L 4 5 20 20 20 {}
L 4 20 20 20 30 {}
L 4 -5 -15 -5 15 {}
L 4 -20 0 -12.5 0 {}
L 4 5 0 20 0 {}
L 4 10 -20 15 -25 {}
L 4 10 -20 15 -15 {}
A 4 -8.75 0 3.75 0 360 {}
B 5 17.5 27.5 22.5 32.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 -32.5 22.5 -27.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@name} -15 -32 0 1 0.2 0.2 {}
T {rvt @nfin f @l} -15 10 0 1 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=parax_cap
format="@name @pinlist @gnd \{cwire\}"
template="name=Cw_1 gnd=vss"}
V {}
S {}
E {}
L 4 0 -10 0 0 {}
L 4 -5 0 5 0 {}
L 4 -5 5 5 5 {}
L 4 0 5 0 12.5 {}
L 4 -2.5 12.5 2.5 12.5 {}
L 4 -2.5 12.5 0 15 {}
L 4 0 15 2.5 12.5 {}
B 5 -2.5 -12.5 2.5 -7.5 {name=p dir=inout}
T {@name} 7.5 -2.5 0 0 0.15 0.15 {}
T {cwire to @gnd} 7.5 7.5 0 0 0.15 0.15 {}

* bias stand-in: nbias as a fixed voltage, 0.435 V at tt, 0.471 V at ss, 0.405 V at ff
.param nbias_v=0.435
.subckt bias nbias vdd vss
Vnb nbias vss {nbias_v}
.ends bias

* bias (stand-in): Alom's bias as a fixed voltage. Ports as cells/bias.sp.
* nbias is the gate voltage of a 2-fin, L = 40 nm nmos_lvt carrying 20 uA (docs/interfaces.md):
* 0.435 V at tt (0.7 V, 25 C); 0.471 V at ss (0.665 V, 125 C) and 0.405 V at ff (0.735 V, -40 C),
* from a diode-connected device swept in /tmp runs of this stand-in's design (model/README.md).
* Set .param nbias_v for another corner. No output resistance, no supply current.
.param nbias_v=0.435
.subckt bias nbias vdd vss
Vnb nbias vss {nbias_v}
.ends bias

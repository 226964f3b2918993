* line: the Alom delay line, edge_mux then three line_stages (docs/interfaces.md).
* Included by benches (never listed as a cell). The cells come from the bench's netlist.
*   a = ring feedback (ap/an = stage 3's op/on), b = reference (rp/rn)
*   k1p/k1n = stage 1's op/on: the counter's clock, high from T/4 before ap's rising edge to T/4 after
*   k2p/k2n = stage 2's op/on: the output buffer's input
.subckt line rp rn sel en vti vtp b0 b1 b2 b3 nbias ap an k1p k1n k2p k2n vdd vss
Xmux ap an rp rn sel en yp yn vdd vss edge_mux
Xs1 yp yn k1p k1n vti vtp b0 b1 b2 b3 nbias vdd vss line_stage
Xs2 k1p k1n k2p k2n vti vtp b0 b1 b2 b3 nbias vdd vss line_stage
Xs3 k2p k2n ap an vti vtp b0 b1 b2 b3 nbias vdd vss line_stage
* wire load on the internal nets (the ports' nets carry theirs where they are wired)
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
.ends line

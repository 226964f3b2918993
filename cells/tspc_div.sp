* tspc_div: Alom's synchronous counter and replacement window. Clocked by the ring's stage 1
* (ckp = s1.op, ckn = s1.on). A 4-bit up-counter of true-single-phase flops counts from the load
* value L = 16 - N to the terminal state 1111 and reloads L: N = 14 + {n1,n0} (code 11 also 16), so
* L = 0010, 0001, 0000; at N = 16 the reload is the natural wrap.
*   sel = ckp AND tc AND en, tc = (q = 1111). The flops take ckn's rising edge (ckp falling), so tc
*         changes only while ckp is low and sel is ckp's own high phase, T/4 before to T/4 after the
*         ring's rising edge at the mux's a input [R1], once every N cycles; sel is low while en = 0.
*   ld    forces every flop to 1 (the terminal state) and stops the flops' clock: with the ring held
*         (ckp static high) sel is then high, and the next reference edge restarts the ring through the
*         mux and the counter moves on to L at ckp's first falling edge. A keeper on each flop, on
*         only while the flop clock is low, holds the 1 while the held ring leaves the flops unclocked
*         (without it the state leaks away within 100 ns at ss, 125 C).
*   dv    = q3: rises once every N line cycles whatever en (high for 8 of the N cycles).
* Next state (q3..q0, both polarities from each flop):
*   d0 = not q0 or (tc and N = 15)       d1 = (q1 xor q0) or (tc and N = 14)
*   d2 = q2 xor (q1 q0)                   d3 = q3 xor (q2 q1 q0)
* Flop (Yuan-Svensson, positive edge): stage 1 x = not d while clk is low; stage 2 y precharged high
* while clk is low, y = d at clk's rise; stage 3 qb = not y while clk is high, floating while it is low.
* Sizes: 1 fin unless said (gate about 0.06 fF a fin). Critical path: ckp's fall to g's rise (clock
* buffer, flop, q, tcb, g: 6 gates) within half a period, before ckp rises again.
* Budget (Alom architecture): counts to 1.2 x the line's top frequency at each corner, 0.5 mW.
.subckt tspc_div ckp ckn n0 n1 en ld sel dv vdd vss

* flop clock: ckn buffered, held low while ld = 1 (clk = ckn and not ld)
Nck1p ckb ckn vdd vdd pmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ 4 fins: ckn then carries ckp's load (the sel NAND, 8 fins), so stage 1's two sides stay matched
Nck1n ckb ckn vss vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as Nck1p
Nck2pa ck1 ckb vdd vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NOR(ckb, ld): two PMOS in series, 6 fins each for a sharp edge into 16 fins of flop clock gates
Nck2pb clk ld ck1 vdd pmos_lvt nfin=6 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NOR(ckb, ld), as Nck2pa
Nck2na clk ckb vss vss nmos_lvt nfin=3 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NOR(ckb, ld) pull-down, 3 fins: as fast as the PMOS stack
Nck2nb clk ld vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ holds clk low while ld = 1: static, 1 fin
* flop 0: d0 -> qb0 (stage 3), q0 = not qb0
N0s1pa m1_0 d0 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 1: p latch, transparent while clk is low
N0s1pb x0 clk m1_0 vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 1 clock
N0s1n x0 d0 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 1 pull-down
N0s2p y0 clk vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 2 precharge
N0s2na y0 x0 m2_0 vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 2 evaluate: 2 fins in series, y falls before stage 3 can dip qb
N0s2nb m2_0 clk vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 2 clock, as N0s2na
N0s3p qb0 y0 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 3 pull-up
N0s3na qb0 clk m3_0 vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 3 clock
N0s3nb m3_0 y0 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 3 pull-down
N0ip q0 qb0 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ q: drives the next-state logic and the keeper
N0in q0 qb0 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ q
N0kp qb0 q0 mk0 vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ keeper: holds qb low (q = 1) while clk is low ...
N0kc mk0 ckb vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ ... and only then (ckb high): no fight with stage 3 when it evaluates
N0ld qb0 ld vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ load: qb low, q = 1 (only while clk is held low, no contention)
* flop 1: d1 -> qb1 (stage 3), q1 = not qb1
N1s1pa m1_1 d1 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 1: p latch, transparent while clk is low
N1s1pb x1 clk m1_1 vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 1 clock
N1s1n x1 d1 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 1 pull-down
N1s2p y1 clk vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 2 precharge
N1s2na y1 x1 m2_1 vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 2 evaluate: 2 fins in series, y falls before stage 3 can dip qb
N1s2nb m2_1 clk vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 2 clock, as N1s2na
N1s3p qb1 y1 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 3 pull-up
N1s3na qb1 clk m3_1 vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 3 clock
N1s3nb m3_1 y1 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 3 pull-down
N1ip q1 qb1 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ q: drives the next-state logic and the keeper
N1in q1 qb1 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ q
N1kp qb1 q1 mk1 vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ keeper: holds qb low (q = 1) while clk is low ...
N1kc mk1 ckb vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ ... and only then (ckb high): no fight with stage 3 when it evaluates
N1ld qb1 ld vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ load: qb low, q = 1 (only while clk is held low, no contention)
* flop 2: d2 -> qb2 (stage 3), q2 = not qb2
N2s1pa m1_2 d2 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 1: p latch, transparent while clk is low
N2s1pb x2 clk m1_2 vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 1 clock
N2s1n x2 d2 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 1 pull-down
N2s2p y2 clk vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 2 precharge
N2s2na y2 x2 m2_2 vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 2 evaluate: 2 fins in series, y falls before stage 3 can dip qb
N2s2nb m2_2 clk vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 2 clock, as N2s2na
N2s3p qb2 y2 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 3 pull-up
N2s3na qb2 clk m3_2 vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 3 clock
N2s3nb m3_2 y2 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 3 pull-down
N2ip q2 qb2 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ q: drives the next-state logic and the keeper
N2in q2 qb2 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ q
N2kp qb2 q2 mk2 vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ keeper: holds qb low (q = 1) while clk is low ...
N2kc mk2 ckb vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ ... and only then (ckb high): no fight with stage 3 when it evaluates
N2ld qb2 ld vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ load: qb low, q = 1 (only while clk is held low, no contention)
* flop 3: d3 -> qb3 (stage 3), q3 = not qb3
N3s1pa m1_3 d3 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 1: p latch, transparent while clk is low
N3s1pb x3 clk m1_3 vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 1 clock
N3s1n x3 d3 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 1 pull-down
N3s2p y3 clk vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 2 precharge
N3s2na y3 x3 m2_3 vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 2 evaluate: 2 fins in series, y falls before stage 3 can dip qb
N3s2nb m2_3 clk vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 2 clock, as N3s2na
N3s3p qb3 y3 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 3 pull-up
N3s3na qb3 clk m3_3 vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 3 clock
N3s3nb m3_3 y3 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ stage 3 pull-down
N3ip q3 qb3 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ q: drives the next-state logic and the keeper
N3in q3 qb3 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ q
N3kp qb3 q3 mk3 vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ keeper: holds qb low (q = 1) while clk is low ...
N3kc mk3 ckb vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ ... and only then (ckb high): no fight with stage 3 when it evaluates
N3ld qb3 ld vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ load: qb low, q = 1 (only while clk is held low, no contention)
* carries: c2 = q1 q0, c3 = q2 c2 (each with its complement); the terminal state tcb = not(q3 q2 q1 q0)
* in one gate: it must settle within half a period of the flop clock, the counter's critical path
Nc2pa c2b q1 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NAND2
Nc2pb c2b q0 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NAND2
Nc2na c2b q1 nc2 vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NAND2, 2 in series
Nc2nb nc2 q0 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NAND2, 2 in series
Nc2ip c2 c2b vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ inverter
Nc2in c2 c2b vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ inverter
Nc3pa c3b q2 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NAND2
Nc3pb c3b c2 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NAND2
Nc3na c3b q2 nc3 vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NAND2, 2 in series
Nc3nb nc3 c2 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NAND2, 2 in series
Nc3ip c3 c3b vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ inverter
Nc3in c3 c3b vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ inverter
Ntcpa tcb q3 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NAND4
Ntcpb tcb q2 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NAND4
Ntcpc tcb q1 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NAND4
Ntcpd tcb q0 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NAND4
Ntcna tcb q0 ntca vss nmos_lvt nfin=3 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NAND4, 4 in series, 3 fins: q0, the bit that enters 1111, nearest the output
Ntcnb ntca q1 ntcb vss nmos_lvt nfin=3 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NAND4
Ntcnc ntcb q2 ntcc vss nmos_lvt nfin=3 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NAND4
Ntcnd ntcc q3 vss vss nmos_lvt nfin=3 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NAND4
* d0 = not(q0 and (tcb or n1 or n0b)) = not q0 or (tc and N = 15): OAI31, N = 15 is n1 n0 = 01
Nn0ip n0b n0 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ static select
Nn0in n0b n0 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ static select
Nd0pa d0 q0 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ OAI31: q0
Nd0pb pd0a tcb vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ OAI31: tcb, n1, n0b in series, 2 fins each
Nd0pc pd0b n1 pd0a vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ OAI31
Nd0pd d0 n0b pd0b vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ OAI31
Nd0na d0 q0 nd0 vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ OAI31: q0 in series with tcb || n1 || n0b
Nd0nb nd0 tcb vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ OAI31
Nd0nc nd0 n1 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ OAI31
Nd0nd nd0 n0b vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ OAI31
* ox1 = not((q1 or q0) and c2b) = not(q1 xor q0), static (the flops' qb nodes float while clk is low and
* must not feed a pass gate); d1 = not(ox1 and (tcb or n1 or n0)) = (q1 xor q0) or (tc and N = 14):
* OAI31, N = 14 is n1 n0 = 00
Nx1pa px1 q1 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ OAI21: q1, q0 in series
Nx1pb ox1 q0 px1 vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ OAI21: q1, q0 in series
Nx1pc ox1 c2b vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ OAI21: c2b
Nx1na ox1 c2b nx1 vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ OAI21: c2b in series with q1 || q0
Nx1nb nx1 q1 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ OAI21
Nx1nc nx1 q0 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ OAI21
Nd1pa d1 ox1 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ OAI31: ox1
Nd1pb pd1a tcb vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ OAI31: tcb, n1, n0 in series, 2 fins each
Nd1pc pd1b n1 pd1a vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ OAI31
Nd1pd d1 n0 pd1b vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ OAI31
Nd1na d1 ox1 nd1 vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ OAI31: ox1 in series with tcb || n1 || n0
Nd1nb nd1 tcb vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ OAI31
Nd1nc nd1 n1 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ OAI31
Nd1nd nd1 n0 vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ OAI31
* d2 = q2 xor c2, d3 = q3 xor c3 (transmission-gate muxes: the carry's complement when the bit is 1)
Nd2na d2 q2 c2b vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ pass c2b while q2 = 1
Nd2pa d2 qb2 c2b vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ pass c2b while q2 = 1
Nd2nb d2 qb2 c2 vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ pass c2 while q2 = 0
Nd2pb d2 q2 c2 vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ pass c2 while q2 = 0
Nd3na d3 q3 c3b vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ pass c3b while q3 = 1
Nd3pa d3 qb3 c3b vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ pass c3b while q3 = 1
Nd3nb d3 qb3 c3 vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ pass c3 while q3 = 0
Nd3pb d3 q3 c3 vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ pass c3 while q3 = 0
* sel = ckp and g, g = tc and en = nor(tcb, enb): g is static over the window, so ckp meets a fast
* NAND2 and an inverter (ckp at the NAND's output transistor). The window's margin before ap's rising
* crossing is T/4 less sel's rise delay; sel must also close before ap's next falling crossing, T/4 after
* ckp's fall, so its margin there is T/4 less the fall delay [R10]: both edges are fast.
Nenip enb en vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ static
Nenin enb en vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ static
Ngpa pg tcb vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NOR2, two in series
Ngpb g enb pg vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NOR2
Ngna g tcb vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NOR2
Ngnb g enb vss vss nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NOR2
Nslpa selb ckp vdd vdd pmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NAND2: 4 fins, selb rises (sel falls) within a few ps of ckp's fall: the window's late side is as hard as its early one [R10]
Nslpb selb g vdd vdd pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NAND2
Nslna selb ckp nsl vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NAND2, 2 in series, 4 fins: sel rises about 11 ps after ckp (tt); ckp sees 8 fins, ckn 8
Nslnb nsl g vss vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vt_sigma,1)} $ NAND2
Nslip sel selb vdd vdd pmos_lvt nfin=8 l=20n delvtrand={agauss(0,vt_sigma,1)} $ sel's rise into the mux select (about 2 fF): 8 fins
Nslin sel selb vss vss nmos_lvt nfin=8 l=20n delvtrand={agauss(0,vt_sigma,1)} $ sel's fall into the mux select, as fast as its rise: the window must close 20 ps before ap's falling crossing [R10]
* dv = q3, its own inverter so the logic's load stays off the counter
Ndvp dv qb3 vdd vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ drives the logic's dv input
Ndvn dv qb3 vss vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vt_sigma,1)} $ as Ndvp
* wire load on every internal net
Cw_c2 c2 vss {cwire}
Cw_c2b c2b vss {cwire}
Cw_c3 c3 vss {cwire}
Cw_c3b c3b vss {cwire}
Cw_ck1 ck1 vss {cwire}
Cw_ckb ckb vss {cwire}
Cw_clk clk vss {cwire}
Cw_d0 d0 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_enb enb vss {cwire}
Cw_g g vss {cwire}
Cw_m1_0 m1_0 vss {cwire}
Cw_m1_1 m1_1 vss {cwire}
Cw_m1_2 m1_2 vss {cwire}
Cw_m1_3 m1_3 vss {cwire}
Cw_m2_0 m2_0 vss {cwire}
Cw_m2_1 m2_1 vss {cwire}
Cw_m2_2 m2_2 vss {cwire}
Cw_m2_3 m2_3 vss {cwire}
Cw_m3_0 m3_0 vss {cwire}
Cw_m3_1 m3_1 vss {cwire}
Cw_m3_2 m3_2 vss {cwire}
Cw_m3_3 m3_3 vss {cwire}
Cw_mk0 mk0 vss {cwire}
Cw_mk1 mk1 vss {cwire}
Cw_mk2 mk2 vss {cwire}
Cw_mk3 mk3 vss {cwire}
Cw_n0b n0b vss {cwire}
Cw_nc2 nc2 vss {cwire}
Cw_nc3 nc3 vss {cwire}
Cw_nd0 nd0 vss {cwire}
Cw_nd1 nd1 vss {cwire}
Cw_nsl nsl vss {cwire}
Cw_ntca ntca vss {cwire}
Cw_ntcb ntcb vss {cwire}
Cw_ntcc ntcc vss {cwire}
Cw_nx1 nx1 vss {cwire}
Cw_ox1 ox1 vss {cwire}
Cw_pd0a pd0a vss {cwire}
Cw_pd0b pd0b vss {cwire}
Cw_pd1a pd1a vss {cwire}
Cw_pd1b pd1b vss {cwire}
Cw_pg pg vss {cwire}
Cw_px1 px1 vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_qb0 qb0 vss {cwire}
Cw_qb1 qb1 vss {cwire}
Cw_qb2 qb2 vss {cwire}
Cw_qb3 qb3 vss {cwire}
Cw_selb selb vss {cwire}
Cw_tcb tcb vss {cwire}
Cw_x0 x0 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_y0 y0 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_y3 y3 vss {cwire}
.ends tspc_div

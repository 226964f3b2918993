* lpf_prop: Alom proportional filter, two RC sections, one instance for each half of rdac_prop (oup, odn),
* each feeding one input of pmux. Its levels are static (kp changes only by register). Its job is the string's
* and switches' disturbance: the supply ripple that the string passes to its taps at about half its size
* (the ring's rate, 4.4 to 5 GHz, and the logic's), and the charge that vtp's 3 fF draws from it each time
* pmux switches over, which C1 + C2 hold to about 1 % of the step.
* Poles. The RDAC's own output resistance dominates the first. The supply moves both halves alike, and each
* half then sees its own 3.7 kohm (tt) plus the other's current through the shared string, about 7 kohm: 53 MHz
* (tt), 37 to 46 dB at 5 GHz. A change of kp moves the halves apart and sees only about 1 kohm (switch, R1 and
* the 0.5 kohm by which adjacent taps' resistances differ): 370 MHz (tt) and 270 MHz (ss), 1 % within 1.9 ns
* (tt) and 2.7 ns (ss), inside one reference period (3.2 ns). The total C1 + C2 = 0.4 pF is about the largest
* that keeps that; it sets the share of the step that vtp draws at a switch-over.
* The second pole, R2 on C1 in series with C2, about 10 GHz, is kept far out: C2 beside pmux answers the
* switch-over at once and R2 refills it from C1 within 15 ps, so neither the kp settling nor pmux's 200 ps is
* slowed.
* Ports: in (rdac_prop oup or odn), out (pmux a or b), vss.
.subckt lpf_prop in out vss
R1 in mid {100*rscale} $ 100 ohm: the RDAC already makes the first section; this bounds it if a switch is strong
C1 mid vss {100f*cscale} $ 100 fF: a quarter of the 0.4 pF, on the string's side
R2 mid out {200*rscale} $ 200 ohm x 75 fF (C1 in series with C2) = 15 ps: refills C2 well within pmux's 200 ps
C2 out vss {300f*cscale} $ 300 fF: reservoir beside pmux, 85 x vtp's 3.5 fF: about 1 % of the step drawn at a switch-over
Cw_mid mid vss {cwire}
.ends lpf_prop

* lpf_int: Alom integral filter, two RC sections between rdac_int's out and the three line stages' vti gates.
* Poles for phase margin [R16]: with the integral path's 3 cycles of latency the loop's crossover near
* 5 MHz keeps under 1 dB of peaking only with both poles at about 3 x the crossover or more, so the
* poles sit at 14.9 and 36.2 MHz at tt (11.8 and 28.6 at ss, 19.5 and 47.3 at ff), twice the first
* cut's. The first section counts the RDAC's own output resistance: string Thevenin 4.25 kohm plus the
* switch, 8.3 kohm in all at the centre taps at tt (1.5 kohm at the end taps, where the poles rise by
* about 15 %). Second section 5 x the first's impedance, so it loads the first by only C2/C1 = 0.2.
* The MASH 1-1's noise through the faster filter stays under the ring's own (model/noise.py's budget).
* The load at out is the vti gates of three line stages, a few fF: 10 % of C2 at most.
* Ports: in (rdac_int out), out (vti), vss.
.subckt lpf_int in out vss
R1 in mid {19.1k*rscale} $ with the RDAC's 8.3 kohm: 27.4 kohm x 0.25 pF = 6.9 ns, the first section's time constant
C1 mid vss {0.25p*cscale} $ 0.25 pF: half the first cut's, for poles twice as high; still 50 x the mid node's wire
R2 mid out {137k*rscale} $ 137 kohm x 0.05 pF = 6.9 ns, the same time constant at 5 x the impedance
C2 out vss {0.05p*cscale} $ 0.05 pF: 10 x the vti gates it drives, and a light load on C1
Cw_mid mid vss {cwire}
.ends lpf_int

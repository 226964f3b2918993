* lpf_int: Alom integral filter, two RC sections between rdac_int's out and the three line stages' vti gates.
* Poles from the noise floor [R9]: the filter's attenuation above both poles equals a double pole at
* sqrt(p1 p2), held at about 15 MHz at the fast RC extreme (ff: rscale 0.85, cscale 0.90) with the RDAC at
* mid-string, so 11.3 MHz at tt and 8.9 MHz at ss. The first section counts the RDAC's own output
* resistance: string Thevenin 4.25 kohm plus the switch, 8.3 kohm in all at the centre taps at tt
* (1.5 kohm at the end taps, where the poles rise by about 15 %). Second section 5 x the first's impedance,
* so it loads the first by only C2/C1 = 0.2 and the poles sit at 0.64 and 1.56 x sqrt(p1 p2) (7.2 and
* 17.8 MHz at tt). The load at out is the vti gates of three line stages, a few fF: 5 % of C2 at most.
* Ports: in (rdac_int out), out (vti), vss.
.subckt lpf_int in out vss
R1 in mid {19.1k*rscale} $ with the RDAC's 8.3 kohm: 27.4 kohm x 0.5 pF = 13.7 ns, the first section's time constant
C1 mid vss {0.5p*cscale} $ 0.5 pF: large enough that the RDAC's code-to-code change of output resistance moves the poles little
R2 mid out {137k*rscale} $ 137 kohm x 0.1 pF = 13.7 ns, the same time constant at 5 x the impedance
C2 out vss {0.1p*cscale} $ 0.1 pF: 20 x the vti gates it drives, and a light load on C1
Cw_mid mid vss {cwire}
.ends lpf_int

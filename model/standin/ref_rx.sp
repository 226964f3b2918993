* ref_rx (stand-in): Alom's reference receiver as ideal buffers. Ports as cells/ref_rx.sp.
*   rp = ref, rn = vdd - ref, rclk = ref: equal (zero) delays, so rp and rclk cross vdd/2 at one
*   instant and the sampler's clock and the mux's reference edge are matched exactly.
* The outputs are ideal voltage sources (no output resistance); the input is 1 fF (the plan allows
* 5 fF), a 0.05 ps pole with the 50 ohm source.
.subckt ref_rx ref rp rn rclk vdd vss
Cin ref vss 1f
Brp rp vss V = V(ref, vss)
Brn rn vss V = V(vdd, vss) - V(ref, vss)
Brclk rclk vss V = V(ref, vss)
.ends ref_rx

* ref_rx stand-in: ideal buffers, equal delays
.subckt ref_rx ref rp rn rclk lclk vdd vss
Cin ref vss 1f
Brp rp vss V = V(ref, vss)
Brn rn vss V = V(vdd, vss) - V(ref, vss)
Brclk rclk vss V = V(ref, vss)
Blclk lclk vss V = V(ref, vss)
.ends ref_rx

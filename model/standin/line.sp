* line stand-in: the ring_phase model and the mux's hold
* A deck must load the compiled model first by its absolute path (pre_osdi), as ngspice resolves an
* OSDI path from its working folder.
.subckt line rp rn sel en vti vtp b0 b1 b2 b3 nbias ap an k1p k1n k2p k2n vdd vss
aen_in [en rp] [en_d rp_d] line_sb_in
arp_lo rp_d rplo_d line_sb_inv
aen_ok en_d rplo_d null null en_ok_d en_okb_d line_sb_latch
ahold [en_d en_ok_d] hold_d line_sb_nand
ahold_out [hold_d] [hold] line_sb_out
* ld, n0, n1, ren, fx: the model bench's counter and offsets, unused here (divider = 0, fx = 0);
* selo, dv, apg: its counter's outputs, left open
Nring rp sel hold vti vtp b0 b1 b2 b3 vss vss vss vss vss ap an k1p k1n k2p k2n selo_nc dv_nc apg_nc vdd vss
+ line_sb_ring
.ends line
.model line_sb_ring ring_phase
* bridges: threshold vdd/2; out 0..vdd with 5 ps edges; every delay set (XSPICE's default is 1 ns)
.model line_sb_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model line_sb_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=5p t_fall=5p)
.model line_sb_inv d_inverter(rise_delay=1p fall_delay=1p input_load=1f)
.model line_sb_nand d_nand(rise_delay=1p fall_delay=1p input_load=1f)
.model line_sb_latch d_dlatch(data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p ic=1
+ rise_delay=1p fall_delay=1p data_load=1f enable_load=1f set_load=1f reset_load=1f)

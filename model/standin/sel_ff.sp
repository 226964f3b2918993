* sel_ff stand-in: an ideal flop on ck's rising edge, clock-to-q as the transistor cell's at tt
* (34.4 ps rising, 35.9 ps falling, from ck's vdd/2 crossing to q's)
.subckt sel_ff d ck q vdd vss
ain [d ck] [d_d ck_d] sff_sb_in
aff d_d ck_d null null q_d qb_d sff_sb_dff
aout [q_d] [q] sff_sb_out
.ends sel_ff
.model sff_sb_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model sff_sb_dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=29.4p fall_delay=30.9p
+ data_load=1f clk_load=1f set_load=1f reset_load=1f)
.model sff_sb_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=5p t_fall=5p)

* bbpd stand-in: an ideal sampler timed in analog
* The 1 nF timer capacitors are numerical, not circuit elements, and give an LTE tolerance of about
* 10 fs of time.
.subckt bbpd clk dp dn q qb vdd vss
Cta ta vss 1n
Ctk tk vss 1n
Bta vss ta I = 0.5*(1+tanh((V(dp,vss)-0.5*V(vdd,vss))/0.02))*(1-V(ta,vss))
+ - 200*0.5*(1+tanh((0.2*V(vdd,vss)-V(dp,vss))/0.02))*V(ta,vss)
* tk's reset is 10 x slower (50 ps), as clk stays low for half a reference period and a 5 ps reset at
* every falling clock edge set the behavioural loop's step there for nothing.
Btk vss tk I = 0.5*(1+tanh((V(clk,vss)-0.5*V(vdd,vss))/0.02))*(1-V(tk,vss))
+ - 20*0.5*(1+tanh((0.2*V(vdd,vss)-V(clk,vss))/0.02))*V(tk,vss)
* ds = vdd when late (clk's timer ahead of dp's)
Bds ds vss V = V(vdd,vss)*0.5*(1+tanh((V(tk,vss)-V(ta,vss))/1e-7))
ain [clk ds] [clk_d ds_d] pd_sb_in
adl clk_d clkl_d pd_sb_buf
aff ds_d clkl_d null null q_d qb_d pd_sb_dff
aout [q_d qb_d] [q qb] pd_sb_out
.ends bbpd
.model pd_sb_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model pd_sb_buf d_buffer(rise_delay=7p fall_delay=7p input_load=1f)
.model pd_sb_dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=5p fall_delay=5p
+ data_load=1f clk_load=1f set_load=1f reset_load=1f)
.model pd_sb_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=5p t_fall=5p)

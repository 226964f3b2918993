* tspc_div stand-in: ideal XSPICE counter
.subckt tspc_div ckp ckn n0 n1 en ld sel dv vdd vss
ain [ckp n0 n1 en ld] [ck_d n0_d n1_d en_d ld_d] div_sb_in
* terminal state
an0b n0_d n0b_d div_sb_inv
at1 [n0_d n1_d] t1_d div_sb_or
at0 [n0b_d n1_d] t0_d div_sb_or
* c + 1
ai0 c0 i0 div_sb_inv
ai1 [c1 c0] i1 div_sb_xor
aa10 [c1 c0] a10 div_sb_and
ai2 [c2 a10] i2 div_sb_xor
aa210 [c2 a10] a210 div_sb_and
ai3 [c3 a210] i3 div_sb_xor
* c == T
ax1 [c1 t1_d] x1 div_sb_xnor
ax0 [c0 t0_d] x0 div_sb_xnor
aeq [c3 c2 x1 x0] eq div_sb_and
aneq eq neq div_sb_inv
ad0 [i0 neq] d0 div_sb_and
ad1 [i1 neq] d1 div_sb_and
ad2 [i2 neq] d2 div_sb_and
ad3 [i3 neq] d3 div_sb_and
* asynchronous load of T
at1b t1_d t1b_d div_sb_inv
at0b t0_d t0b_d div_sb_inv
as1 [ld_d t1_d] set1 div_sb_and
ar1 [ld_d t1b_d] rst1 div_sb_and
as0 [ld_d t0_d] set0 div_sb_and
ar0 [ld_d t0b_d] rst0 div_sb_and
* the count, clocked on ckp's fall
ackb ck_d ckb_d div_sb_inv
af0 d0 ckb_d set0 rst0 c0 c0b div_sb_dff
af1 d1 ckb_d set1 rst1 c1 c1b div_sb_dff
af2 d2 ckb_d ld_d null c2 c2b div_sb_dff
af3 d3 ckb_d ld_d null c3 c3b div_sb_dff
asel [ck_d eq en_d] sel_d div_sb_and
aout [sel_d c3] [sel dv] div_sb_out
.ends tspc_div
.model div_sb_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model div_sb_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=5p t_fall=5p)
.model div_sb_inv d_inverter(rise_delay=1p fall_delay=1p input_load=1f)
.model div_sb_and d_and(rise_delay=1p fall_delay=1p input_load=1f)
.model div_sb_or d_or(rise_delay=1p fall_delay=1p input_load=1f)
.model div_sb_xor d_xor(rise_delay=1p fall_delay=1p input_load=1f)
.model div_sb_xnor d_xnor(rise_delay=1p fall_delay=1p input_load=1f)
.model div_sb_dff d_dff(clk_delay=2p set_delay=2p reset_delay=2p ic=0 rise_delay=2p fall_delay=2p
+ data_load=1f clk_load=1f set_load=1f reset_load=1f)

Alom logic co-simulation smoke test (d_cosim, Icarus)
* bb changes 50 ps after lclk rises, as the sampler's latch does
.param vdd=0.7
.param tref=3.2n
vvdd vdd 0 {vdd}
vlclk lclk 0 pulse(0 {vdd} 1n 20p 20p {tref/2-20p} {tref})
vbb bb 0 pulse(0 {vdd} {1n+50p} 5p 5p {2*tref-5p} {4*tref})
vsel_q sel_q 0 {vdd}
vdv dv 0 0
.include cosim.inc
.tran 1p 400n 0 4p
.option method=trap
.meas tran t_osc when v(osc_en)='vdd/2' rise=1
.meas tran lclk_at_osc find v(lclk) when v(osc_en)='vdd/2' rise=1
.meas tran osc_phase param='t_osc - 1n - tref*floor((t_osc - 1n)/tref)'
.meas tran t_ld_fall when v(ld)='vdd/2' fall=1
.meas tran osc_minus_ld param='t_osc - t_ld_fall'
* time (x vdd) that each int_sel bit about the warm-start tap spent high
.meas tran on_isel12 integ v(int_sel12) from=100n to=400n
.meas tran on_isel13 integ v(int_sel13) from=100n to=400n
.meas tran on_isel14 integ v(int_sel14) from=100n to=400n
.meas tran on_isel15 integ v(int_sel15) from=100n to=400n
.meas tran on_isel16 integ v(int_sel16) from=100n to=400n
.meas tran on_isel17 integ v(int_sel17) from=100n to=400n
.meas tran on_isel18 integ v(int_sel18) from=100n to=400n
.meas tran on_isel19 integ v(int_sel19) from=100n to=400n
.meas tran on_isel20 integ v(int_sel20) from=100n to=400n
.meas tran on_isel21 integ v(int_sel21) from=100n to=400n
.meas tran on_isel22 integ v(int_sel22) from=100n to=400n
.meas tran on_isel23 integ v(int_sel23) from=100n to=400n
.meas tran on_isel24 integ v(int_sel24) from=100n to=400n
.meas tran on_isel25 integ v(int_sel25) from=100n to=400n
.meas tran on_isel26 integ v(int_sel26) from=100n to=400n
.meas tran on_isel27 integ v(int_sel27) from=100n to=400n
.meas tran on_isel28 integ v(int_sel28) from=100n to=400n
.meas tran on_isel29 integ v(int_sel29) from=100n to=400n
.meas tran on_isel30 integ v(int_sel30) from=100n to=400n
.meas tran on_isel31 integ v(int_sel31) from=100n to=400n
* the integral code (6.12) read back from its status bits near the end
.meas tran code0_end find v(code0) at=390n
.meas tran code1_end find v(code1) at=390n
.meas tran code2_end find v(code2) at=390n
.meas tran code3_end find v(code3) at=390n
.meas tran code4_end find v(code4) at=390n
.meas tran code5_end find v(code5) at=390n
.meas tran code6_end find v(code6) at=390n
.meas tran code7_end find v(code7) at=390n
.meas tran code8_end find v(code8) at=390n
.meas tran code9_end find v(code9) at=390n
.meas tran code10_end find v(code10) at=390n
.meas tran code11_end find v(code11) at=390n
.meas tran code12_end find v(code12) at=390n
.meas tran code13_end find v(code13) at=390n
.meas tran code14_end find v(code14) at=390n
.meas tran code15_end find v(code15) at=390n
.meas tran code16_end find v(code16) at=390n
.meas tran code17_end find v(code17) at=390n
.meas tran t_lock when v(lock)='vdd/2' rise=1
.meas tran t_end_ok find v(lclk) at=400n
.end

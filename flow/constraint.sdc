current_design alom_logic

# ps and fF, the asap7 libraries' units
set t_ref 3200.0
set t_dv  2800.0

create_clock -name lclk -period $t_ref -waveform [list 0 [expr {$t_ref / 2}]] [get_ports lclk]
# the line over N: 292 to 357 MHz, timed at its fastest
create_clock -name dv -period $t_dv [get_ports dv]

# the specification's 5 % derate, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
# a switch gate or a host flop, and about 25 um of route
set_load 5.0 [all_outputs]
set_max_fanout 16 [current_design]

# the domains are asynchronous: each crossing (gate into dv; request, frozen count and err_now into
# lclk; rst_n into the dv reset flops) is bounded by one period of its capturing clock, data path only
set_max_delay $t_dv -ignore_clock_latency -from [get_clocks lclk] -to [get_clocks dv]
set_max_delay $t_ref -ignore_clock_latency -from [get_clocks dv] -to [get_clocks lclk]
set_false_path -hold -from [get_clocks lclk] -to [get_clocks dv]
set_false_path -hold -from [get_clocks dv] -to [get_clocks lclk]

# host port, clocked by lclk: 30 % of the period each side; its fastest output may move at the edge
set host_in [get_ports {rst_n addr[*] wdata[*] we}]
set host_out [get_ports {rdata[*] lock lol}]
set_input_delay -clock lclk -max [expr {0.3 * $t_ref}] $host_in
set_input_delay -clock lclk -min 0 $host_in
set_output_delay -clock lclk -max [expr {0.3 * $t_ref}] $host_out
set_output_delay -clock lclk -min 0 $host_out

# bb: the sampler's latch changes about 50 ps after the reference edge (30 ps at the earliest); a slow
# decision near balance may use half of the half period before the falling edge takes it
set_input_delay -clock lclk -max 800 [get_ports bb]
set_input_delay -clock lclk -min 30 [get_ports bb]

# sel_q: the sel flop's output, held from lclk's rise for the period; it changes 10 to 60 ps after the
# rise (clock-to-q 10 to 30 ps, its route and corner). 200 ps covers three times the slowest and leaves
# 1.4 ns before the falling edge takes it; the minimum is the fastest clock-to-q.
set_input_delay -clock lclk -max 200 [get_ports sel_q]
set_input_delay -clock lclk -min 10 [get_ports sel_q]

# analog controls settle within 800 ps of their edge: int_sel leaves three quarters of the period to
# the RDAC and its filter, and osc_en (falling edge) is steady 800 ps before the restarting reference
# edge. No flop takes them: the minimum only keeps each from moving before its edge.
set ana [get_ports {int_sel[*] up_sel[*] dn_sel[*] band[*] nsel[*] rep_en ld pd_en}]
set_output_delay -clock lclk -max [expr {$t_ref - 800}] $ana
set_output_delay -clock lclk -min 0 $ana
set_output_delay -clock lclk -clock_fall -max [expr {$t_ref - 800}] [get_ports osc_en]
set_output_delay -clock lclk -clock_fall -min 0 [get_ports osc_en]

# sar_logic at 2.4 MHz: 12 cycles a conversion of 200 kS/s
source /opt/signoff/sdc.tcl

set clk_period 416.7
set half [expr {$clk_period / 2}]

create_clock -name clk -period $clk_period -waveform [list 0 $half] [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# 5 % on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n tm cmp}]
# dac plate drivers' gates and the wire across the array
set_load 0.02 [get_ports {ctl_b[*] s_in s_top cen}]
set_load 0.01 [get_ports {dout[*] valid}]

set outside [at_mean_arrival clk]

# budget of each half cycle: the logic 20 ns, the analog blocks the rest.
# cmp: the comparator's RS latch changes after clk falls, not before its 3 ns integration ends,
# and its decision is due 20 ns before the rising edge that registers it
set_input_delay {*}$outside -clock_fall -max [expr {$half - 20}] [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 3 [get_ports cmp]

# drivers of the dac, the input switches and the comparator enable: 20 ns after the rising edge,
# the rest of the high phase settles the dac before the comparator integrates at the fall
set_output_delay {*}$outside -max [expr {$clk_period - 20}] [get_ports {ctl_b[*] s_in cen}]
set_output_delay {*}$outside -min 0 [get_ports {ctl_b[*] s_in cen}]
# s_top opens at the fall (the sampling instant) within 20 ns of it, counted from the fall;
# its close at the rise has the half period more
set_output_delay {*}$outside -max [expr {$half - 20}] [get_ports s_top]
set_output_delay {*}$outside -min 0 [get_ports s_top]
# dout, valid: the chip's logic registers them on the next rising edge; half the cycle is the wire's
set_output_delay {*}$outside -max $half [get_ports {dout[*] valid}]
set_output_delay {*}$outside -min 0 [get_ports {dout[*] valid}]

# tm and rst_n are asynchronous and pass two-register synchronisers: a bound, no hold
set_input_delay {*}$outside 0 [get_ports {tm rst_n}]
set_max_delay -ignore_clock_latency 20 -from [get_ports {tm rst_n}]
set_false_path -hold -from [get_ports {tm rst_n}]

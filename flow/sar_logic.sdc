# SAR logic constraints

set period 31.25

# clocks
create_clock -name clk -period $period [get_ports clk]

# Ready is timed at its latest rise, 6 ns after clk. The bit cycle gives the
# comparator 3 ns and the OR, delay cells, register, bridges and kit buffer
# another 3 ns. A ready later than the falling edge of clk is ignored by design,
# because late has then taken the bit as 0. Ready falls when the comparator
# resets, after the falling edge. The early bound of ready is left untimed, and a
# ready that rose before the active register settled would capture the wrong bit.
create_clock -name ready -period $period -waveform {6.0 15.625} [get_ports ready]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derate cells and wires
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__dlygate4sd3_1 -pin X [get_ports ready]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports decision]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {enable calibrate rst_n}]
# The 5 fF output load stands for a kit buffer's input (2 fF) and its wire.
set_load 0.005 [all_outputs]

# time decision against ready
# Each decision is captured by the ready edge that follows it, so its delay counts
# from the ready edge before. Decision (outp) leads ready by 1.044 ns at ss_cold and
# 0.922 ns at ff_hot with the three delay cells of the top level and the latch
# node loads of the comparator (comparator testbench, 2026-12-25), less the
# zero-load delay of the kit buf_1 that drives the decision port (0.15 ns slow,
# 0.04 ns fast), which the driving cell leaves out. It holds until the comparator
# resets after the falling edge of clk, 9.625 ns after the latest ready.
set_input_delay -clock ready -max [expr {$period - 0.85}] [get_ports decision]
set_input_delay -clock ready -min 9.625 [get_ports decision]

# bound the asynchronous inputs
# Enable and calibrate enter through their own two-register synchronisers, and
# rst_n releases into the state that its registers already hold, so none has a
# cycle relationship with clk. Each keeps a one-period bound instead.
set_input_delay -clock clk 0 [get_ports {enable calibrate rst_n}]
set_max_delay -ignore_clock_latency $period -from [get_ports {enable calibrate rst_n}]
set_false_path -hold -from [get_ports {enable calibrate rst_n}]

# leave a kit buffer's delay at the outputs
# Every output drives a kit buf_2 (cmp_clk a clkbuf_2) just outside the block,
# which must switch before the next rising edge of clk. In a search, sample
# leaves from the falling edge, so the same bound gives it half a period. The
# trim leaves from the rising edge and must be in place before sample falls
# and the trim's units leave VCM, so it is timed to the falling edge instead.
set_output_delay -clock clk -max 0.3 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_output_delay -clock clk -clock_fall -max 0.3 [get_ports {trim[*]}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {trim[*]}]

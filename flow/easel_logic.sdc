current_design easel_logic

# clocks
# ref_logic is the 50 MHz crystal. fb_clk and div4_clk are set by the band search's fastest
# trial, 2.8 GHz at the first divider, over 4 and then over the smallest modulus of 5
create_clock -name ref_logic -period 20.0 [get_ports ref_logic]
create_clock -name fb_clk -period 7.14 [get_ports fb_clk]
create_clock -name div4_clk -period 1.428 [get_ports div4_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# port delays
source /opt/signoff/sdc.tcl

set bus [get_ports {address[*] write_data[*] write read}]
set ref_outputs [get_ports {read_data[*] band[*] sel[*] trim[*] div_rst preset pfd_en pll_en xo_oe status[*]}]
set div4_outputs [get_ports {pump_off ref_lost}]

set ref_outside [at_mean_arrival ref_logic]
set div4_outside [at_mean_arrival div4_clk]
set_input_delay {*}$ref_outside -max 4.0 $bus
set_input_delay {*}$ref_outside -min 0.0 $bus
set_output_delay {*}$ref_outside -max 4.0 $ref_outputs
set_output_delay {*}$ref_outside -min 0.0 $ref_outputs
set_output_delay {*}$div4_outside -max 0.28 $div4_outputs
set_output_delay {*}$div4_outside -min 0.0 $div4_outputs

# rst_n is asynchronous and reaches only the three reset synchronisers, whose release the
# bound keeps within a fraction of a ref_logic period
set_input_delay {*}$ref_outside 0.0 [get_ports rst_n]
set reset_stages [get_cells {ref_reset.* fb_reset.* div4_reset.*}]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n] -to $reset_stages
set_false_path -hold -from [get_ports rst_n] -to $reset_stages

# crossings
# the fb_clk count crosses in gray code, so the bound of one fb_clk period keeps at most
# one bit in flight at the falling-edge capture
set fb_capture [get_cells {fb_crossing.capture*}]
set_max_delay 7.14 -ignore_clock_latency -from [get_clocks fb_clk] -to $fb_capture
set_false_path -hold -from [get_clocks fb_clk] -to $fb_capture

set lost_capture [get_cells {lost_crossing.capture*}]
set_max_delay 1.428 -ignore_clock_latency -from [get_clocks div4_clk] -to $lost_capture
set_false_path -hold -from [get_clocks div4_clk] -to $lost_capture

# half_n is several bits, but it holds for four reference cycles before arm rises
set monitor_capture [get_cells {monitor.crossing.capture*}]
set_max_delay 1.428 -ignore_clock_latency -from [get_clocks ref_logic] -to $monitor_capture
set_false_path -hold -from [get_clocks ref_logic] -to $monitor_capture

# status[3] is locked gated by lost, which clears it without the reference clock. The
# bound includes the pin's 4 ns output delay, which leaves 2 ns inside the block
set lost [get_cells {monitor.lost*}]
set_max_delay 6.0 -ignore_clock_latency -from $lost -to [get_ports {status[3]}]
set_false_path -hold -from $lost -to [get_ports {status[3]}]

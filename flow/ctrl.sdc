current_design ctrl

# clocks
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
create_clock -name fdiv3 -period 8.0 [get_ports fdiv3]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# read again after the tree is built, so the clocks must stay propagated
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drive and load
set data_inputs [get_ports {rst_n up1 dn1 up2 dn2 reg_addr[*] reg_wdata[*] reg_write}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports {ref_clk fdiv3}]
set_load 0.01 [all_outputs]

# register port, driven and read on the reference
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -clock ref_clk -max 8.0 $register_inputs
set_input_delay -clock ref_clk -min 0.5 $register_inputs
set_output_delay -clock ref_clk -max 8.0 [get_ports {reg_rdata[*]}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {reg_rdata[*]}]

# rst_n reaches only the two reset synchronisers, whose first stage may go
# metastable on its release; each domain's registers take its synchronised reset
set_false_path -from [get_ports rst_n]

# detector outputs, ended within 4 ns of the reference edge in lock, sampled on
# the fall of ref_clk and on the fall of fdiv3 (a crossing, listed below)
set detector_inputs [get_ports {up1 dn1 up2 dn2}]
set_input_delay -clock ref_clk -max 4.0 $detector_inputs
set_input_delay -clock ref_clk -min 0.0 $detector_inputs

# analog controls, settled ahead of the next reference edge
set analog_outputs [get_ports {band[*] trim[*] coarse_t[*] fine_t[*] preset pump_en osc_en bias_en locked search_fail}]
set_output_delay -clock ref_clk -max 2.0 $analog_outputs
set_output_delay -clock ref_clk -min 0.0 $analog_outputs

# pfd_en rises on the fall of fdiv3 and must reach the detectors before its next rise
set_output_delay -clock fdiv3 -max 1.0 [get_ports pfd_en]
set_output_delay -clock fdiv3 -min 0.0 [get_ports pfd_en]

# crossings from fdiv3 to ref_clk: the gray count into fdiv_counter's two-flop
# synchroniser, the watchdog's stalled flag into the sequencer's synchroniser,
# stalled through the gates on the locked and pump_en outputs, and the slip
# check's fdiv3 sample and pfd_en into detector_check's two-flop synchronisers.
# The bound of one fdiv3 period keeps the gray count's bits within one count of
# each other.
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks fdiv3] -to [get_clocks ref_clk]

# no hold relation between the unrelated clocks
set_false_path -hold -from [get_clocks fdiv3] -to [get_clocks ref_clk]

# crossings from ref_clk to fdiv3: the watchdog's gray toggle and its armed
# flag into their two-flop synchronisers, the sequencer's arm into
# detector_release (data and clear, on the fall of fdiv3) and on to pfd_en, and
# the detector outputs into the slip check's sample on the fall of fdiv3.
# The bound is one fdiv3 period.
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fdiv3]

# no hold relation between the unrelated clocks
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fdiv3]

current_design dsm_decimator

# CLOCK
# CLK is high for 81.25 ns and low for 75.0 ns, the 48 % duty that the loop decks run.
create_clock -name clk -period 156.25 -waveform {0 81.25} [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {dout rst_n}]
set_load 0.02 [all_outputs]

# DOUT
# DOUT leaves the comparator's flip-flop when delayed phase 1 falls, just after CLK falls, and is
# captured on the next CLK rising. The delays count from CLK at the macro pin, where the tree starts
# too, so they take no reference pin. Both are after CLK falling, from benches/comparator.sp at every
# corner with the 67-transistor comparator: dout_delay_ns 2.907 at ss_cold, the latest, and
# dout_delay_min_ns 1.407 at ff_cold, the earliest.
set_input_delay -clock clk -clock_fall -max 2.907 [get_ports dout]
set_input_delay -clock clk -clock_fall -min 1.407 [get_ports dout]

# RESET AND OUTPUT WORD
# Budgets for the logic beside the decimator, a fifth of the period.
set_input_delay -clock clk -max 31.25 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
set_output_delay -clock clk -max 31.25 [get_ports {data[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {data[*] valid}]

# Self-test logic constraints

set clk_period 2.0

create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk_i]

# The flow sources this file again once the tree is built, and from then on the clock's
# latency counts in every port path.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# inj_o and inj_en_o each drive the injector's gates, about 20 fF with their wire.
set_load 0.020 [get_ports {inj_o inj_en_o}]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Sliced data
# dout_i is valid from 0.5 ns after a rising edge to the next rising edge. The RTL samples it
# on the falling edge on purpose, so its setup check is against the falling edge.
set_input_delay -clock clk -max 0.5 [get_ports dout_i]
set_input_delay -clock clk -min 0.0 [get_ports dout_i]

# Injector data
# inj launches on the rising edge, and the eye centre at the slicer then falls about 0.35 ns
# before the next sampling edge with no wire delay. A clock-to-inj delay of 0 to 0.7 ns at the
# pin keeps the sampling point within 0.35 ns of the eye centre.
set_output_delay -clock clk -max [expr {$clk_period - 0.7}] [get_ports inj_o]
set_output_delay -clock clk -min 0.0 [get_ports inj_o]

# Start request
# start_i has no timing relation to clk_i and enters a three-flop synchroniser, so it keeps a
# one-period bound and no hold check.
set_input_delay -clock clk 0.0 [get_ports start_i]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports start_i]
set_false_path -hold -from [get_ports start_i]

# Reset
# rst_ni is asynchronous. After its release the logic idles until start_i, and in Idle no
# register but the synchroniser's first stage and the dout_i sampler changes, so the release
# keeps a one-period bound and no removal check.
set_input_delay -clock clk 0.0 [get_ports rst_ni]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_ni]
set_false_path -hold -from [get_ports rst_ni]

# Results and enable
# pass_o, done_o and errors_o are read once the run is over, and inj_en_o changes once per run,
# at least 100 clocks before the checker compares a bit. One period from the clock edge bounds them.
set_output_delay -clock clk 0.0 [get_ports {pass_o done_o errors_o[*] inj_en_o}]

current_design tapram_sequencer

# CLOCKS
set period 50.0
create_clock -name clk -period $period [get_ports clk]

# Each ripple stage of the refresh timer is clocked through the kit inverter on the stage before
# it. The generated clocks sit on those inverters because the tree builder fails on one that sits
# on a register's output. They are created only once the tree is built: with them in place, the
# stock flow's inverter cloning ahead of the tree builder makes it crash (signal 11).
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set master clk
  set source [get_ports clk]
  for {set stage 1} {[llength [get_pins -quiet "g_ripple\\\[$stage\\\].stage_inverter/Y"]] > 0} {incr stage} {
    set pin [get_pins "g_ripple\\\[$stage\\\].stage_inverter/Y"]
    create_generated_clock -name timer_stage_$stage -source $source -master_clock $master -divide_by 2 $pin
    set master timer_stage_$stage
    set source $pin
  }
  set_propagated_clock [all_clocks]
}

# HOST PORTS
# The host's registers share clk and change 2 ns after its rising edge at the earliest.
set host_inputs [get_ports {sleep_n addr[*] din[*] we re}]
set_input_delay -clock clk -max 10.0 $host_inputs
set_input_delay -clock clk -min 2.0 $host_inputs
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [concat $host_inputs [get_ports pgood]]
set_load 0.01 [all_outputs]

# pgood comes from the header's detector, asynchronous to clk, and is sampled by one flop. It is
# bounded to a cycle for setup, and has no hold check.
set_max_delay $period -ignore_clock_latency -from [get_ports pgood]
set_false_path -hold -from [get_ports pgood]

# Internal power of one flip-flop with its clock running and D held, for the energy checks

foreach name {PEWTER_LIBERTY PEWTER_VERILOG PEWTER_PERIOD PEWTER_SLEW PEWTER_DUTY} {
  if {![info exists ::env($name)]} {
    puts stderr "one_flop_power: $name is not set"
    exit 2
  }
}

read_liberty $::env(PEWTER_LIBERTY)
read_verilog $::env(PEWTER_VERILOG)
link_design one_flop

create_clock -name clk -period $::env(PEWTER_PERIOD) [get_ports clk]
set_clock_transition $::env(PEWTER_SLEW) [get_clocks clk]
set_input_transition $::env(PEWTER_SLEW) [get_ports clk]
set_power_activity -input_ports d -activity 0 -duty $::env(PEWTER_DUTY)

report_power -instances [get_cells flop] -digits 6

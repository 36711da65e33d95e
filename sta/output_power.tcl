# Internal power of one instance of each sample cell, with fixed activities on every input port

foreach name {PEWTER_LIBERTY PEWTER_VERILOG} {
  if {![info exists ::env($name)]} {
    puts stderr "output_power: $name is not set"
    exit 2
  }
}

read_liberty $::env(PEWTER_LIBERTY)
read_verilog $::env(PEWTER_VERILOG)
link_design sample_cells

# edges
set clock_slew 14
set data_slew 23
create_clock -name clk -period 1000 [get_ports clk]
set_clock_transition $clock_slew [get_clocks clk]
set_input_transition $data_slew [all_inputs -no_clocks]
puts "slew clock $clock_slew"
puts "slew data $data_slew"

# loads in fF
foreach {port load} {qn_rise 3.1 qn_fall 5.7 q_latch 2.3 qn_scan 7.9 gated_clk 4.4} {
  set_load $load [get_ports $port]
  puts "load $port $load"
}

# toggles a clock period and duty, unequal on every port
foreach {port activity duty} {
  d_rise 0.31 0.37
  d_fall 0.23 0.61
  d_latch 0.43 0.29
  d_scan 0.27 0.66
  scan_enable 0.07 0.22
  scan_in 0.19 0.44
  enable 0.11 0.71
  test_enable 0.05 0.13
} {
  set_power_activity -input_ports [get_ports $port] -activity $activity -duty $duty
}

report_power -instances [get_cells *] -digits 6

# densities and duties that the engine used, for the hand sum
foreach pin [get_pins -of_objects [get_cells *]] {
  puts "activity [get_full_name $pin] [get_property $pin activity]"
}

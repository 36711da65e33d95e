# Timed paths of the path check: data arrival at each capturing data pin from the clock port,
# and the setup check on each clock gate's enable. Run as
# sta -no_init -no_splash -exit sta/paths.tcl with the PEWTER_ variables set by
# pewter-arcs check paths, which reads every line printed here.
read_liberty $::env(PEWTER_LIBERTY)
read_verilog $::env(PEWTER_VERILOG)
link_design $::env(PEWTER_TOP)
read_spef $::env(PEWTER_SPEF)
create_clock -name clock -period $::env(PEWTER_PERIOD) [get_ports $::env(PEWTER_CLOCK)]

# The clock is propagated, through the clock gate and its net. set_clock_transition holds for
# an ideal clock only, so the clock port takes its slew as an input transition.
set_propagated_clock [get_clocks clock]
set_input_transition $::env(PEWTER_SLEW) [get_ports $::env(PEWTER_CLOCK)]

# tied pins
foreach tie [split $::env(PEWTER_TIES) ";"] {
  if {$tie eq ""} {
    continue
  }
  lassign $tie port level
  set_case_analysis $level [get_ports $port]
}

# held ports, timed from the clock's rising edge
foreach port [split $::env(PEWTER_HELD) ";"] {
  if {$port eq ""} {
    continue
  }
  set_input_delay 0 -clock clock [get_ports $port]
  set_input_transition $::env(PEWTER_HELD_SLEW) [get_ports $port]
}

foreach path [split $::env(PEWTER_PATHS) ";"] {
  lassign $path from to
  foreach edge {rise fall} {
    puts "path $from $to $edge"
    report_checks -unconstrained -from [get_pins $from] -${edge}_to [get_pins $to] -digits 6
  }
}

# setup of each clock gate's enable
foreach pin [split $::env(PEWTER_GATES) ";"] {
  if {$pin eq ""} {
    continue
  }
  foreach edge {rise fall} {
    puts "gate $pin $edge"
    report_checks -path_delay max -${edge}_to [get_pins $pin] -digits 6
  }
}

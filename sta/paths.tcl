# Timed paths of the path check: data arrival at each capturing data pin from an ideal clock.
# Run as sta -no_init -no_splash -exit sta/paths.tcl with the PEWTER_ variables set by
# pewter-arcs check paths, which reads every line printed here.
read_liberty $::env(PEWTER_LIBERTY)
read_verilog $::env(PEWTER_VERILOG)
link_design $::env(PEWTER_TOP)
read_spef $::env(PEWTER_SPEF)
create_clock -name clock -period $::env(PEWTER_PERIOD) [get_ports $::env(PEWTER_CLOCK)]
set_clock_transition $::env(PEWTER_SLEW) [get_clocks clock]

# tied pins
foreach tie [split $::env(PEWTER_TIES) ";"] {
  if {$tie eq ""} {
    continue
  }
  lassign $tie port level
  set_case_analysis $level [get_ports $port]
}

foreach path [split $::env(PEWTER_PATHS) ";"] {
  lassign $path from to
  foreach edge {rise fall} {
    puts "path $from $to $edge"
    report_checks -unconstrained -from [get_pins $from] -${edge}_to [get_pins $to] -digits 6
  }
}

# Timed paths of the path check: data arrival at each capturing data pin from the clock port,
# the setup check on each clock gate's enable, and the recovery and removal checks on each
# reset's release. Run as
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

# OpenSTA times no path through a preset or clear arc unless told to
set sta_preset_clear_arcs_enabled 1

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

# A path marked through is read at a pin inside it, which OpenSTA prints only with
# input_pins.
foreach path [split $::env(PEWTER_PATHS) ";"] {
  lassign $path from to edge mode
  puts "path $from $to $edge"
  if {$mode eq "through"} {
    report_checks -unconstrained -from [get_pins $from] -${edge}_through [get_pins $to] \
      -fields {input_pins} -digits 6
  } else {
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

# Recovery and removal of each reset's release, with the slews that the check reads its table
# at. Recovery takes the reset pin's late slew and removal its early one: on the kit's Liberty,
# where the two differ, only these give OpenSTA's times. The clock pin's two slews are the
# port's, so which one is printed cannot matter here.
foreach release [split $::env(PEWTER_RELEASES) ";"] {
  if {$release eq ""} {
    continue
  }
  lassign $release pin clock edge
  foreach {kind delay other} {recovery max min removal min max} {
    puts "$kind $pin $clock $edge"
    report_checks -path_delay $delay -${edge}_to [get_pins $pin] -digits 6
    puts "slew $pin $edge [get_property [get_pins $pin] slew_${delay}_${edge}]"
    puts "slew $clock rise [get_property [get_pins $clock] slew_${other}_rise]"
  }
}

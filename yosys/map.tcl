# Map a design onto a written library: registers by dfflibmap, logic by abc onto the kit's
# combinational Liberty. Run as yosys -q -c yosys/map.tcl with the PEWTER_ variables set by
# pewter-arcs check map, which reads the netlist and every line that Yosys prints.
yosys read_liberty -lib $::env(PEWTER_LIBERTY)
# read_slang, because read_verilog warns of every latch, even one written as always_latch;
# read_verilog for a register with two asynchronous loads, which read_slang does not take
if {$::env(PEWTER_READER) eq "verilog"} {
  yosys read_verilog $::env(PEWTER_DESIGN)
} else {
  yosys read_slang $::env(PEWTER_DESIGN) --top $::env(PEWTER_TOP)
}
yosys synth -top $::env(PEWTER_TOP) -flatten
# name each register after the wire it drives
yosys rename -wire {t:$_DFF*} {t:$_SDFF*} {t:$_DLATCH*} {t:$_ALDFF*} {t:$_DFFSR*}
yosys dfflibmap -liberty $::env(PEWTER_LIBERTY)
set logic {}
foreach path [split $::env(PEWTER_LOGIC) :] {
  lappend logic -liberty $path
}
yosys abc {*}$logic
yosys opt_clean
yosys write_json $::env(PEWTER_NETLIST)
# no register may stay a Yosys internal cell
yosys select -assert-none {t:$_DFF*} {t:$_SDFF*} {t:$_DLATCH*} {t:$_SR*} {t:$_ALDFF*} \
  {t:$dff} {t:$dffe} {t:$adff} {t:$adffe} {t:$sdff} {t:$sdffe} {t:$dffsr} {t:$dlatch} \
  {t:$adlatch} {t:$aldff}

pewter-arcs second simulation of one input's charge, written apart from the characterisation decks
.include "${models}"
.include "${netlist}"
.option klu method=gear
.temp 25
VSUPPLY vdd 0 0.7
VGROUND vss 0 0
${sources}
XCELL ${ports} ${cell}
CLOAD ${output} 0 1f
.save v(${output}) i(${probe})
.tran 0.2p 2200p 0 0.2p
.end

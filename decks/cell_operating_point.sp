pewter-arcs ${title}
* The DC operating point of one state, with every node of a set-up run given as a nodeset.
* The solver (klu, or the default sparse solver) comes with the options.
.include "${models}"
.include "${netlist}"
.option ${options}
.temp ${temperature}
VDD vdd 0 ${vdd}
VSS vss 0 0
${sources}
XDUT ${ports} ${cell}
${nodesets}
.save all
.op
.end

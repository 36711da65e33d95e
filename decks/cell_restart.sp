pewter-arcs ${title}
* A run that starts from the node voltages that a set-up run left (.ic). The operating point
* holds every listed node at its value and solves the devices' internal nodes around them, so
* the transient goes on from the set-up run's state. Step options as in cell_transient.sp. The
* first step is the step cap, not 1 ps: from a restart with a 1 ps first step, Newton takes
* about 30 iterations a point on DHLx1 once its output has settled, ten times a whole run's.
.include "${models}"
.include "${netlist}"
.option klu method=gear trtol=0.15 chgtol=1e-16 abstol=1e-11 ${options}
.temp ${temperature}
VDD vdd 0 ${vdd}
VSS vss 0 0
${sources}
XDUT ${ports} ${cell}
${loads}
${initial}
.save ${saves}
.tran ${step} ${stop} 0 ${max_step}
.end

pewter-arcs reference ${title}
* Fine-step reference of the step settings check: the simulator's default tolerances and a
* step cap set by the check (0.25 ps), the same sources, loads and saves as cell_transient.sp.
.include "${models}"
.include "${netlist}"
.option klu method=gear ${options}
.temp ${temperature}
VDD vdd 0 ${vdd}
VSS vss 0 0
${sources}
XDUT ${ports} ${cell}
${loads}
.save ${saves}
.tran ${step} ${stop} 0 ${max_step}
.end

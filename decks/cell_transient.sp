pewter-arcs ${title}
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

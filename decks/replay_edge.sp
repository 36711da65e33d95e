pewter-arcs energy replay ${title}
* Direct run for the energy replay. It shares no template with the characterisation, keeps
* the simulator's default tolerances and caps the step finely over the whole run.
.include "${models}"
.include "${netlist}"
.option klu
.temp ${temperature}
VSUPPLY vdd 0 ${vdd}
VGROUND vss 0 0
${sources}
XCELL ${ports} ${cell}
CLOAD ${output} 0 ${load}
.save ${saves}
.tran ${step} ${stop} 0 ${max_step}
.end

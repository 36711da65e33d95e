pewter-arcs energy replay ${title}
* Direct run for the energy replay. It shares no template with the characterisation, keeps
* the simulator's default tolerances but abstol, and caps the step finely over the whole run.
* At the default abstol (1e-12 A) SDFHx1's runs stop with "timestep too small" at n_m2_g or
* take 150 CPU s; 1e-11 A is under 0.01 aJ over a 1 ns event. The run starts shortly before
* the measured edge from the node voltages that replay_setup.sp left (.ic), with the step cap
* as its first step.
.include "${models}"
.include "${netlist}"
.option klu abstol=1e-11
.temp ${temperature}
VSUPPLY vdd 0 ${vdd}
VGROUND vss 0 0
${sources}
XCELL ${ports} ${cell}
CLOAD ${output} 0 ${load}
${initial}
.save ${saves}
.tran ${step} ${stop} 0 ${max_step}
.end

pewter-arcs reference ${title}
* Fine-step reference of the step settings check: the simulator's default tolerances but
* abstol, a step cap set by the check (0.25 ps), the same sources, loads and saves as
* cell_transient.sp. At the default abstol (1e-12 A) SDFHx1's runs stop with "timestep too
* small" at n_m2_g or vin_si#branch within 140 ps.
.include "${models}"
.include "${netlist}"
.option klu method=gear abstol=1e-11 ${options}
.temp ${temperature}
VDD vdd 0 ${vdd}
VSS vss 0 0
${sources}
XDUT ${ports} ${cell}
${loads}
.save ${saves}
.tran ${step} ${stop} 0 ${max_step}
.end

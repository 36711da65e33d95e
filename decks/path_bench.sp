pewter-arcs path bench ${title}
* Direct run of the timed path check: the kit's netlist of each cell, lumped net capacitors,
* an ideal clock ramp, the simulator's default tolerances but abstol and a fine step cap.
* At the default abstol (1e-12 A) Newton takes several times the iterations on SDFHx1.
.include "${models}"
.include "${netlist}"
.option klu method=gear abstol=1e-11
.temp ${temperature}
VDD vdd 0 ${vdd}
VSS vss 0 0
${sources}
${instances}
${capacitors}
.save ${saves}
.tran ${step} ${stop} 0 ${max_step}
.end

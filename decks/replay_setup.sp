pewter-arcs replay set-up ${title}
* Set-up run of the energy replay: the walk into the point's state up to shortly before its
* measured edge, every node saved at its end, from which the replay's own run starts (.ic).
* The step grows to ${max_step} s, so it takes the step options of the characterisation
* (trtol=0.15 chgtol=1e-16): with the default chgtol the step doubles after a ramp until
* Newton fails at n_m0_g.
.include "${models}"
.include "${netlist}"
.option klu method=gear trtol=0.15 chgtol=1e-16 abstol=1e-11
.temp ${temperature}
VSUPPLY vdd 0 ${vdd}
VGROUND vss 0 0
${sources}
XCELL ${ports} ${cell}
CLOAD ${output} 0 ${load}
.save all
.tran ${step} ${stop} 0 ${max_step}
.end

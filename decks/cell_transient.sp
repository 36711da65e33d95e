pewter-arcs ${title}
* Step settings of every characterisation deck. With the default chgtol (1e-14 C, far above
* these devices' gate charges) the step doubles after a ramp until Newton fails; chgtol=1e-16
* and trtol=0.15 let it grow safely. Each deck kind is checked against the fine-step
* reference template before it uses them (pewter-arcs check steps). At abstol=1e-12 Newton
* takes about 7.5 iterations a point on SDFHx1 long after its last edge, because the device
* currents do not settle to a picoampere; 1e-11 takes 2.8 and the run 2.6 times less CPU.
.include "${models}"
.include "${netlist}"
.option klu method=gear trtol=0.15 chgtol=1e-16 abstol=1e-11 ${options}
.temp ${temperature}
VDD vdd 0 ${vdd}
VSS vss 0 0
${sources}
XDUT ${ports} ${cell}
${loads}
.save ${saves}
.tran ${step} ${stop} 0 ${max_step}
.end

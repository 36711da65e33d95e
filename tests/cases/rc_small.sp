pewter-arcs raw reader case: an RC step (rc_small.raw is this deck's output: ngspice -b -r rc_small.raw rc_small.sp)
VIN in 0 PWL(0 0 10p 0 20p 0.7)
R1 in out 1k
C1 out 0 10f
.save v(in) v(out) i(VIN)
.tran 1p 100p 0 1p
.end

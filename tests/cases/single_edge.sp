pewter-arcs second simulation of single edges, written apart from the characterisation decks
.include "${models}"
.include "${netlist}"
.option klu method=gear
.temp 25
VSUPPLY vdd 0 0.7
VGROUND vss 0 0
VCLOCK clk 0 PWL(${clock})
VDATA d 0 PWL(${data})
XCELL vss vdd clk d qn DFFHQNx2_ASAP7_75t_R
CQN qn 0 ${load}
.save v(clk) v(qn) i(VSUPPLY)
.tran 1p ${stop} 0 0.5p
.end

pewter-arcs leakage bench: 250 pA through two 10 uOhm wires
* The kit netlist joins VDD and VSS to the devices through 10 uOhm resistors. A node near
* 0.7 V is held to about 1.1e-16 V in double precision, so the current through such a wire
* is known to about 11 pA there and exactly near 0 V.
.option ${solver}
VDD vdd 0 0.7
VSS vss 0 0
RTOP vdd top 10u
ILEAK top bottom 250p
RBOTTOM bottom vss 10u
.save i(vdd) i(vss) v(top) v(bottom)
.op
.end

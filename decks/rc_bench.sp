pewter-arcs RC bench ${title}
* An ideal pull-up and pull-down drive a load through a resistor, so the VDD source
* delivers exactly C VDD^2 on a rising output and nothing on a falling one.
.option klu method=gear
VDD vdd 0 ${vdd}
VUP up 0 PWL(${up})
VDOWN down 0 PWL(${down})
SUP vdd mid up 0 switch
SDOWN mid 0 down 0 switch
.model switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
RDRIVE mid out ${resistance}
CLOAD out 0 ${load}
.save v(out) v(up) v(down) i(VDD)
.tran ${step} ${stop} 0 ${max_step}
.end

* grove_bias under test
.include cells/grove_bias.sp
xdut vdd 0 pd_pin tr0 tr1 tr2 tr3 tr4 tr5 o0 o1 o2 o3 o4 o5 o6 o7 grove_bias
.include benches/outputs.sp

* grove_bias under test
.include cells/grove_bias.sp
xdut vdd 0 pd_pin tr0 tr1 tr2 tr3 tr4 tr5 o0 o1 o2 o3 o4 o5 o6 o7 grove_bias
.include benches/outputs.sp
* seed the DC solve at the operating point
* Unseeded, a solve can land on the res_xhigh_po body's false point, hundreds of volts
* across R_PTAT, or on a point with VP below VSS and the start-up's decision half on,
* every output off in both.
.nodeset v(xdut.xopen.xcore.a)=0.65 v(xdut.xopen.xcore.b)=0.65 v(xdut.xopen.xcore.e8)=0.6
+ v(xdut.xopen.xcore.startup_decision)=0 v(xdut.xopen.vp)=3.0 v(xdut.err)=2.1

* core block bench
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.02u 0)
vpdb pdb 0 pwl(0 0 1u 0 1.02u {vdd})
x1 vdd 0 pd pdb vp err err cpy cpy gb_core
cvp vp vdd 1.5p $ estimate: trim copy and wiring on VP
.control
save v(vp) v(err) v(x1.a) v(x1.b) v(x1.e8) v(x1.startup_decision) i(vdd)
tran 5n 12u
meas tran ib find i(vdd) at=11.9u
meas tran vpf find v(vp) at=11.9u
meas tran ts when v(x1.startup_decision)=0.3 fall=last
let ptat = v(x1.b)-v(x1.e8)
meas tran vptat find ptat at=11.9u
meas tran t99 when ptat=0.99*vptat cross=last
meas tran vpmin min v(vp) from=1u to=12u
meas tran smax max v(x1.startup_decision) from=10u to=12u
.endc
.end

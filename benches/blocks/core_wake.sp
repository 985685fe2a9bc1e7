* core wake block bench
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.02u 0)
vpdb pdb 0 pwl(0 0 1u 0 1.02u {vdd})
x1 vdd 0 pd pdb vp err err cpy cpy gb_core
cvp vp vdd 5p $ estimate: trim copy, unit diode relay and wiring on VP
.control
op
print @m.x1.xmn3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.x1.xsu.xmb1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.x1.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id] v(err) v(vp) v(x1.b)-v(x1.e8) v(x1.startup_decision) @m.x1.xsu.xmio.msky130_fd_pr__pfet_g5v0d10v5[id]
save v(vp) v(err) v(x1.b) v(x1.e8) v(x1.startup_decision) v(x1.startup_gate)
tran 5n 8u
wrdata core_wake.txt v(vp) v(err) v(x1.b)-v(x1.e8) v(x1.startup_decision)
.endc
.end

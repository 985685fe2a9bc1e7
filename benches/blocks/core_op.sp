* core operating point block bench
vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
x1 vdd 0 pd pdb vp err err cpy cpy gb_core
cvp vp vdd 5p $ estimate: trim copy, unit diode relay and wiring on VP
.control
save all @m.x1.xmn3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.x1.xsu.xmik.msky130_fd_pr__pfet_g5v0d10v5[id] @m.x1.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.x1.xsu.xmio.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 10n 30u
let th = v(x1.b)
let r = v(x1.a)
print th[length(th)-1] r[length(th)-1]
let ivp = @m.x1.xmn3.msky130_fd_pr__nfet_g5v0d10v5[id]
let iref = @m.x1.xsu.xmik.msky130_fd_pr__pfet_g5v0d10v5[id]
let ibranch = @m.x1.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]
let iinj = @m.x1.xsu.xmio.msky130_fd_pr__pfet_g5v0d10v5[id]
let ptat = v(x1.b) - v(x1.e8)
let d = v(x1.startup_decision)
let e = v(err)
let p = v(vp)
print ivp[length(ivp)-1] iref[length(ivp)-1] ibranch[length(ivp)-1] iinj[length(ivp)-1] ptat[length(ivp)-1] d[length(ivp)-1] e[length(ivp)-1] p[length(ivp)-1]
.endc
.end

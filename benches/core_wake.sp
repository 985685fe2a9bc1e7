* core wake bench
.include benches/core_probe.sp
.include benches/core_probe_core.sp
vdd vdd 0 {vdd}

* core alone, both loop breaks joined through the bench
xcore vdd 0 pd pdb vp err err cpy cpy gb_core

* PD released at 1 us with 20 ns edges, each line through about the buffer's output resistance
vpd pds 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.02u 0)
rpd pds pd 5k
vpdb pdbs 0 dc {vdd} pwl(0 0 1u 0 1.02u {vdd})
rpdb pdbs pdb 5k
cwpd pd 0 0.1p $ estimate: PD line
cwpdb pdb 0 0.1p $ estimate: PD line

* VP load as in the macro: the trim's copy pair and NC source, and the VP wire
* The drains end in NMOS diodes sized as the macro's relay and NC diode.
xcopy copy_top vp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=31.5 l=16 ad=9.45 as=9.45 pd=64.6 ps=64.6
xcopy_bottom relay vp copy_top vdd sky130_fd_pr__pfet_g5v0d10v5 w=31.5 l=4 ad=9.45 as=9.45 pd=64.6 ps=64.6
xrelay relay relay 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=10 ad=1.05 as=1.05 pd=7.6 ps=7.6
xnc_source nc vp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.97 l=5 ad=0.591 as=0.591 pd=4.54 ps=4.54
xnc_diode nc nc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=1.5 ad=0.375 as=0.375 pd=3.1 ps=3.1
cwvp vp vdd 0.3p $ estimate: VP line across the trim array

* operating point seed, near the tt solution
.nodeset v(vp)={vdd-1.45} v(err)=2.3 v(xcore.a)=0.66 v(xcore.b)=0.66 v(xcore.e8)=0.6 v(cpy)=1.1

.control
* separately solved operating point, PD low
op
let icore = v(xcore.b) / (v(rep_vbe) / 3.8u) + (v(xcore.b) - v(xcore.e8)) / (v(rep_ptat) / 1.2u)
let ptat = v(xcore.b) - v(xcore.e8)
wrdata core_dc.txt icore ptat

* PD release
save v(xcore.b) v(xcore.e8) v(rep_ptat) v(rep_vbe) i(vrep_source) v(xcore.startup_decision)
tran 5n 16u 0 10n
let icore = v(xcore.b) / (v(rep_vbe) / 3.8u) + (v(xcore.b) - v(xcore.e8)) / (v(rep_ptat) / 1.2u)
let iinj = i(vrep_source)
let ptat = v(xcore.b) - v(xcore.e8)
let decision = v(xcore.startup_decision)
wrdata core_tran.txt icore iinj ptat decision
.endc
.end

* core current and start-up injection from node voltages
* Replicas of R_PTAT and R_VBE at the bench's corner and temperature, each near its
* operating drop. The sizes must match cells/gb_core.sp.
xrep_ptat rep_ptat 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=65
irep_ptat 0 rep_ptat 1.2u
xrep_vbe rep_vbe 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=502
irep_vbe 0 rep_vbe 3.8u

* A replica of the start-up injector, at the injector's own gate voltage with its drain
* at VSS, bounds the injected current; its size must match cells/gb_startup.sp.
erep_gate rep_gate 0 xdut.xcore.startup_gate 0 1
vrep_drain rep_drain 0 0
xrep_inject rep_drain rep_gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6

* core current and start-up injection from node voltages
* Replicas of R_PTAT and R_VBE at the bench's corner and temperature, each near its
* operating drop. The sizes must match cells/gb_core.sp.
xrep_ptat rep_ptat 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=65
irep_ptat 0 rep_ptat 1.2u
xrep_vbe rep_vbe 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=502
irep_vbe 0 rep_vbe 3.8u

* Replicas of the start-up's followers into ERR and Y, at their own gate voltages with the
* source at VSS, bound the current the start-up still drives into the core; their sizes
* must match cells/gb_startup.sp. The gate taps rep_gate_copy and rep_gate_y_copy come
* from a second include that names the core's place in the bench.
* The gate is fed through 1 Mohm, which keeps the integrator's ringing on an ideally
* driven gate out of the replica's current.
* The followers draw from vrep, a copy of the bench's vdd, so that the bench's vdd source
* carries the macro's current only.
erep_supply vrep 0 vdd 0 1
rrep_gate rep_gate_copy rep_gate 1meg
vrep_source rep_source 0 0
xrep_follower vrep rep_gate rep_source 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
rrep_gate_y rep_gate_y_copy rep_gate_y 1meg
xrep_follower_y vrep rep_gate_y rep_source 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.3 as=0.3 pd=2.6 ps=2.6

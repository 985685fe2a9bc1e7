* gb_startup
.subckt gb_startup VDD VSS PWRDN B E8 ERR S K

* trickle tail, off in power-down
xmt1 t1 PWRDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ about 1 uA at 5 V; l=20 is the longest bin
xmt2 t2 PWRDN t1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ trickle stack
xmt3 T PWRDN t2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ trickle stack

* PTAT sense pair, 2:1 in weak inversion, flips near 1.1 VT across R_PTAT (op point VT ln 8)
* Without hysteresis the injector re-fired on every undershoot and the core fell into a relaxation oscillation.
xmsa ma E8 T VDD sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=15 as=15 pd=101 ps=101 $ E8 side; wide, so the pair stays in weak inversion at 2 uA
xmsb1 S B T VDD sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=15 as=15 pd=101 ps=101 $ B side, unit 1 of 2
xmsb2 S B T VDD sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=15 as=15 pd=101 ps=101 $ B side, unit 2 of 2
xmsh sh E8 T VDD sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=9 as=9 pd=61 ps=61 $ hysteresis: 0.6 unit more on the E8 side once released, so the pair re-arms only below about 0.37 VT
xmss ma S sh VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ switch, on while S is low
xmna ma ma VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ mirror diode
xmnb S ma VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ mirror output

* injector into the error node
xmi K S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ a few uA with S high: a nudge, since the core regenerates once it conducts
xmik K K VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ injector mirror diode
xmio ERR K VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ charges the error node, so the VP stage turns on at once

* power-down
xmpd S PWRDN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ holds the injector off
.ends

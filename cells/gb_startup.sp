* gb_startup
.subckt gb_startup VDD VSS PWRDN PWRDN_B B E8 Y ERR S G J

* bias line, off in power-down
xmr1 r1 PWRDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ trickle, 0.77 to 2.38 uA over the corners and crossings (1.37 uA at tt); l=20 is the longest bin
xmr2 r2 PWRDN r1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.5 ps=1.5
xmr3 nbias PWRDN r2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.5 ps=1.5
xmnb nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ trickle diode
xmnm pb nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.67 l=8 ad=0.2 as=0.2 pd=2.7 ps=2.7 $ 1:3, so that each unit below costs under 0.5 uA of supply current
xmb1 pb pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ bias diode, unit of every source below
xmbk pb PWRDN pb VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=3 as=3 pd=21 ps=21 $ PD release pulls the bias line down from VDD, to 33 to 180 mV above its level

* threshold: delta-VBE of a 1:5 pair at equal currents, VT ln 5
xmfx X pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ equal feeds of two units, so the pair's delta-VBE is VT ln 5 and its nodes charge in 0.2 us
xmfy Y6 pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.2 as=1.2 pd=8.6 ps=8.6
xqx VSS VSS X sky130_fd_pr__pnp_05v5_W3p40L3p40
xqy1 VSS VSS Y6 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqy2 VSS VSS Y6 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqy3 VSS VSS Y6 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqy4 VSS VSS Y6 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqy5 VSS VSS Y6 sky130_fd_pr__pnp_05v5_W3p40L3p40

* compare the R_PTAT drop with VT ln 5, two pairs on matched tails into one mirror
* Half of the threshold pair's tail drops out once released, so the start-up re-arms only
* below about half the drop and never on the core's normal undershoot.
xmt1a t1 pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.5 as=1.5 pd=11 ps=11 $ tail of the drop pair, one unit each at W L 100 um^2, so that the two tails match to 3%
xmt1b t1 pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.5 as=1.5 pd=11 ps=11
xmt2a t2 pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.5 as=1.5 pd=11 ps=11 $ tail of the threshold pair, matched to xmt1a
xmt2b t2h pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.5 as=1.5 pd=11 ps=11 $ switched half
xmt2s t2 K t2h VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ on while injecting
xma1 L B t1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=5 ad=12 as=12 pd=81 ps=81 $ W L 200 um^2 for 1.2 mV per pair, in weak inversion
xma2 R E8 t1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=5 ad=12 as=12 pd=81 ps=81
xma3 L Y6 t2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=5 ad=12 as=12 pd=81 ps=81
xma4 R X t2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=5 ad=12 as=12 pd=81 ps=81
xml L L VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ mirror diode
xmo R L VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ mirror output, high once the drop exceeds VT ln 5
xmpr R PWRDN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ R low in power-down, so the start-up injects from the first instant of release

* full-swing decision, S high while injecting
* R swings only up to the pairs' tails, under 2 V, so a gain stage on a bias-line load
* makes the decision rather than an inverter, which would sit half on. Two inverters then
* drive the switches, which one bias unit alone would slew at a few V/us.
xmg Sa R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ gain stage
xmgl Sa pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ one bias unit as its load
xmgpd Sa PWRDN_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ PD forces the injecting state, so injection starts within 1 ns of release
xmkn K Sa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.5 ps=1.5
xmkp K Sa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.5 ps=1.5
xmsn S K VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xmsp S K VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6

* error-node floor, released by the decision
* A follower holds the error node at least at the level where the VP stage sinks the
* replica's current. It only sources, so the loop still lifts the error node.
xmnf pf nbias pfs VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ trickle copy
xmnfw pfs S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ only while injecting
xmpf pf pf VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ a line of its own, light, so the floor is up within 0.1 us
xmfs g0 pf VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 ad=3.6 as=3.6 pd=25 ps=25 $ six times the trickle into the replica, 0.64 to 1.38 of the VP stage's operating current
xmfw G K g0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ switch, gate on K
xmfr G G J VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ replica of the follower, same source level
xmcl J J cs VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ copy of the VP-stage device
xmcr cs S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=20 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ copy of its triode degeneration, gated by the decision
xmgoff G K VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ follower gate to VSS once released
xmgpd2 G PWRDN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ and in power-down
xmf VDD G ERR VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ follower into the error node


* floor on the NMOS pair's gate line, a threshold below the error-node floor
* Without it the right branch charges that line for most of a microsecond with the left
* branch off, and the error node winds up meanwhile.
xmjoff J K VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ replica node to VSS once released
xmjpd J PWRDN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ and in power-down
xmfly VDD J Y VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ follower into Y, weak, so that it lets go below the operating level
.ends

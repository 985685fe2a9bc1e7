* gb_core
.subckt gb_core VDD VSS PWRDN PWRDN_B VP ERR ERR_IN CPY CPY_IN

* Nets read by the benches, to be labelled in the drawn cell with these names:
*   A                  Q1 emitter
*   B, E8              R_PTAT ends
*   startup_decision   start-up decision, high while the start-up injects
*   startup_gate       gate of the start-up's follower into ERR (NMOS, drain on VDD)
*   startup_floor      gate of the start-up's follower into Y (NMOS, drain on VDD)

* branch pair, self-cascoded
* The left half's gates take VP through a triode, so that the left branch's current reaches
* the error node no sooner than the right branch's, which goes round through Y. Driven
* directly, the left half led with the opposite sign and put a right-half-plane zero near
* 1 MHz into the negative loop.
xmp1 p1 vp_left VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=31.5 l=16 ad=9.45 as=9.45 pd=64.6 ps=64.6 $ 5 uA, W L 500 um^2: 0.24% of the branch current at gm/I 3.55 /V
xmp1c ERR vp_left p1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=31.5 l=4 ad=9.45 as=9.45 pd=64.6 ps=64.6 $ cascode half, 4x aspect, holds p1 against the error-node swing
xmp2 p2 VP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=31.5 l=16 ad=9.45 as=9.45 pd=64.6 ps=64.6 $ matched to xmp1
xmp2c Y VP p2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=31.5 l=4 ad=9.45 as=9.45 pd=64.6 ps=64.6 $ matched to xmp1c
xmrl vp_left VSS VP VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=12 ad=0.45 as=0.45 pd=3.6 ps=3.6 $ triode, 135 to 147 kohm: with the left half's 1.4 pF a pole near 0.85 MHz, a little under the Y node's

* common-gate NMOS pair, diode on the R_PTAT side
xmn1c ERR Y n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=6 as=6 pd=41 ps=41 $ cascode half, keeps n1 at the n2 level
xmn1 n1 Y A VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=16 ad=6 as=6 pd=41 ps=41 $ W L 320 um^2: 0.65 mV pair offset sigma
xmn2c Y Y n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=6 as=6 pd=41 ps=41 $ matched to xmn1c
xmn2 n2 Y B VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=16 ad=6 as=6 pd=41 ps=41 $ matched to xmn1

* delta-VBE pair, 1:8, collectors and bases on the substrate
xq1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8a VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8b VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8c VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8d VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8e VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8f VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8g VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8h VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40

* PTAT and VBE resistors
xrptat B E8 VSS sky130_fd_pr__res_xhigh_po_2p85 l=65 $ 46 kohm: VT ln 8 over 1.17 uA, 22% of the branch current at 27 C
xrvbe1 A VSS VSS sky130_fd_pr__res_xhigh_po_5p73 l=502 $ 177 kohm, 3.8 times R_PTAT: the two ends of the range level at ss_cold and ff_hot with the original card's TC; W L 2900 um^2 for a 0.12% pair sigma
xrvbe2 B VSS VSS sky130_fd_pr__res_xhigh_po_5p73 l=502 $ matched to xrvbe1

* junction clamps on the resistor ends
* The res_xhigh_po body turns negative at hundreds of volts, and DC solves of the whole
* macro found that false point with hundreds of volts across R_PTAT. A drain junction on
* each end, which only leaks at the operating point, took the transient's first solve
* off it at tt; the benches also seed and repeat their solves.
xmjb VDD VDD B VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ p+ on B in the VDD well, off
xmje VSS VSS E8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ n+ on E8 in the substrate, off

* VP stage
xmp3 VP VP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.6 l=4 ad=3.8 as=3.8 pd=26 ps=26 $ VP diode at twice the branch current: its gm sets the VP pole
xmn3 VP ERR_IN s3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ VP stage, degenerated, 6.7 to 11.4 uA with its gate at 1.95 to 2.98 V
xmr3 s3 PWRDN_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=20 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ triode, 53 to 173 kohm over the corners and crossings (90 kohm at tt): sets the stage gm, hence the loop bandwidth

* compensation, error node dominant, referred to VSS
* No capacitor couples VDD into the error node, so a supply step inside the range moves
* the outputs by under 3.5% (step bench, extracted core). The gate capacitor is inverted
* from about 0.9 V up, and the error node sits well above that once the core runs.
xrz ERR zc VSS sky130_fd_pr__res_xhigh_po_0p35 l=61 $ about 350 kohm: the zero near 1 MHz
xcc1 VSS zc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=3 as=3 pd=20.6 ps=20.6 $ gate capacitor to VSS, about 0.45 pF

* positive loop copy
xmp4 CPY VP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=4 ad=0.76 as=0.76 pd=6.1 ps=6.1 $ 0.2 of the VP diode: positive loop gain 0.2, well under 1
xmn4 CPY_IN CPY_IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ copy diode
xmn5 VP CPY_IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ 1:1 with the copy diode

* start-up
xsu VDD VSS PWRDN PWRDN_B B E8 Y ERR startup_decision startup_gate startup_floor gb_startup

* power-down
xmpd1 VP PWRDN_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ VP to VDD
xmpd2 ERR PWRDN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ discharges the error node
xmpd3 CPY_IN PWRDN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ copy line to VSS
.ends

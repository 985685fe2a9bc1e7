* gb_sink
.subckt gb_sink IOUT NB NC VSS PWRDN
xm1 n1 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=14 ad=3 as=3 pd=20.6 ps=20.6 $ 140 um^2 at gm/I near 3.5 for 0.25% sigma, which the accuracy budget needs
xm2 IOUT NC n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1.5 ad=3 as=3 pd=20.6 ps=20.6 $ wide for Vov under 0.25 V at ff_hot
xm3 n1 PWRDN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.5 ps=1.5 $ holds the inner node in power-down; minimum, so its load is small
.ends

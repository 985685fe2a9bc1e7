* res_xhigh_po against its restored-TC copy, 10 uA into each
.include res_xhigh_po_rtc.spice
.include res_xhigh_po_cmb.spice

* base subcircuit at w = 1, l = 20
xkit kit 0 0 sky130_fd_pr__res_xhigh_po w=1 l=20
ikit 0 kit 10u
xrtc rtc 0 0 sky130_fd_pr__res_xhigh_po_rtc w=1 l=20
irtc 0 rtc 10u
xcmb cmb 0 0 sky130_fd_pr__res_xhigh_po_cmb w=1 l=20
icmb 0 cmb 10u

* fixed-width wrapper
xwrap_kit wrap_kit 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=20
iwrap_kit 0 wrap_kit 10u
xwrap_rtc wrap_rtc 0 0 sky130_fd_pr__res_xhigh_po_1p41_rtc l=20
iwrap_rtc 0 wrap_rtc 10u

.control
op
let r_kit = v(kit)/10u
let r_rtc = v(rtc)/10u
let r_cmb = v(cmb)/10u
let r_wrap_kit = v(wrap_kit)/10u
let r_wrap_rtc = v(wrap_rtc)/10u
echo "r_kit = $&r_kit"
echo "r_rtc = $&r_rtc"
echo "r_cmb = $&r_cmb"
echo "r_wrap_kit = $&r_wrap_kit"
echo "r_wrap_rtc = $&r_wrap_rtc"
.endc
.end

* ramp_slow bench
.include benches/dut.sp
.include benches/core_probe.sp
.include benches/core_probe_macro.sp
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})

* inputs follow the ramp at their legal levels: PD low, code 32
vpd pds 0 dc {0.2*vdd} pwl(0 0 100u {0.2*vdd})
rpd pds pd_pin 10k
vt0 ts0 0 dc {0.2*vdd} pwl(0 0 100u {0.2*vdd})
vt1 ts1 0 dc {0.2*vdd} pwl(0 0 100u {0.2*vdd})
vt2 ts2 0 dc {0.2*vdd} pwl(0 0 100u {0.2*vdd})
vt3 ts3 0 dc {0.2*vdd} pwl(0 0 100u {0.2*vdd})
vt4 ts4 0 dc {0.2*vdd} pwl(0 0 100u {0.2*vdd})
vt5 ts5 0 dc {0.8*vdd} pwl(0 0 100u {0.8*vdd})
rt0 ts0 tr0 10k
rt1 ts1 tr1 10k
rt2 ts2 tr2 10k
rt3 ts3 tr3 10k
rt4 ts4 tr4 10k
rt5 ts5 tr5 10k

.control
* separately solved operating point, full supply
op
* repeat a solve that landed off the operating point: with finer gmin steps, then reset
let retry = -i(vo0)
let retry_ptat = v(xdut.xopen.xcore.b) - v(xdut.xopen.xcore.e8)
if (retry < 2e-6) | (retry_ptat > 0.2)
  option gminsteps=50
  op
  option gminsteps=10
end
let retry = -i(vo0)
let retry_ptat = v(xdut.xopen.xcore.b) - v(xdut.xopen.xcore.e8)
if (retry < 2e-6) | (retry_ptat > 0.2)
  reset
  op
end
* then with gmin stepping from zero in finer steps, which left both false points
let retry = -i(vo0)
let retry_ptat = v(xdut.xopen.xcore.b) - v(xdut.xopen.xcore.e8)
if (retry < 2e-6) | (retry_ptat > 0.2)
  option noopiter
  option gminfactor=2
  op
  option noopiter=0
  option gminfactor=10
end
let d0 = -i(vo0)
let d1 = -i(vo1)
let d2 = -i(vo2)
let d3 = -i(vo3)
let d4 = -i(vo4)
let d5 = -i(vo5)
let d6 = -i(vo6)
let d7 = -i(vo7)
let d8 = v(xdut.xopen.xcore.b) / (v(rep_vbe) / 3.8u) + (v(xdut.xopen.xcore.b) - v(xdut.xopen.xcore.e8)) / (v(rep_ptat) / 1.2u)
wrdata settle_dc.txt d0 d1 d2 d3 d4 d5 d6 d7 d8
let dvp = v(xdut.xopen.vp)
wrdata settle_vp_dc.txt dvp

* supply ramp from every node at 0 V, which is exact at 0 V of supply
* A solved start here once landed on the resistor's false point, thousands of volts
* across R_PTAT, and the core never started.
save i(vo0) i(vo1) i(vo2) i(vo3) i(vo4) i(vo5) i(vo6) i(vo7) v(xdut.xopen.xcore.b) v(xdut.xopen.xcore.e8) v(rep_ptat) v(rep_vbe) i(vrep_source) v(xdut.xopen.xcore.startup_decision) v(xdut.xopen.vp)
tran 20n 115u 0 20n uic
let io0 = -i(vo0)
let io1 = -i(vo1)
let io2 = -i(vo2)
let io3 = -i(vo3)
let io4 = -i(vo4)
let io5 = -i(vo5)
let io6 = -i(vo6)
let io7 = -i(vo7)
let iinj = i(vrep_source)
let icore = v(xdut.xopen.xcore.b) / (v(rep_vbe) / 3.8u) + (v(xdut.xopen.xcore.b) - v(xdut.xopen.xcore.e8)) / (v(rep_ptat) / 1.2u)
let ptat = v(xdut.xopen.xcore.b) - v(xdut.xopen.xcore.e8)
let decision = v(xdut.xopen.xcore.startup_decision)
wrdata settle_tran.txt io0 io1 io2 io3 io4 io5 io6 io7 iinj icore ptat decision
let vp = v(xdut.xopen.vp)
wrdata settle_vp.txt vp
.endc
.end

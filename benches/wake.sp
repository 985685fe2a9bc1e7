* wake bench
.include benches/dut.sp
.include benches/core_probe.sp
.include benches/core_probe_macro.sp
vdd vdd 0 {vdd}

* PD high, released at 1 us with a 20 ns edge; code 32
vpd pds 0 dc {0.2*vdd} pwl(0 {0.8*vdd} 1u {0.8*vdd} 1.02u {0.2*vdd})
rpd pds pd_pin 10k
.include benches/code32.sp

.control
* separately solved operating point, PD low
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

* PD release
save i(vo0) i(vo1) i(vo2) i(vo3) i(vo4) i(vo5) i(vo6) i(vo7) v(xdut.xopen.xcore.b) v(xdut.xopen.xcore.e8) v(rep_ptat) v(rep_vbe) i(vrep_source) v(xdut.xopen.xcore.startup_decision) v(xdut.xopen.vp)
tran 5n 16u 0 10n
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

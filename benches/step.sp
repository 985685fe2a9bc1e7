* step bench
.include benches/dut.sp

* steps of 0.3 V in 100 ns that stay inside the range: up from vmin, down from vmax, both between
.param step_up = {vdd + 0.3 <= vmax + 1m ? 0.3 : 0}
.param step_down = {vdd - 0.3 >= vmin - 1m ? 0.3 : 0}
vdd vdd 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 10.1u {vdd+step_up} 15u {vdd+step_up} 15.1u {vdd}
+ 20u {vdd} 20.1u {vdd-step_down} 25u {vdd-step_down} 25.1u {vdd})
vup up 0 {step_up}
vdown down 0 {step_down}

* inputs follow the supply at their legal levels: PD released at 1 us, code 32
* The part wakes up in the record rather than from a solved point, since a solve of the
* whole macro can land on the res_xhigh_po body's false point with every output off.
* The operating points below take PD low from the select line's DC value.
vpdsel pdsel 0 dc 0 pwl(0 1 1u 1 1.02u 0)
bpd pds 0 v = v(vdd) * (0.2 + 0.6 * v(pdsel))
rpd pds pd_pin 10k
et0 ts0 0 vdd 0 0.2
et1 ts1 0 vdd 0 0.2
et2 ts2 0 vdd 0 0.2
et3 ts3 0 vdd 0 0.2
et4 ts4 0 vdd 0 0.2
et5 ts5 0 vdd 0 0.8
rt0 ts0 tr0 10k
rt1 ts1 tr1 10k
rt2 ts2 tr2 10k
rt3 ts3 tr3 10k
rt4 ts4 tr4 10k
rt5 ts5 tr5 10k

.control
* supplies of the starting point and the two plateaus
op
let plateau = v(vdd)
set supply_base = "$&plateau"
let plateau = v(vdd) + v(up)
set supply_up = "$&plateau"
let plateau = v(vdd) - v(down)
set supply_down = "$&plateau"

* an operating point at each, repeated when it lands off it: with finer gmin steps, then
* reset, then with gmin stepping from zero in finer steps
set index = 0
foreach supply $supply_base $supply_up $supply_down
  reset
  alter vdd dc = $supply
  op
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
    alter vdd dc = $supply
    op
  end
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
  let dsupply = v(vdd)
  wrdata step_dc_{$index}.txt d0 d1 d2 d3 d4 d5 d6 d7 dsupply
  let next = $index + 1
  set index = "$&next"
end
reset

* wake-up, then steps from the settled part
save i(vo0) i(vo1) i(vo2) i(vo3) i(vo4) i(vo5) i(vo6) i(vo7) v(vdd) v(xdut.xopen.xcore.startup_decision)
tran 5n 30u 0 10n
let io0 = -i(vo0)
let io1 = -i(vo1)
let io2 = -i(vo2)
let io3 = -i(vo3)
let io4 = -i(vo4)
let io5 = -i(vo5)
let io6 = -i(vo6)
let io7 = -i(vo7)
let supply = v(vdd)
let decision = v(xdut.xopen.xcore.startup_decision)
wrdata step_tran.txt io0 io1 io2 io3 io4 io5 io6 io7 supply decision
.endc
.end

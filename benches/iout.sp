* iout bench
.include benches/dut.sp
vdd vdd 0 {vdd}

.include benches/inputs.sp
.include benches/ptat.sp

.control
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

* check the core is at its operating point
let ptat = v(xdut.xopen.xcore.b) - v(xdut.xopen.xcore.e8)
let ptat_ratio = ptat / v(vtln8)
echo "ptat_ratio = $&ptat_ratio"
if ptat < v(ptat_low) | ptat > v(ptat_high)
  echo "error: core not at its operating point, PTAT drop $&ptat V"
  quit 1
end

let io = vector(8)
let io[0] = -i(vo0)
let io[1] = -i(vo1)
let io[2] = -i(vo2)
let io[3] = -i(vo3)
let io[4] = -i(vo4)
let io[5] = -i(vo5)
let io[6] = -i(vo6)
let io[7] = -i(vo7)
let err = 100 * abs(io - 10e-6) / 10e-6
let worst = vecmax(err)
let mean_ua = 1e6 * mean(io)
echo "err_pct = $&worst"
echo "mean_ua = $&mean_ua"
.endc
.end

* iq bench
.include benches/dut.sp
vdd vdd 0 {vdd}

* PD at its legal level; code 32
vpd pds 0 {0.2*vdd}
rpd pds pd_pin 10k
.include benches/code32.sp
.include benches/ptat.sp

.control
* idle current from a transient, never a bare operating point
save i(vdd) xdut.xopen.xcore.b xdut.xopen.xcore.e8 vtln8 ptat_low ptat_high
tran 10n 20u 0 20n
meas tran idd avg i(vdd) from=18u to=20u

* check the core is at its operating point at the end of the record
let drop = v(xdut.xopen.xcore.b) - v(xdut.xopen.xcore.e8)
let last = length(drop) - 1
let ptat = drop[last]
let ptat_ratio = ptat / v(vtln8)[last]
echo "ptat_ratio = $&ptat_ratio"
if ptat < v(ptat_low)[last] | ptat > v(ptat_high)[last]
  echo "error: core not at its operating point, PTAT drop $&ptat V"
  quit 1
end

let idd_ua = -1e6 * idd
echo "idd_ua = $&idd_ua"
.endc
.end

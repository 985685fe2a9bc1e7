* loop bench
vdd vdd 0 {vdd}
.include benches/inputs.sp

* the macro with both loop breaks brought out, under the usual output loads
.include cells/grove_bias.sp
xdut vdd 0 pd_pin tr0 tr1 tr2 tr3 tr4 tr5 o0 o1 o2 o3 o4 o5 o6 o7 err erri cpy cpyi grove_bias_open
.include benches/outputs.sp
* seed the DC solves with a drop across R_PTAT
* Unseeded, the positive loop's solve at ff, -40 C, 5.5 V, res high, restored TC landed on the
* core's second state, drop near zero. Seeding VP, the error node and the decision as well
* sent the solve at tt to the zero state.
.nodeset v(xdut.xcore.a)=0.65 v(xdut.xcore.b)=0.65 v(xdut.xcore.e8)=0.6

* negative loop break: error node to the VP stage's input
vtn erri errp dc 0 ac 0
itn 0 erri dc 0 ac 0
* AC opening of that break while the positive loop is measured: DC path, AC ground
ln err errp 1e9
rshort err errp 1e9
cacg errp acg 1
racg acg 0 1e12
* positive loop break: copy path
vtp cpyi cpy dc 0 ac 0
itp 0 cpyi dc 0 ac 0

.control
* negative loop, break joined at DC and AC
alter rshort r=1e-3
alter @vtn[acmag] = 1
ac dec 20 10 100meg
let nvr = real(v(erri))
let nvi = imag(v(erri))
let nir = real(i(vtn))
let nii = imag(i(vtn))
wrdata loop_nv.txt nvr nvi nir nii
alter @vtn[acmag] = 0
alter @itn[acmag] = 1
ac dec 20 10 100meg
let nvr = real(v(erri))
let nvi = imag(v(erri))
let nir = real(i(vtn))
let nii = imag(i(vtn))
wrdata loop_ni.txt nvr nvi nir nii
alter @itn[acmag] = 0

* positive loop, negative loop held at DC only
alter rshort r=1e12
alter racg r=1e-3
alter @vtp[acmag] = 1
ac dec 20 10 100meg
let pvr = real(v(cpyi))
let pvi = imag(v(cpyi))
let pir = real(i(vtp))
let pii = imag(i(vtp))
wrdata loop_pv.txt pvr pvi pir pii
alter @vtp[acmag] = 0
alter @itp[acmag] = 1
ac dec 20 10 100meg
let pvr = real(v(cpyi))
let pvi = imag(v(cpyi))
let pir = real(i(vtp))
let pii = imag(i(vtp))
wrdata loop_pi.txt pvr pvi pir pii
.endc
.end

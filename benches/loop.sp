* loop bench
vdd vdd 0 {vdd}
.include benches/inputs.sp

* the macro with both loop breaks brought out, under the usual output loads
.include cells/grove_bias.sp
xdut vdd 0 pd_pin tr0 tr1 tr2 tr3 tr4 tr5 o0 o1 o2 o3 o4 o5 o6 o7 err erri cpy cpyi grove_bias_open
.include benches/outputs.sp
* seed the DC solves with a drop across R_PTAT
.nodeset v(xdut.xcore.a)=0.65 v(xdut.xcore.b)=0.65 v(xdut.xcore.e8)=0.6

* negative loop break: error node to the VP stage's input
vtn erri errp dc 0 ac 0
itn 0 erri dc 0 ac 0
* AC opening of that break while the positive loop is measured: DC path, AC ground
* Only capacitor values change between the measurements, so that both solve one DC matrix.
* Switching a resistor across the inductor changed it, and on trial cells at -40 C and 5.5 V
* with the original card's TC restored the positive loop's solve took a point with the error
* node below VSS and the start-up injecting.
ln err errp 1e9
cshort err short 1e-18
rshort short errp 1e-3
cacg errp acg 1e-18
racg acg 0 1e-3
* positive loop break: copy path
vtp cpyi cpy dc 0 ac 0
itp 0 cpyi dc 0 ac 0

.control
* negative loop, break joined at DC and AC
alter cshort c=1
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
alter cshort c=1e-18
alter cacg c=1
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

* grove_bias

* whole macro with both loop breaks as ports
* Keep every block and wire load in here, because the loop bench instantiates this
* cell directly and must simulate exactly what the other benches do.
.subckt grove_bias_open VDD VSS PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 ERR ERR_IN CPY CPY_IN

* input buffers
xbpd VDD VSS PD pdown pdown_b gb_pdbuf
xbt0 VDD VSS TRIM0 t0 t0b gb_pdbuf
xbt1 VDD VSS TRIM1 t1 t1b gb_pdbuf
xbt2 VDD VSS TRIM2 t2 t2b gb_pdbuf
xbt3 VDD VSS TRIM3 t3 t3b gb_pdbuf
xbt4 VDD VSS TRIM4 t4 t4b gb_pdbuf
xbt5 VDD VSS TRIM5 t5 t5b gb_pdbuf

* core, both loop breaks brought out
xcore VDD VSS pdown pdown_b vp ERR ERR_IN CPY CPY_IN gb_core

* trim mirror and sink reference
xtrim VDD VSS vp pdown pdown_b t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b nb nc gb_trim

* sinks
xs0 IOUT0 nb nc VSS pdown gb_sink
xs1 IOUT1 nb nc VSS pdown gb_sink
xs2 IOUT2 nb nc VSS pdown gb_sink
xs3 IOUT3 nb nc VSS pdown gb_sink
xs4 IOUT4 nb nc VSS pdown gb_sink
xs5 IOUT5 nb nc VSS pdown gb_sink
xs6 IOUT6 nb nc VSS pdown gb_sink
xs7 IOUT7 nb nc VSS pdown gb_sink

* wire loads, estimates
cwvp vp VDD 0.3p $ estimate: VP line across the trim array
cwnb nb VSS 0.3p $ estimate: NB line to eight sinks
cwnc nc VSS 0.3p $ estimate: NC line to eight sinks
cwpd pdown VSS 0.1p $ estimate
cwpdb pdown_b VSS 0.1p $ estimate
.ends

* the macro, each break pair joined
.subckt grove_bias VDD VSS PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7
xopen VDD VSS PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 err err cpy cpy grove_bias_open
.ends

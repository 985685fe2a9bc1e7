* start-up gate taps, core inside the whole macro
erep_gate rep_gate_copy 0 xdut.xopen.xcore.startup_gate 0 1
erep_gate_y rep_gate_y_copy 0 xdut.xopen.xcore.startup_floor 0 1

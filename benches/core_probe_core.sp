* start-up gate taps, core at xcore
erep_gate rep_gate_copy 0 xcore.startup_gate 0 1
erep_gate_y rep_gate_y_copy 0 xcore.startup_floor 0 1

set_load -pin_load 4.0000 [get_ports {band[0]}]
set_timing_derate -early 0.9700
set_timing_derate -late 1.0500

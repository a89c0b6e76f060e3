* window_static_ff_cold: kt_window_gen recovery current, vctrl leakage, preset switch, range flags and power at ff_cold, 75 MHz
.include ../corners/ff_cold.spice
.include window_static_body.sp
.end

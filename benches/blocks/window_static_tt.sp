* window_static_tt: kt_window_gen recovery current, vctrl leakage, preset switch, range flags and power at tt, 75 MHz
.include ../corners/tt.spice
.include window_static_body.sp
.end

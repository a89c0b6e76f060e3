* window_static_ss_hot: kt_window_gen recovery current, vctrl leakage, preset switch, range flags and power at ss_hot, 75 MHz
.include ../corners/ss_hot.spice
.include window_static_body.sp
.end

* window_thresholds_tt: kt_window_gen flag thresholds in D/T at tt, 62.5 to 87.5 MHz, duty 40 to 60 %
.include ../corners/tt.spice
.include window_thresholds_body.sp
.end

* window_thresholds_ss_hot: kt_window_gen flag thresholds in D/T at ss_hot, 62.5 to 87.5 MHz, duty 40 to 60 %
.include ../corners/ss_hot.spice
.include window_thresholds_body.sp
.end

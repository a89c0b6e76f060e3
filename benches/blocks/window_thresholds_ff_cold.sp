* window_thresholds_ff_cold: kt_window_gen flag thresholds in D/T at ff_cold, 62.5 to 87.5 MHz, duty 40 to 60 %
.include ../corners/ff_cold.spice
.include window_thresholds_body.sp
.end

* kt_delay_line lock vctrl, gain, pulse width and power per band at ff_cold
.include ../corners/ff_cold.spice
.include line_bench.sp
.include line_gain_body.sp
.end

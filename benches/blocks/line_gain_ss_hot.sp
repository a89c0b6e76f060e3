* kt_delay_line lock vctrl, gain, pulse width and power per band at ss_hot
.include ../corners/ss_hot.spice
.include line_bench.sp
.include line_gain_body.sp
.end

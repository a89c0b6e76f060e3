* kt_delay_line band table, P0-to-P8 delay at 0.5, 0.85 and 1.2 V, at ss_hot
.include ../corners/ss_hot.spice
.include line_bench.sp
.include line_bands_body.sp
.end

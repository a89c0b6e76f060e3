* kt_delay_line P0-to-P8 delay, pulse width and power over vctrl and band at ff_cold
.include ../corners/ff_cold.spice
.include line_bench.sp
.include line_sweep_body.sp
.end

* input_buffer_line_ff_cold: kt_input_buffer into a band 2 line at ff_cold, input edge and cell 0 delay against cell 1
.include ../corners/ff_cold.spice
.include input_buffer_line_body.sp
.end

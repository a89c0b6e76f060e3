* input_buffer_line_tt: kt_input_buffer into a band 2 line at tt, input edge and cell 0 delay against cell 1
.include ../corners/tt.spice
.include input_buffer_line_body.sp
.end

* input_buffer_line_ss_hot: kt_input_buffer into a band 2 line at ss_hot, input edge and cell 0 delay against cell 1
.include ../corners/ss_hot.spice
.include input_buffer_line_body.sp
.end

* kt_input_buffer stand-in: gated comparator with a 30 ps edge
.subckt kt_input_buffer ref_in standby ref_buf vdd vss
bgate gate vss v = v(vdd)*0.25*(1+tanh(30*(v(ref_in)-0.5*v(vdd))))*(1-tanh(30*(v(standby)-0.5*v(vdd))))
rgate gate ref_buf 1k
cgate ref_buf vss 30f
.ends kt_input_buffer

* kt_output_buffer stand-in: four copies of clk600
.subckt kt_output_buffer clk600 lane0 lane1 lane2 lane3 vdd vss
bcopy o vss v = 0.5*v(vdd)*(1+tanh(50*(v(clk600)-0.5*v(vdd))))
r0 o lane0 100
r1 o lane1 100
r2 o lane2 100
r3 o lane3 100
.ends kt_output_buffer

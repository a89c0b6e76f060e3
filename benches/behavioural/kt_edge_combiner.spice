* kt_edge_combiner stand-in: OR of the eight active-low pulses
.subckt kt_edge_combiner pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 clk600 vdd vss
bor o vss v = v(vdd)*(1-0.00390625*(1+tanh(50*(v(pb1)-0.9)))*(1+tanh(50*(v(pb2)-0.9)))*(1+tanh(50*(v(pb3)-0.9)))*(1+tanh(50*(v(pb4)-0.9)))*(1+tanh(50*(v(pb5)-0.9)))*(1+tanh(50*(v(pb6)-0.9)))*(1+tanh(50*(v(pb7)-0.9)))*(1+tanh(50*(v(pb8)-0.9))))
rout o clk600 1k
cout clk600 vss 20f
.ends kt_edge_combiner

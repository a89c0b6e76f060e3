* kt_delay_cell stand-in: slew-limited node, exponential starving current, equal band steps
.subckt kt_delay_cell in out tap mon pulse_b vctrl vbp b0 b1 b2 vdd vss
bslew vss x i = 9.12u*1.69*exp(4*(v(vctrl)-0.85))/(1+0.23*(u(v(b0)-0.9)+2*u(v(b1)-0.9)+4*u(v(b2)-0.9)))*tanh(10*(v(in)-v(x)))
cslew x vss 10f
bout o vss v = 0.5*v(vdd)*(1+tanh(50*(v(x)-0.5*v(vdd))))
rout o out 1k
cout out vss 20f
rtap o tap 1k
ctap tap vss 20f
rmon o mon 1k
cmon mon vss 20f
bpulse p vss v = v(vdd)*(1-0.25*(1+tanh(50*(v(in)-0.5*v(vdd))))*(1+tanh(50*(0.25*v(vdd)-v(x)))))
rpulse p pulse_b 1k
cpulse pulse_b vss 20f
.ends kt_delay_cell

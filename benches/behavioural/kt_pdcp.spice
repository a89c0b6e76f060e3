* kt_pdcp stand-in: flip-flop phase detector armed at each falling edge of mon0, 0.5 ns reset delay, 60 uA pump
.subckt kt_pdcp mon0 mon8 pwin pump_en t0 t1 t2 t3 ib_pd standby vctrl vdd vss
rib ib_pd vss 70k

* edge detectors from RC-delayed copies
rd0 mon0 d0 10k
cd0 d0 vss 10f
rd8 mon8 d8 10k
cd8 d8 vss 10f

* arm at the falling edge of mon0, disarm on reset
barm vss arm i = 1m*(0.25*(1+tanh(30*(0.9-v(mon0))))*(1+tanh(30*(v(d0)-0.9)))*(1-v(arm)/1.8)*0.5*(1+tanh(30*(v(pwin)-0.9)))-0.5*(1+tanh(30*(v(rst)-0.9)))*v(arm)/1.8-0.5*(1+tanh(30*(0.9-v(pwin))))*v(arm)/1.8)
carm arm vss 10f
rarm arm vss 1g

* set-reset state on a capacitor, set only while armed
bq0 vss q0 i = 1m*(0.125*(1+tanh(30*(v(mon0)-0.9)))*(1+tanh(30*(0.9-v(d0))))*(1+tanh(30*(v(arm)-0.9)))*(1-v(q0)/1.8)-0.5*(1+tanh(30*(v(rst)-0.9)))*v(q0)/1.8)
cq0 q0 vss 10f
rq0 q0 vss 1g
bq8 vss q8 i = 1m*(0.125*(1+tanh(30*(v(mon8)-0.9)))*(1+tanh(30*(0.9-v(d8))))*(1+tanh(30*(v(arm)-0.9)))*(1-v(q8)/1.8)-0.5*(1+tanh(30*(v(rst)-0.9)))*v(q8)/1.8)
cq8 q8 vss 10f
rq8 q8 vss 1g

* delayed reset
bboth b vss v = 1.8*0.25*(1+tanh(30*(v(q0)-0.9)))*(1+tanh(30*(v(q8)-0.9)))
rrst b rst 50k
crst rst vss 10f

* pump
bpump vss vctrl i = 60u*0.5*(tanh(30*(v(q0)-0.9))-tanh(30*(v(q8)-0.9)))*0.5*(1+tanh(30*(v(pump_en)-0.9)))
.ends kt_pdcp

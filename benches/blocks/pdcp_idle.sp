* pdcp_idle: kt_pdcp standby supply current and the leakage into vctrl with the pump off
.include header.spice
.include ../../analog/kt_pdcp.spice
.options method=trap reltol=1e-3 abstol=1e-13

.param period=13.333n first=8n tr=100p vhold=0.85 ibias=10u
.param pump=1 window=1 sleep=0

Vdd vdd 0 {vdd}
Vctrl vctrl 0 {vhold}
Vpump_en pump_en 0 {pump*vdd}
Vcal cal 0 0
Vpwin pwin 0 {window*vdd}
Vstandby standby 0 {sleep*vdd}
Vt3 t3 0 {vdd}
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Iib 0 ib_pd {ibias}

Vref0 ref0 0 pulse(0 {vdd} {first} {tr} {tr} {period/2-tr} {period})
Vref8 ref8 0 pulse(0 {vdd} {first} {tr} {tr} {period/2-tr} {period})
.subckt bench_inverter in out vdd
Xn out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
Xdrive0a ref0 ref0_b vdd bench_inverter
Xdrive0b ref0_b mon0 vdd bench_inverter
Xdrive8a ref8 ref8_b vdd bench_inverter
Xdrive8b ref8_b mon8 vdd bench_inverter

Xdut mon0 mon8 pwin pump_en cal t0 t1 t2 t3 ib_pd standby vctrl vdd 0 kt_pdcp

.control
set num_threads=1
let failed = 0
let pwin_low_leak_na = 0
let standby_ua = 0
let standby_leak_na = 0

* standby with the bias off and the monitors still: supply current of the block alone
alterparam sleep = 1
alterparam ibias = 0
reset
op
let const.standby_ua = -i(vdd)*1e6
let const.standby_leak_na = i(vctrl)*1e9

* pump off with the references running; leakage averaged over two cycles at each vctrl end
alterparam sleep = 0
alterparam ibias = 10u
alterparam pump = 0
let leaks = vector(3)
let index = 0
foreach level 0.5 0.85 1.2
  alterparam vhold = $level
  reset
  tran 5p 90n 0 20p
  let leak = 0
  meas tran leak avg i(vctrl) from=61.3e-9 to=88e-9
  if leak = 0
    let const.failed = const.failed + 1
  end
  let const.leaks[const.index] = leak*1e9
  let const.index = const.index + 1
end

* pulse generator held cleared by pwin low
alterparam vhold = 0.85
alterparam pump = 1
alterparam window = 0
reset
tran 5p 90n 0 20p
let leak = 0
meas tran leak avg i(vctrl) from=61.3e-9 to=88e-9
if leak = 0
  let const.failed = const.failed + 1
end
let const.pwin_low_leak_na = leak*1e9

setplot const
let pump_off_leak_max_na = vecmax(abs(leaks))
print leaks
echo "standby_ua = $&standby_ua"
echo "standby_leak_na = $&standby_leak_na"
echo "pump_off_leak_na = $&pump_off_leak_max_na"
echo "pwin_low_leak_na = $&pwin_low_leak_na"
echo "failed_measurements = $&failed"
.endc
.end

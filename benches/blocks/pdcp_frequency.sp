* pdcp_frequency: kt_pdcp gain, offset and saturated charge at 62.5 MHz (duty 40%) and 87.5 MHz (duty 60%)
.include header.spice
.include ../../analog/kt_pdcp.spice
.options method=trap reltol=1e-3 abstol=1e-12

.param period=16n duty=0.4 first=8n tr=100p eps=0

Vdd vdd 0 {vdd}
Vctrl vctrl 0 0.85
Vpump_en pump_en 0 {vdd}
Vcal cal 0 0
Vpwin pwin 0 pwl(0 0 6n 0 6.1n {vdd})
Vstandby standby 0 0
Vt3 t3 0 {vdd}
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Iib 0 ib_pd 10u

Vref0 ref0 0 pulse(0 {vdd} {first} {tr} {tr} {duty*period-tr} {period})
Vref8 ref8 0 pulse(0 {vdd} {first+eps*1p} {tr} {tr} {duty*period-tr} {period})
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
let charges = vector(10)
let index = 0
let failed = 0
let t_period = 16e-9

* per rate: Q(0), Q(+50 ps), Q(-50 ps), Q(+2 ns), Q(-2 ns); cycle 8 after eight cycles of settling
foreach rate 0 1
  if $rate = 0
    alterparam period = 16n
    alterparam duty = 0.4
    let const.t_period = 16e-9
  else
    alterparam period = 11.4286n
    alterparam duty = 0.6
    let const.t_period = 11.4286e-9
  end
  foreach ep 0 50 -50 2000 -2000
    alterparam eps = $ep
    reset
    let stop = 8e-9 + 9*const.t_period
    tran 5p $&stop 0 10p
    let t_a = 8e-9 + 8*const.t_period - 3e-9
    let t_b = t_a + const.t_period
    let q = 0
    meas tran q integ i(vctrl) from=$&t_a to=$&t_b
    if q = 0
      let const.failed = const.failed + 1
    end
    let const.charges[const.index] = q*1e15
    let const.index = const.index + 1
  end
end

setplot const
let k_625_ua = (charges[1] - charges[2])/100*1e3
let k_875_ua = (charges[6] - charges[7])/100*1e3
let offset_625_ps = -charges[0]/k_625_ua*1e3
let offset_875_ps = -charges[5]/k_875_ua*1e3
let q_sat_625_ps = min(abs(charges[3]), abs(charges[4]))/k_625_ua*1e3
let q_sat_875_ps = min(abs(charges[8]), abs(charges[9]))/k_875_ua*1e3
print charges
echo "k_pd_62m5_ua = $&k_625_ua"
echo "k_pd_87m5_ua = $&k_875_ua"
echo "offset_62m5_ps = $&offset_625_ps"
echo "offset_87m5_ps = $&offset_875_ps"
echo "q_sat_62m5_ps = $&q_sat_625_ps"
echo "q_sat_87m5_ps = $&q_sat_875_ps"
echo "failed_measurements = $&failed"
.endc
.end

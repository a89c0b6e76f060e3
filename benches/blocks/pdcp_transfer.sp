* pdcp_transfer: kt_pdcp charge per cycle against the P0-to-P8 error, vctrl held at 0.85 V
.include header.spice
.include ../../analog/kt_pdcp.spice
.options method=trap reltol=1e-3 abstol=1e-12

.param period=13.333n duty=0.5 first=8n eps=0 tr=100p vhold=0.85
.param code3=1 code2=0 code1=0 code0=0

Vdd vdd 0 {vdd}
Vctrl vctrl 0 {vhold}
Vpump_en pump_en 0 {vdd}
Vcal cal 0 0
* pulse generator held cleared until 6 ns, so the feedback starts from its preset
Vpwin pwin 0 pwl(0 0 6n 0 6.1n {vdd})
Vstandby standby 0 0
Vt3 t3 0 {code3*vdd}
Vt2 t2 0 {code2*vdd}
Vt1 t1 0 {code1*vdd}
Vt0 t0 0 {code0*vdd}
Iib 0 ib_pd 10u

* references, each through two inverters into the block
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

* running charge into vctrl, 1 V per pC
Fcharge 0 charge Vctrl 1
Ccharge charge 0 1p
Rcharge charge 0 1e12

.control
set num_threads=1
let npoints = 17
let errors = vector(npoints)
let charges = vector(npoints)
let spread = vector(npoints)
let latency = vector(npoints)
let latency_half = vector(npoints)
let index = 0
let failed = 0
let power_uw = 0
let reset_ns = 0
let release_ns = 0
let window_start_ns = 0
let window_end_ns = 0

* cycles 8 and 9 are measured, after eight cycles of settling
foreach ep 0 10 -10 25 -25 50 -50 100 -100 250 -250 500 -500 1000 -1000 2000 -2000
  alterparam eps = $ep
  reset
  tran 5p 140n 0 10p
  let t_period = 13.333e-9
  let t_a = 8e-9 + 8*t_period - 3e-9
  let t_b = t_a + t_period
  let t_c = t_b + t_period
* a failed meas keeps the old value, so each starts from zero and is checked
  let q_one = 0
  let q_two = 0
  let edge0 = 0
  let edge8 = 0
  let t90 = 0
  meas tran q_one integ i(vctrl) from=$&t_a to=$&t_b
  meas tran q_two integ i(vctrl) from=$&t_b to=$&t_c
  meas tran edge0 when v(mon0)=0.9 rise=10
  meas tran edge8 when v(mon8)=0.9 rise=10
  if (q_one = 0) | (q_two = 0) | (edge0 = 0) | (edge8 = 0)
    let const.failed = const.failed + 1
  end
  let later = edge0
  if edge8 > edge0
    let later = edge8
  end
  let t_d = later + 9e-9
  meas tran q_start find v(charge) at=$&t_b
  meas tran q_end find v(charge) at=$&t_d
  let half = q_start + 0.5*(q_end - q_start)
  let most = q_start + 0.9*(q_end - q_start)
  let t50 = 0
  if abs($ep) >= 250
    if q_end > q_start
      meas tran t50 when v(charge)=$&half rise=1 from=$&t_b to=$&t_d
      meas tran t90 when v(charge)=$&most rise=1 from=$&t_b to=$&t_d
    else
      meas tran t50 when v(charge)=$&half fall=1 from=$&t_b to=$&t_d
      meas tran t90 when v(charge)=$&most fall=1 from=$&t_b to=$&t_d
    end
    if (t50 = 0) | (t90 = 0)
      let const.failed = const.failed + 1
    end
  end
  let const.errors[const.index] = $ep
  let const.charges[const.index] = 0.5*(q_one + q_two)*1e15
  let const.spread[const.index] = abs(q_one - q_two)*1e15
  let const.latency[const.index] = (t90 - later)*1e12
  let const.latency_half[const.index] = (t50 - later)*1e12
  if $ep = 0
    meas tran supply avg i(vdd) from=$&t_b to=$&t_c
    meas tran reset_on when v(xdut.reset_int)=0.9 rise=10
    meas tran reset_off when v(xdut.reset_int)=0.9 fall=11
    meas tran window_on when v(xdut.window_pump)=0.9 rise=10
    meas tran window_off when v(xdut.window_pump)=0.9 fall=10
    let const.power_uw = -supply*1.8e6
    let const.reset_ns = (reset_on - later)*1e9
    let const.release_ns = (reset_off - later)*1e9
    let const.window_start_ns = (window_on - later)*1e9
    let const.window_end_ns = (window_off - later)*1e9
  end
  let const.index = const.index + 1
end

setplot const
* figures from the sweep; charges in fC, errors in ps
let k_pd_ua = (charges[1] - charges[2])/20*1e3
let k_pd25_ua = (charges[3] - charges[4])/50*1e3
let offset_ps = -charges[0]/k_pd_ua*1e3
let q_sat_fc = min(abs(charges[15]), abs(charges[16]))
let q_sat_ps = q_sat_fc/k_pd_ua*1e3
let chord = charges/((errors - offset_ps)*k_pd_ua*1e-3 + 1e-9)
let chord_max = vecmax(chord[3,16])
let chord_p100 = chord[7]
let chord_m100 = chord[8]
* widest error, both signs, with the chord gain within 20% of K_pd all the way out
let linear_range_ps = 10
let linear = 1
foreach pair 3 5 7 9 11 13 15
  let up = $pair
  let down = $pair + 1
  if (abs(chord[up] - 1) > 0.2) | (abs(chord[down] - 1) > 0.2)
    let linear = 0
  end
  if linear = 1
    let linear_range_ps = errors[up]
  end
end
let odd_error_pct = 0
foreach pair 3 5 7 9 11 13 15
  let up = $pair
  let down = $pair + 1
  let asym = abs(charges[up] + charges[down])/abs(charges[up] - charges[down])*100
  if asym > odd_error_pct
    let odd_error_pct = asym
  end
end
* monotonic over the errors in ascending order
let ordered = vector(17)
let ordered[0] = charges[16]
let ordered[1] = charges[14]
let ordered[2] = charges[12]
let ordered[3] = charges[10]
let ordered[4] = charges[8]
let ordered[5] = charges[6]
let ordered[6] = charges[4]
let ordered[7] = charges[2]
let ordered[8] = charges[0]
let ordered[9] = charges[1]
let ordered[10] = charges[3]
let ordered[11] = charges[5]
let ordered[12] = charges[7]
let ordered[13] = charges[9]
let ordered[14] = charges[11]
let ordered[15] = charges[13]
let ordered[16] = charges[15]
let monotonic = 1
let step = ordered[1,16] - ordered[0,15]
if vecmin(step) <= 0
  let monotonic = 0
end
let latency50_ps = vecmax(latency_half[9,10])
let latency90_ps = vecmax(latency[9,10])
let latency90_sat_ps = vecmax(latency[15,16])
let spread_max_fc = vecmax(spread)
let release_margin_ns = 11.43 - 1.63 - release_ns

print errors charges chord latency_half latency spread
echo "k_pd_ua = $&k_pd_ua"
echo "k_pd25_ua = $&k_pd25_ua"
echo "offset_ps = $&offset_ps"
echo "linear_range_ps = $&linear_range_ps"
echo "chord_p100 = $&chord_p100"
echo "chord_m100 = $&chord_m100"
echo "chord_max = $&chord_max"
echo "q_sat_fc = $&q_sat_fc"
echo "q_sat_ps = $&q_sat_ps"
echo "monotonic = $&monotonic"
echo "odd_error_pct = $&odd_error_pct"
echo "latency50_ps = $&latency50_ps"
echo "latency90_ps = $&latency90_ps"
echo "latency90_sat_ps = $&latency90_sat_ps"
echo "window_start_ns = $&window_start_ns"
echo "window_end_ns = $&window_end_ns"
echo "reset_ns = $&reset_ns"
echo "release_ns = $&release_ns"
echo "release_margin_ns = $&release_margin_ns"
echo "power_uw = $&power_uw"
echo "cycle_spread_fc = $&spread_max_fc"
echo "failed_measurements = $&failed"
.endc
.end

* pdcp_compliance: kt_pdcp saturated charge and offset against the vctrl level, run at ss_hot for 1.71 V
.include header.spice
.include ../../analog/kt_pdcp.spice
.options method=trap reltol=1e-3 abstol=1e-12

.param period=13.333n first=8n tr=100p eps=0 vhold=0.85

Vdd vdd 0 {vdd}
Vctrl vctrl 0 {vhold}
Vpump_en pump_en 0 {vdd}
Vcal cal 0 0
Vpwin pwin 0 pwl(0 0 6n 0 6.1n {vdd})
Vstandby standby 0 0
Vt3 t3 0 {vdd}
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Iib 0 ib_pd 10u

Vref0 ref0 0 pulse(0 {vdd} {first} {tr} {tr} {period/2-tr} {period})
Vref8 ref8 0 pulse(0 {vdd} {first+eps*1p} {tr} {tr} {period/2-tr} {period})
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
let charges = vector(12)
let index = 0
let failed = 0

* per level: Q(+2 ns), Q(-2 ns), Q(+50 ps), Q(-50 ps); cycle 7 after seven cycles of settling
foreach level 0.5 0.85 1.2
  alterparam vhold = $level
  foreach ep 2000 -2000 50 -50
    alterparam eps = $ep
    reset
    tran 5p 110n 0 10p
    let q = 0
    meas tran q integ i(vctrl) from=96.3e-9 to=109.6e-9
    if q = 0
      let const.failed = const.failed + 1
    end
    let const.charges[const.index] = q*1e15
    let const.index = const.index + 1
  end
end

setplot const
* saturated charge of each branch against its value at 0.85 V
let up_low_pct = (charges[0]/charges[4] - 1)*100
let up_high_pct = (charges[8]/charges[4] - 1)*100
let down_low_pct = (charges[1]/charges[5] - 1)*100
let down_high_pct = (charges[9]/charges[5] - 1)*100
let changes = vector(4)
let changes[0] = up_low_pct
let changes[1] = up_high_pct
let changes[2] = down_low_pct
let changes[3] = down_high_pct
let worst = vecmax(abs(changes))
* offset from the +-50 ps pair at each level
let k_low = (charges[2] - charges[3])/100
let k_mid = (charges[6] - charges[7])/100
let k_high = (charges[10] - charges[11])/100
let offset_low_ps = -(charges[2] + charges[3])/2/k_low
let offset_mid_ps = -(charges[6] + charges[7])/2/k_mid
let offset_high_ps = -(charges[10] + charges[11])/2/k_high
let q_up_sat_fc = charges[4]
let q_down_sat_fc = charges[5]
print charges
echo "q_up_sat_fc = $&q_up_sat_fc"
echo "q_down_sat_fc = $&q_down_sat_fc"
echo "up_change_low_pct = $&up_low_pct"
echo "up_change_high_pct = $&up_high_pct"
echo "down_change_low_pct = $&down_low_pct"
echo "down_change_high_pct = $&down_high_pct"
echo "pump_change_max_pct = $&worst"
echo "offset_vctrl_low_ps = $&offset_low_ps"
echo "offset_vctrl_mid_ps = $&offset_mid_ps"
echo "offset_vctrl_high_ps = $&offset_high_ps"
echo "failed_measurements = $&failed"
.endc
.end

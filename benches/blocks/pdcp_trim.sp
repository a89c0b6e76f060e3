* pdcp_trim: kt_pdcp gain K_pd for every pump trim code, from errors of +-50 ps
.include header.spice
.include ../../analog/kt_pdcp.spice
.options method=trap reltol=1e-3 abstol=1e-12

.param period=13.333n first=8n tr=100p eps=50 code3=1 code2=0 code1=0 code0=0

Vdd vdd 0 {vdd}
Vctrl vctrl 0 0.85
Vpump_en pump_en 0 {vdd}
Vcal cal 0 0
Vpwin pwin 0 pwl(0 0 6n 0 6.1n {vdd})
Vstandby standby 0 0
Vt3 t3 0 {code3*vdd}
Vt2 t2 0 {code2*vdd}
Vt1 t1 0 {code1*vdd}
Vt0 t0 0 {code0*vdd}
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
let gains = vector(16)
let index = 0
let failed = 0
let q_late = 0
let q_early = 0

* one run for each sign of the error, cycle 7 measured after seven cycles of settling
foreach b3 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        alterparam code3 = $b3
        alterparam code2 = $b2
        alterparam code1 = $b1
        alterparam code0 = $b0
        let const.q_late = 0
        let const.q_early = 0
        foreach ep 50 -50
          alterparam eps = $ep
          reset
          tran 5p 110n 0 20p
          let q = 0
          meas tran q integ i(vctrl) from=96.3e-9 to=109.6e-9
          if q = 0
            let const.failed = const.failed + 1
          end
          if $ep > 0
            let const.q_late = q
          else
            let const.q_early = q
          end
        end
        let const.gains[const.index] = (const.q_late - const.q_early)/100e-12*1e6
        let const.index = const.index + 1
      end
    end
  end
end

setplot const
let steps = gains[1,15]/gains[0,14]
let step_max_pct = (vecmax(steps) - 1)*100
let step_min_pct = (vecmin(steps) - 1)*100
let k_pd_mid_ua = gains[8]
let k_pd_code0_ua = gains[0]
let k_pd_code15_ua = gains[15]
let trim_low_pct = (gains[0]/gains[8] - 1)*100
let trim_high_pct = (gains[15]/gains[8] - 1)*100
print gains
echo "k_pd_mid_ua = $&k_pd_mid_ua"
echo "k_pd_code0_ua = $&k_pd_code0_ua"
echo "k_pd_code15_ua = $&k_pd_code15_ua"
echo "trim_low_pct = $&trim_low_pct"
echo "trim_high_pct = $&trim_high_pct"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "failed_measurements = $&failed"
.endc
.end

* window_thresholds: kt_window_gen flag thresholds in D/T, 62.5 to 87.5 MHz, duty 40 to 60 %
.include header.spice
.include ../../analog/kt_window_gen.spice
.options method=trap

.param tref=13.333n t0=2n
.param tedge=100p

* supplies, the block on its own source for power
vbench vdd_b 0 {vdd}
vwin vdd 0 {vdd}
vstb standby 0 0
vpre preset 0 0
vvp v_preset 0 0.85
iwin vdd_b ib_win 10u
cvctrl vctrl 0 16p

* tap i of the line: reference delayed by i*D/8, then two bench inverters
.subckt drv in out vdd
xn1 mid in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends drv

vs0 s0 0 pulse(0 {vdd} {t0+0*tref/8} {tedge} {tedge} {tref/2-tedge} {tref})
* reference port, in step with tap 0
vsref sref 0 pulse(0 {vdd} {t0+0*tref/8} {tedge} {tedge} {tref/2-tedge} {tref})
vs1 s1 0 pulse(0 {vdd} {t0+1*tref/8} {tedge} {tedge} {tref/2-tedge} {tref})
vs2 s2 0 pulse(0 {vdd} {t0+2*tref/8} {tedge} {tedge} {tref/2-tedge} {tref})
vs3 s3 0 pulse(0 {vdd} {t0+3*tref/8} {tedge} {tedge} {tref/2-tedge} {tref})
vs4 s4 0 pulse(0 {vdd} {t0+4*tref/8} {tedge} {tedge} {tref/2-tedge} {tref})
vs5 s5 0 pulse(0 {vdd} {t0+5*tref/8} {tedge} {tedge} {tref/2-tedge} {tref})
vs6 s6 0 pulse(0 {vdd} {t0+6*tref/8} {tedge} {tedge} {tref/2-tedge} {tref})
vs7 s7 0 pulse(0 {vdd} {t0+7*tref/8} {tedge} {tedge} {tref/2-tedge} {tref})
vs8 s8 0 pulse(0 {vdd} {t0+8*tref/8} {tedge} {tedge} {tref/2-tedge} {tref})
vs9 s9 0 pulse(0 {vdd} {t0+9*tref/8} {tedge} {tedge} {tref/2-tedge} {tref})
xd0 s0 mon0 vdd_b drv
xd1 s1 mon1 vdd_b drv
xd2 s2 mon2 vdd_b drv
xd3 s3 mon3 vdd_b drv
xd4 s4 mon4 vdd_b drv
xd5 s5 mon5 vdd_b drv
xd6 s6 mon6 vdd_b drv
xd7 s7 mon7 vdd_b drv
xd8 s8 mon8 vdd_b drv
xd9 s9 mon9 vdd_b drv
xdref sref ref vdd_b drv

xwin mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 mon8 mon9 ref vctrl v_preset preset
+ ib_win standby vunder vover pwin vdd 0 kt_window_gen

* synchroniser and pump inputs with route
cload_u vunder 0 20f
cload_o vover 0 20f
cload_p pwin 0 20f

.ic v(vctrl)=0.85


.control
set num_threads=1
let vsup = @vwin[dc]
let vhalf = vsup/2
let t0 = 2e-9
let tedge = 100e-12
compose spots values 0.25 0.5 0.75 1.0 1.5 2.0 2.5 3.0
let nspot = length(spots)
let nbis = 6
let failures = 0
let runs = 0
let under_min = 10
let under_max = 0
let over_min = 10
let over_max = 0

foreach fmhz 75 62.5 87.5
foreach duty 40 50 60
  setplot const
  let tr = 1e-6/$fmhz
  let pw = $duty/100*tr - tedge
  let job = 0
  while job lt nspot + 2*nbis

    * next D/T: spot checks, then bisection of each threshold
    if job eq 0
      let lo = 0.84
      let hi = 0.94
    end
    if job eq nspot + nbis
      let lo = 1.08
      let hi = 1.20
    end
    if job lt nspot
      let x = spots[job]
    else
      let x = (lo + hi)/2
    end

    * tap sources, each started within its first period
    let d0 = t0
    let d1 = x*tr*1/8
    let d1 = t0 + d1 - floor(d1/tr)*tr
    let d2 = x*tr*2/8
    let d2 = t0 + d2 - floor(d2/tr)*tr
    let d3 = x*tr*3/8
    let d3 = t0 + d3 - floor(d3/tr)*tr
    let d4 = x*tr*4/8
    let d4 = t0 + d4 - floor(d4/tr)*tr
    let d5 = x*tr*5/8
    let d5 = t0 + d5 - floor(d5/tr)*tr
    let d6 = x*tr*6/8
    let d6 = t0 + d6 - floor(d6/tr)*tr
    let d7 = x*tr*7/8
    let d7 = t0 + d7 - floor(d7/tr)*tr
    let d8 = x*tr*8/8
    let d8 = t0 + d8 - floor(d8/tr)*tr
    let d9 = x*tr*9/8
    let d9 = t0 + d9 - floor(d9/tr)*tr
    alter @vs0[pulse] = [ 0 $&vsup $&d0 $&tedge $&tedge $&pw $&tr ]
    alter @vsref[pulse] = [ 0 $&vsup $&d0 $&tedge $&tedge $&pw $&tr ]
    alter @vs1[pulse] = [ 0 $&vsup $&d1 $&tedge $&tedge $&pw $&tr ]
    alter @vs2[pulse] = [ 0 $&vsup $&d2 $&tedge $&tedge $&pw $&tr ]
    alter @vs3[pulse] = [ 0 $&vsup $&d3 $&tedge $&tedge $&pw $&tr ]
    alter @vs4[pulse] = [ 0 $&vsup $&d4 $&tedge $&tedge $&pw $&tr ]
    alter @vs5[pulse] = [ 0 $&vsup $&d5 $&tedge $&tedge $&pw $&tr ]
    alter @vs6[pulse] = [ 0 $&vsup $&d6 $&tedge $&tedge $&pw $&tr ]
    alter @vs7[pulse] = [ 0 $&vsup $&d7 $&tedge $&tedge $&pw $&tr ]
    alter @vs8[pulse] = [ 0 $&vsup $&d8 $&tedge $&tedge $&pw $&tr ]
    alter @vs9[pulse] = [ 0 $&vsup $&d9 $&tedge $&tedge $&pw $&tr ]

    * flags read late in the cycles after the mon0 edges 1 and 2
    let tstep = tr/100
    let tstop = t0 + 2.95*tr
    let tsa = t0 + 1.9*tr
    let tsb = t0 + 2.9*tr
    set tsa = "$&tsa"
    set tsb = "$&tsb"
    tran $&tstep $&tstop
    let ua = -1
    let ub = -1
    let oa = -1
    let ob = -1
    let pa = -1
    let pb = -1
    meas tran ua find v(vunder) at=$tsa
    meas tran ub find v(vunder) at=$tsb
    meas tran oa find v(vover) at=$tsa
    meas tran ob find v(vover) at=$tsb
    meas tran pa find v(pwin) at=$tsa
    meas tran pb find v(pwin) at=$tsb
    set ua = "$&ua"
    set ub = "$&ub"
    set oa = "$&oa"
    set ob = "$&ob"
    set pa = "$&pa"
    set pb = "$&pb"
    destroy all
    setplot const

    * classify: logic levels, the two cycles alike, pwin exactly when no flag
    let runs = runs + 1
    let bad = ($ua lt 0) or ($ub lt 0) or ($oa lt 0) or ($ob lt 0) or ($pa lt 0) or ($pb lt 0)
    let under = $ub gt vhalf
    let over = $ob gt vhalf
    let win = $pb gt vhalf
    let bad = bad or (win ne ((under eq 0) and (over eq 0)))
    let mid = (abs($ub - vhalf) lt 0.4*vsup) or (abs($ob - vhalf) lt 0.4*vsup) or (abs($pb - vhalf) lt 0.4*vsup)
    let bad = bad or mid
    if job lt nspot
      let bad = bad or (($ua gt vhalf) ne under) or (($oa gt vhalf) ne over)
      let want_under = x lt 8/9
      let want_over = x gt 8/7
      let bad = bad or (under ne want_under) or (over ne want_over)
      echo "spot f=$fmhz MHz duty=$duty % D/T=$&x under=$&under over=$&over pwin=$&win bad=$&bad"
    else
      if job lt nspot + nbis
        if under
          let lo = x
        else
          let hi = x
        end
      else
        if over
          let hi = x
        else
          let lo = x
        end
      end
    end
    let failures = failures + bad

    * thresholds after the last step of each bisection
    if job eq nspot + nbis - 1
      let thr = (lo + hi)/2
      echo under_dt_f{$fmhz}_d{$duty} = $&thr
      let under_min = (thr lt under_min)*thr + (thr lt under_min eq 0)*under_min
      let under_max = (thr gt under_max)*thr + (thr gt under_max eq 0)*under_max
    end
    if job eq nspot + 2*nbis - 1
      let thr = (lo + hi)/2
      echo over_dt_f{$fmhz}_d{$duty} = $&thr
      let over_min = (thr lt over_min)*thr + (thr lt over_min eq 0)*over_min
      let over_max = (thr gt over_max)*thr + (thr gt over_max eq 0)*over_max
    end
    let job = job + 1
  end
end
end

echo "under_dt_min = $&under_min"
echo "under_dt_max = $&under_max"
echo "over_dt_min = $&over_min"
echo "over_dt_max = $&over_max"
echo "runs = $&runs"
echo "failures = $&failures"
.endc
.end

* window_static: kt_window_gen recovery current, vctrl leakage, preset switch, range flags and power, 75 MHz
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
iwin vdd_b ib_win 10u

* vctrl forced, v_preset = gain*vctrl + offset
vvc vctrl 0 pwl(0 0.85 1n 0.85)
evp v_preset vpo vctrl 0 0
vpo vpo 0 0.85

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

* operating points start with the flags clear, not at a flop's balance point
.nodeset v(xwin.under_q)=0 v(xwin.over_n)=1.8 v(xwin.over_q)=0 v(xwin.dead)=0 v(xwin.count2)=0
+ v(xwin.count1)=0 v(xwin.valid_q)=1.8 v(xwin.range_valid)=1.8

.control
set num_threads=1
let vsup = @vwin[dc]
let vhalf = vsup/2
let t0 = 2e-9
let tedge = 100e-12
let tr = 1e-6/75
let pw = tr/2 - tedge
let rampt = 0.5e-9
compose levels values 0.3 0.5 0.85 1.2 1.4
let failures = 0
let ron_max = 0
let sink_min = 1
let sink_max = 0
let source_min = 1
let source_max = 0

* states: 1 line short, 2 in window, 3 long, 4 preset closed, 5 and 6 vctrl ramps
foreach state 1 2 3 4 5 6
  setplot const
  let st = $state

  * line delay for the state
  let x = 1.0 + (st eq 1)*(-0.5) + (st eq 3)*1.0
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

  * preset closed onto vctrl less 10 mV, else open with v_preset parked at 0.85 V
  let vpre_v = (st eq 4)*vsup
  let gain = (st eq 4)*1
  let offset = (st eq 4)*(-0.01) + (st ne 4)*0.85
  alter @vpre[dc] = $&vpre_v
  alter @evp[gain] = $&gain
  alter @vpo[dc] = $&offset

  * vctrl: five levels of five periods, or a slow ramp across one range reference
  let c1 = t0 + 5.5*tr
  let c2 = t0 + 10.5*tr
  let c3 = t0 + 15.5*tr
  let c4 = t0 + 20.5*tr
  let c1r = c1 + rampt
  let c2r = c2 + rampt
  let c3r = c3 + rampt
  let c4r = c4 + rampt
  let tstop = t0 + 25.5*tr
  alter @vvc[pwl] = [ 0 0.3 $&c1 0.3 $&c1r 0.5 $&c2 0.5 $&c2r 0.85 $&c3 0.85 $&c3r 1.2 $&c4 1.2 $&c4r 1.4 ]
  if st eq 5
    let tstop = t0 + 42*tr
    alter @vvc[pwl] = [ 0 0.4 $&c1 0.4 $&tstop 0.6 ]
  end
  if st eq 6
    let tstop = t0 + 42*tr
    alter @vvc[pwl] = [ 0 1.1 $&c1 1.1 $&tstop 1.4 ]
  end
  let tstep = tr/100
  tran $&tstep $&tstop
  set tplot = $curplot

  * ramps: vctrl where the range flags change
  if st eq 5
    let vtrip = -1
    meas tran vtrip find v(vctrl) when v(vunder)=$&vhalf fall=last
    set vtrip = "$&vtrip"
    setplot const
    let failures = failures + ($vtrip lt 0) + ($vtrip gt 0.5)
    echo "range_low_v = $vtrip"
  end
  if st eq 6
    let vtrip = -1
    meas tran vtrip find v(vctrl) when v(vover)=$&vhalf rise=last
    set vtrip = "$&vtrip"
    setplot const
    let failures = failures + ($vtrip lt 1.2)
    echo "range_high_v = $vtrip"
  end

  * levels: vctrl current and supply current over one period, flags at its end
  setplot const
  let k = 0
  while (k lt 5) and (st lt 5)
    let lev = levels[k]
    let wa = t0 + (5*k + 4.4)*tr
    let wb = wa + tr
    let wr = wb - 0.1*tr
    set wa = "$&wa"
    set wb = "$&wb"
    set wr = "$&wr"
    setplot $tplot
    let ivc = 1
    let idd = 1
    let fu = -1
    let fo = -1
    let fp = -1
    meas tran ivc avg i(vvc) from=$wa to=$wb
    meas tran idd avg i(vwin) from=$wa to=$wb
    meas tran fu find v(vunder) at=$wr
    meas tran fo find v(vover) at=$wr
    meas tran fp find v(pwin) at=$wr
    set ivc = "$&ivc"
    set idd = "$&idd"
    set fu = "$&fu"
    set fo = "$&fo"
    set fp = "$&fp"
    setplot const
    let bad = ($fu lt 0) or ($fo lt 0) or ($fp lt 0) or ($ivc eq 1) or ($idd eq 1)
    let iblk = -$ivc
    let pwr = -$idd*vsup
    let fu = $fu gt vhalf
    let fo = $fo gt vhalf
    let fp = $fp gt vhalf
    echo "state $&st vctrl $&lev V: vunder $&fu vover $&fo pwin $&fp, into block $&iblk A, block supply $&pwr W"
    let mid = (lev ge 0.5) and (lev le 1.2)
    if st eq 1
      let bad = bad or (fu eq 0) or (fp ne 0) or ((fo ne 0) and (lev lt 1.2))
      if mid
        let sink_min = (iblk lt sink_min)*iblk + (iblk lt sink_min eq 0)*sink_min
        let sink_max = (iblk gt sink_max)*iblk + (iblk gt sink_max eq 0)*sink_max
      end
      if lev eq 0.85
        let tmp = pwr*1e6
        echo "power_under_uw = $&tmp"
        let tmp = iblk*1e6
        echo "recovery_sink_ua = $&tmp"
      end
    end
    if st eq 3
      let bad = bad or (fo eq 0) or (fp ne 0) or ((fu ne 0) and (lev gt 0.5))
      let isrc = -iblk
      if mid
        let source_min = (isrc lt source_min)*isrc + (isrc lt source_min eq 0)*source_min
        let source_max = (isrc gt source_max)*isrc + (isrc gt source_max eq 0)*source_max
      end
      if lev eq 0.85
        let tmp = pwr*1e6
        echo "power_over_uw = $&tmp"
        let tmp = isrc*1e6
        echo "recovery_source_ua = $&tmp"
      end
    end
    if st eq 2
      * range flags: vunder at 0.3 V, vover at 1.4 V, pwin high throughout
      let bad = bad or (fp eq 0)
      if lev eq 0.3
        let bad = bad or (fu eq 0) or (fo ne 0)
      end
      if lev eq 0.85
        let bad = bad or (fu ne 0) or (fo ne 0)
        let tmp = pwr*1e6
        echo "power_window_uw = $&tmp"
      end
      if lev eq 1.4
        let bad = bad or (fu ne 0) or (fo eq 0)
      end
    end
    if st eq 4
      let ron = 0.01/iblk
      let ron_max = (ron gt ron_max)*ron + (ron gt ron_max eq 0)*ron_max
      echo "preset_ron_v{$&lev}_ohm = $&ron"
    end
    let failures = failures + bad
    let k = k + 1
  end
  destroy all
end

* vctrl leakage awake: bias on, clocks stopped with the flags clear, preset open
setplot const
alter @vs0[pulse] = [ 0 0 1e-9 $&tedge $&tedge $&pw $&tr ]
alter @vsref[pulse] = [ 0 0 1e-9 $&tedge $&tedge $&pw $&tr ]
alter @vs1[pulse] = [ 0 0 1e-9 $&tedge $&tedge $&pw $&tr ]
alter @vs2[pulse] = [ 0 0 1e-9 $&tedge $&tedge $&pw $&tr ]
alter @vs3[pulse] = [ 0 0 1e-9 $&tedge $&tedge $&pw $&tr ]
alter @vs4[pulse] = [ 0 0 1e-9 $&tedge $&tedge $&pw $&tr ]
alter @vs5[pulse] = [ 0 0 1e-9 $&tedge $&tedge $&pw $&tr ]
alter @vs6[pulse] = [ 0 0 1e-9 $&tedge $&tedge $&pw $&tr ]
alter @vs7[pulse] = [ 0 0 1e-9 $&tedge $&tedge $&pw $&tr ]
alter @vs8[pulse] = [ 0 0 1e-9 $&tedge $&tedge $&pw $&tr ]
alter @vs9[pulse] = [ 0 0 1e-9 $&tedge $&tedge $&pw $&tr ]
alter @vpre[dc] = 0
alter @evp[gain] = 0
alter @vpo[dc] = 0.85
dc vvc 0.3 1.4 0.05
let aleak = vecmax(abs(i(vvc)))*1e9
let aflags = vecmax(v(xwin.under_q)) + vecmax(v(xwin.over_q))
echo "leak_awake_max_na = $&aleak"
set aflags = "$&aflags"
setplot const
let failures = failures + ($aflags gt 0.1*vsup)

* standby: no clocks, no bias, v_preset pulled low
alter @vstb[dc] = $&vsup
alter @iwin[dc] = 0
alter @vpre[dc] = $&vsup
alter @evp[gain] = 0
alter @vpo[dc] = 0
dc vvc 0.3 1.4 0.1
let sleak = vecmax(abs(i(vvc)))*1e9
let sidd = vecmax(abs(i(vwin)))*1e9
let sout = vecmax(v(vunder)) + vecmax(v(vover)) + vecmax(v(pwin))
echo "leak_standby_max_na = $&sleak"
echo "current_standby_na = $&sidd"
echo "standby_output_sum_v = $&sout"
set sout = "$&sout"
setplot const
let failures = failures + ($sout gt 0.1*vsup)

echo "preset_ron_max_ohm = $&ron_max"
let tmp = sink_min*1e6
echo "recovery_sink_min_ua = $&tmp"
let tmp = sink_max*1e6
echo "recovery_sink_max_ua = $&tmp"
let tmp = source_min*1e6
echo "recovery_source_min_ua = $&tmp"
let tmp = source_max*1e6
echo "recovery_source_max_ua = $&tmp"
echo "failures = $&failures"
.endc
.end

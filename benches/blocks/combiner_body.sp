* combiner bench body, included by the combiner_*.sp decks after the corner and fref

.option method=trap
.param tref={1/fref}
.param tbase=2n
.param tedge=40p
.csparam tref={tref}
.csparam tbase={tbase}
.csparam vsup={vdd}

.include ../../analog/kt_edge_combiner.spice
.include ../../analog/kt_output_buffer.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies, one a block so each power reads alone
vbench bench_vdd 0 {vdd}
vcomb comb_vdd 0 {vdd}
vbuf buf_vdd 0 {vdd}
vload load_vdd 0 {vdd}

* stand-in for the delay cell's pulse driver
.subckt bench_inv in out vdd vss wn=0.42 wp=1
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends bench_inv

* Pulse i crosses mid-supply exactly i*T/8 after tbase and is T/16 wide at mid-supply.
vsrc1 src1 0 pulse({vdd} 0 {tbase+1*tref/8-tedge/2} {tedge} {tedge} {tref/16-tedge} {tref})
vsrc2 src2 0 pulse({vdd} 0 {tbase+2*tref/8-tedge/2} {tedge} {tedge} {tref/16-tedge} {tref})
vsrc3 src3 0 pulse({vdd} 0 {tbase+3*tref/8-tedge/2} {tedge} {tedge} {tref/16-tedge} {tref})
vsrc4 src4 0 pulse({vdd} 0 {tbase+4*tref/8-tedge/2} {tedge} {tedge} {tref/16-tedge} {tref})
vsrc5 src5 0 pulse({vdd} 0 {tbase+5*tref/8-tedge/2} {tedge} {tedge} {tref/16-tedge} {tref})
vsrc6 src6 0 pulse({vdd} 0 {tbase+6*tref/8-tedge/2} {tedge} {tedge} {tref/16-tedge} {tref})
vsrc7 src7 0 pulse({vdd} 0 {tbase+7*tref/8-tedge/2} {tedge} {tedge} {tref/16-tedge} {tref})
vsrc8 src8 0 pulse({vdd} 0 {tbase+8*tref/8-tedge/2} {tedge} {tedge} {tref/16-tedge} {tref})

* two inverters a pulse, then the route from the cell
xdrv1a src1 mid1 bench_vdd 0 bench_inv wn=0.42 wp=1
xdrv1b mid1 pb1 bench_vdd 0 bench_inv wn=0.84 wp=2
xdrv2a src2 mid2 bench_vdd 0 bench_inv wn=0.42 wp=1
xdrv2b mid2 pb2 bench_vdd 0 bench_inv wn=0.84 wp=2
xdrv3a src3 mid3 bench_vdd 0 bench_inv wn=0.42 wp=1
xdrv3b mid3 pb3 bench_vdd 0 bench_inv wn=0.84 wp=2
xdrv4a src4 mid4 bench_vdd 0 bench_inv wn=0.42 wp=1
xdrv4b mid4 pb4 bench_vdd 0 bench_inv wn=0.84 wp=2
xdrv5a src5 mid5 bench_vdd 0 bench_inv wn=0.42 wp=1
xdrv5b mid5 pb5 bench_vdd 0 bench_inv wn=0.84 wp=2
xdrv6a src6 mid6 bench_vdd 0 bench_inv wn=0.42 wp=1
xdrv6b mid6 pb6 bench_vdd 0 bench_inv wn=0.84 wp=2
xdrv7a src7 mid7 bench_vdd 0 bench_inv wn=0.42 wp=1
xdrv7b mid7 pb7 bench_vdd 0 bench_inv wn=0.84 wp=2
xdrv8a src8 mid8 bench_vdd 0 bench_inv wn=0.42 wp=1
xdrv8b mid8 pb8 bench_vdd 0 bench_inv wn=0.84 wp=2
cpb1 pb1 0 5f
cpb2 pb2 0 5f
cpb3 pb3 0 5f
cpb4 pb4 0 5f
cpb5 pb5 0 5f
cpb6 pb6 0 5f
cpb7 pb7 0 5f
cpb8 pb8 0 5f

* blocks under test
xcomb pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 clk600 comb_vdd 0 kt_edge_combiner
xbuf clk600 lane0 lane1 lane2 lane3 buf_vdd 0 kt_output_buffer

* lane loads: one clkbuf_4 and 50 fF of route each
xload0 lane0 0 0 load_vdd load_vdd lane0_out sky130_fd_sc_hd__clkbuf_4
xload1 lane1 0 0 load_vdd load_vdd lane1_out sky130_fd_sc_hd__clkbuf_4
xload2 lane2 0 0 load_vdd load_vdd lane2_out sky130_fd_sc_hd__clkbuf_4
xload3 lane3 0 0 load_vdd load_vdd lane3_out sky130_fd_sc_hd__clkbuf_4
croute0 lane0 0 50f
croute1 lane1 0 50f
croute2 lane2 0 50f
croute3 lane3 0 50f

.control
set num_threads=1
let slot = tref/8
let vhalf = vsup/2
let v10 = 0.1*vsup
let v90 = 0.9*vsup
let tstop = tbase + 3*tref + tref/4
let t_from = tbase + 2*tref
let t_to = tbase + 3*tref
tran 4p $&tstop 0 8p

* Measure the third reference period, rises 17 to 24 of lane0. A failed meas leaves the
* sentinel in place and counts as a failure.
let failures = 0
let first = 17
let error = vector(8)
let width = vector(8)
let k = 0
while k < 8
  let n = first + k
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(lane0)=$&vhalf rise=$&n
  meas tran t_fall when v(lane0)=$&vhalf fall=$&n
  if t_rise < 0 or t_fall < 0
    let failures = failures + 1
  end
  let error[k] = t_rise - k*slot
  let width[k] = t_fall - t_rise
  let k = k + 1
end

* a glitch or a lost edge would move the first rise of the next period
let n = first + 8
let t_next = -1
meas tran t_next when v(lane0)=$&vhalf rise=$&n
let period_error = t_next - error[0] - tref
if t_next < 0 or abs(period_error) > 1p
  let failures = failures + 1
end

* lane0 edges
let lane_tie_pp_ps = (vecmax(error) - vecmin(error))*1e12
let lane_duty_pct = mean(width)/slot*100
let lane_duty_min_pct = vecmin(width)/slot*100
let lane_duty_max_pct = vecmax(width)/slot*100

* rise and fall times, 10 to 90 %, worst lane
let lane_rise_ps = 0
let lane_fall_ps = 0
let lane_skew_ps = 0
foreach lane lane0 lane1 lane2 lane3
  let t_r = -1
  let t_f = -1
  meas tran t_r trig v($lane) val=$&v10 rise=$&first targ v($lane) val=$&v90 rise=$&first
  meas tran t_f trig v($lane) val=$&v90 fall=$&first targ v($lane) val=$&v10 fall=$&first
  if t_r < 0 or t_f < 0
    let failures = failures + 1
  end
  if t_r*1e12 > lane_rise_ps
    let lane_rise_ps = t_r*1e12
  end
  if t_f*1e12 > lane_fall_ps
    let lane_fall_ps = t_f*1e12
  end

  * skew to lane0 over every edge of the period
  let k = 0
  while k < 8
    let n = first + k
    let s_rise = -1
    let s_fall = -1
    meas tran s_rise when v($lane)=$&vhalf rise=$&n
    meas tran s_fall when v($lane)=$&vhalf fall=$&n
    if s_rise < 0 or s_fall < 0
      let failures = failures + 1
    end
    let skew_rise = abs(s_rise - error[k] - k*slot)*1e12
    let skew_fall = abs(s_fall - error[k] - k*slot - width[k])*1e12
    if skew_rise > lane_skew_ps
      let lane_skew_ps = skew_rise
    end
    if skew_fall > lane_skew_ps
      let lane_skew_ps = skew_fall
    end
    let k = k + 1
  end
end

* Path delay from each pulse to its lane0 edge. Unlike the TIE it leaves out the spread
* of the pulse drivers, which only shows under mismatch.
let path = vector(8)
let k = 0
while k < 8
  let cell = k + 1
  let t_pulse = -1
  meas tran t_pulse when v(pb$&cell)=$&vhalf fall=3
  if t_pulse < 0
    let failures = failures + 1
  end
  let path[k] = error[k] + k*slot - t_pulse
  let k = k + 1
end
let path_skew_ps = (vecmax(path) - vecmin(path))*1e12

* input pulse and clk600 for reference
let pb_width = -1
let clk_width = -1
let latency = -1
meas tran pb_width trig v(pb1) val=$&vhalf fall=3 targ v(pb1) val=$&vhalf rise=3
meas tran clk_width trig v(clk600) val=$&vhalf rise=$&first targ v(clk600) val=$&vhalf fall=$&first
meas tran latency trig v(pb1) val=$&vhalf fall=3 targ v(lane0) val=$&vhalf rise=$&first
if pb_width < 0 or clk_width < 0 or latency < 0
  let failures = failures + 1
end
let pb_duty_pct = pb_width/slot*100
let clk600_duty_pct = clk_width/slot*100
let latency_ps = latency*1e12

* power over one reference period
let i_comb = 999
let i_buf = 999
meas tran i_comb avg i(vcomb) from=$&t_from to=$&t_to
meas tran i_buf avg i(vbuf) from=$&t_from to=$&t_to
if i_comb > 998 or i_buf > 998
  let failures = failures + 1
end
let combiner_power_mw = -i_comb*vsup*1e3
let buffer_power_mw = -i_buf*vsup*1e3
let fout_mhz = 8/tref*1e-6

echo "fout_mhz = $&fout_mhz"
echo "lane_duty_pct = $&lane_duty_pct"
echo "lane_duty_min_pct = $&lane_duty_min_pct"
echo "lane_duty_max_pct = $&lane_duty_max_pct"
echo "lane_rise_ps = $&lane_rise_ps"
echo "lane_fall_ps = $&lane_fall_ps"
echo "lane_tie_pp_ps = $&lane_tie_pp_ps"
echo "lane_skew_ps = $&lane_skew_ps"
echo "path_skew_ps = $&path_skew_ps"
echo "combiner_power_mw = $&combiner_power_mw"
echo "buffer_power_mw = $&buffer_power_mw"
echo "pb_duty_pct = $&pb_duty_pct"
echo "clk600_duty_pct = $&clk600_duty_pct"
echo "latency_ps = $&latency_ps"
echo "meas_failures = $&failures"
.endc

* kuntap closed loop from an empty line
.include header.spice
.include cells.spice
.include macro.spice
.include kit_cells.spice
.include stimulus.spice

* supplies: the macro alone on vdd, bench drivers and lane loads on vddb
vdd vdd 0 {vsupply}
vddb vddb 0 {vsupply}

* reference through a kit clock buffer
Xref_buffer ref_src 0 0 vddb vddb ref_in sky130_fd_sc_hd__clkbuf_2

* control pins through 1 kOhm of source resistance
rdrive_standby set_standby standby 1k
rdrive_preset set_preset preset 1k
rdrive_pump_en set_pump_en pump_en 1k
rdrive_cal set_cal cal 1k
rdrive_b0 set_b0 b0 1k
rdrive_b1 set_b1 b1 1k
rdrive_b2 set_b2 b2 1k
rdrive_t0 set_t0 t0 1k
rdrive_t1 set_t1 t1 1k
rdrive_t2 set_t2 t2 1k
rdrive_t3 set_t3 t3 1k

Xtop ref_in standby preset pump_en cal b0 b1 b2 t0 t1 t2 t3 lane0 lane1 lane2 lane3
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vunder vover vdd 0 kt_top

* lane loads
Xlane_load0 lane0 0 0 vddb vddb lane_out0 sky130_fd_sc_hd__clkbuf_4
Xlane_load1 lane1 0 0 vddb vddb lane_out1 sky130_fd_sc_hd__clkbuf_4
Xlane_load2 lane2 0 0 vddb vddb lane_out2 sky130_fd_sc_hd__clkbuf_4
Xlane_load3 lane3 0 0 vddb vddb lane_out3 sky130_fd_sc_hd__clkbuf_4
cwire_lane0 lane0 0 50f
cwire_lane1 lane1 0 50f
cwire_lane2 lane2 0 50f
cwire_lane3 lane3 0 50f
cload_lane_out0 lane_out0 0 5f
cload_lane_out1 lane_out1 0 5f
cload_lane_out2 lane_out2 0 5f
cload_lane_out3 lane_out3 0 5f

* tap loads
cload_tap0 tap0 0 20f
cload_tap1 tap1 0 20f
cload_tap2 tap2 0 20f
cload_tap3 tap3 0 20f
cload_tap4 tap4 0 20f
cload_tap5 tap5 0 20f
cload_tap6 tap6 0 20f
cload_tap7 tap7 0 20f

* Window generator flops as a standby clear leaves them: both valid samples, pwin, the flags and
* the dead-line counter low, the slow hold and the alive latch cleared. The operating point alone
* found valid_q and over_q high at 0.82 V, which ran the recovery source into vctrl from t = 0.
* Each cleared flop also gets its master and slave nodes high, as the clear leaves them. With q
* alone set, the pwin flop, whose slave is open while mon0 is low, took its master's stale one
* and raised pwin 0.13 ns into the run.
.ic v(xtop.xwindow.count1)=0 v(xtop.xwindow.count2)=0 v(xtop.xwindow.dead)=0
.ic v(xtop.xwindow.slow_hold)=0 v(xtop.xwindow.alive)=0
.ic v(xtop.xwindow.valid1)=0 v(xtop.xwindow.valid_q)=0 v(xtop.xwindow.pwin_q)=0
.ic v(xtop.xwindow.under_q)=0 v(xtop.xwindow.under_before)=0 v(xtop.xwindow.over_n)=0
.ic v(xtop.xwindow.range1)=0 v(xtop.xwindow.range_valid)=0
.ic v(xtop.xwindow.high_q)=0 v(xtop.xwindow.low_q)=0
.ic v(xtop.xwindow.xfu.mb)={vsupply} v(xtop.xwindow.xfu.s)={vsupply} v(xtop.xwindow.xfu2.mb)={vsupply} v(xtop.xwindow.xfu2.s)={vsupply} v(xtop.xwindow.xfo.mb)={vsupply} v(xtop.xwindow.xfo.s)={vsupply} v(xtop.xwindow.xfv1.mb)={vsupply} v(xtop.xwindow.xfv1.s)={vsupply}
.ic v(xtop.xwindow.xfv2.mb)={vsupply} v(xtop.xwindow.xfv2.s)={vsupply} v(xtop.xwindow.xfp.mb)={vsupply} v(xtop.xwindow.xfp.s)={vsupply} v(xtop.xwindow.xfc1.mb)={vsupply} v(xtop.xwindow.xfc1.s)={vsupply}
.ic v(xtop.xwindow.xfc2.mb)={vsupply} v(xtop.xwindow.xfc2.s)={vsupply} v(xtop.xwindow.xfc3.mb)={vsupply} v(xtop.xwindow.xfc3.s)={vsupply} v(xtop.xwindow.xfr1.mb)={vsupply} v(xtop.xwindow.xfr1.s)={vsupply}
.ic v(xtop.xwindow.xfr2.mb)={vsupply} v(xtop.xwindow.xfr2.s)={vsupply} v(xtop.xwindow.xfh.mb)={vsupply} v(xtop.xwindow.xfh.s)={vsupply} v(xtop.xwindow.xfl.mb)={vsupply} v(xtop.xwindow.xfl.s)={vsupply}

* KLU solves the same matrices as the default solver in two thirds of the time
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xtop.mon0) v(xtop.mon8) v(xtop.xpdcp.hold0) v(xtop.xpdcp.hold8) v(ref_in) v(xtop.ref_buf) v(lane0) v(lane1) v(lane2) v(lane3) v(xtop.vctrl) v(xtop.pwin) v(vunder) v(vover) v(xtop.xline.p0) v(xtop.xline.p1) v(xtop.xline.p2) v(xtop.xline.p3) v(xtop.xline.p4) v(xtop.xline.p5) v(xtop.xline.p6) v(xtop.xline.p7) v(xtop.xline.p8) v(xtop.xline.p9) v(xtop.mon1) v(xtop.mon2) v(xtop.mon3) v(xtop.mon4) v(xtop.mon5) v(xtop.mon6) v(xtop.mon7) v(xtop.mon9) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(xtop.pb1) v(xtop.pb2) v(xtop.pb3) v(xtop.pb4) v(xtop.pb5) v(xtop.pb6) v(xtop.pb7) v(xtop.pb8)
tran $&tmax $&tstop 0 $&tmax
wrdata empty.dat v(xtop.mon0) v(xtop.mon8) v(xtop.xpdcp.hold0) v(xtop.xpdcp.hold8) v(ref_in) v(xtop.ref_buf) v(lane0) v(lane1) v(lane2) v(lane3) v(xtop.vctrl) v(xtop.pwin) v(vunder) v(vover)
* the first time point is the operating point
print v(xtop.xline.p0)[0] v(xtop.xline.p1)[0] v(xtop.xline.p2)[0] v(xtop.xline.p3)[0] v(xtop.xline.p4)[0] v(xtop.xline.p5)[0] > start.txt
print v(xtop.xline.p6)[0] v(xtop.xline.p7)[0] v(xtop.xline.p8)[0] v(xtop.xline.p9)[0] v(xtop.mon0)[0] v(xtop.mon1)[0] >> start.txt
print v(xtop.mon2)[0] v(xtop.mon3)[0] v(xtop.mon4)[0] v(xtop.mon5)[0] v(xtop.mon6)[0] v(xtop.mon7)[0] >> start.txt
print v(xtop.mon8)[0] v(xtop.mon9)[0] v(tap0)[0] v(tap1)[0] v(tap2)[0] v(tap3)[0] >> start.txt
print v(tap4)[0] v(tap5)[0] v(tap6)[0] v(tap7)[0] v(xtop.pb1)[0] v(xtop.pb2)[0] >> start.txt
print v(xtop.pb3)[0] v(xtop.pb4)[0] v(xtop.pb5)[0] v(xtop.pb6)[0] v(xtop.pb7)[0] v(xtop.pb8)[0] >> start.txt
print v(ref_in)[0] v(xtop.ref_buf)[0] v(xtop.vctrl)[0] v(xtop.pwin)[0] v(vunder)[0] v(vover)[0] >> start.txt
rusage all
quit
.endc
.end

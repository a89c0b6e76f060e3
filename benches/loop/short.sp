* kuntap short transistor loop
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

* Window generator flops start as after a clear, with the dead-line counter empty and the line
* taken as alive. The operating point alone leaves them in any state, and a dead or slow flag
* from it drives the recovery current into vctrl before the first edge has left the line.
.ic v(xtop.xwindow.count1)=0 v(xtop.xwindow.count2)=0 v(xtop.xwindow.dead)=0
.ic v(xtop.xwindow.revived)={vsupply} v(xtop.xwindow.slow_hold)=0 v(xtop.xwindow.alive)={vsupply}
.ic v(xtop.xwindow.valid1)=0 v(xtop.xwindow.valid_q)=0 v(xtop.xwindow.pwin_q)=0
.ic v(xtop.xwindow.under_q)=0 v(xtop.xwindow.under_before)=0 v(xtop.xwindow.over_n)={vsupply}
.ic v(xtop.xwindow.range1)=0 v(xtop.xwindow.range_valid)=0
.ic v(xtop.xwindow.high_q)=0 v(xtop.xwindow.low_q)=0

* KLU solves the same matrices as the default solver in two thirds of the time
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xtop.mon0) v(xtop.mon8) v(lane0) v(lane1) v(lane2) v(lane3) v(xtop.vctrl) v(xtop.pwin) v(vunder) v(vover) i(vdd) v(xtop.xpdcp.feedback)
tran $&tmax $&tstop 0 $&tmax
wrdata short.dat v(xtop.mon0) v(xtop.mon8) v(lane0) v(lane1) v(lane2) v(lane3) v(xtop.vctrl) v(xtop.pwin) v(vunder) v(vover) i(vdd) v(xtop.xpdcp.feedback)
rusage all
quit
.endc
.end

* standby_relock: kt_top leaving standby through bias wait and preset on the controller's cycle counts
.include header.spice
.include cells.spice
.include macro.spice
.include kit_cells.spice
* the reference, the standby, preset and pump_en sources on the controller's edges, the band and
* trim levels, tedge, tstep, tmax, tstop and the vctrl .ic line
.include stimulus.spice

vdd vdd 0 {vsupply}
vddb vddb 0 {vsupply}

* reference through a kit clock buffer
xrefbuf ref_src 0 0 vddb vddb ref_in sky130_fd_sc_hd__clkbuf_2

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

xtop ref_in standby preset pump_en cal b0 b1 b2 t0 t1 t2 t3 lane0 lane1 lane2 lane3
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vunder vover vdd 0 kt_top

* lane and tap loads
xlane0 lane0 0 0 vddb vddb lane_out0 sky130_fd_sc_hd__clkbuf_4
xlane1 lane1 0 0 vddb vddb lane_out1 sky130_fd_sc_hd__clkbuf_4
xlane2 lane2 0 0 vddb vddb lane_out2 sky130_fd_sc_hd__clkbuf_4
xlane3 lane3 0 0 vddb vddb lane_out3 sky130_fd_sc_hd__clkbuf_4
cwire_lane0 lane0 0 50f
cwire_lane1 lane1 0 50f
cwire_lane2 lane2 0 50f
cwire_lane3 lane3 0 50f
cload_lane_out0 lane_out0 0 5f
cload_lane_out1 lane_out1 0 5f
cload_lane_out2 lane_out2 0 5f
cload_lane_out3 lane_out3 0 5f
cload_tap0 tap0 0 20f
cload_tap1 tap1 0 20f
cload_tap2 tap2 0 20f
cload_tap3 tap3 0 20f
cload_tap4 tap4 0 20f
cload_tap5 tap5 0 20f
cload_tap6 tap6 0 20f
cload_tap7 tap7 0 20f
cload_vunder vunder 0 20f
cload_vover vover 0 20f

.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save i(vdd) v(ref_in) v(standby) v(preset) v(pump_en) v(vunder) v(vover)
save v(xtop.vctrl) v(xtop.v_preset) v(xtop.vbp) v(xtop.vbn)
save v(xtop.mon0) v(xtop.mon8) v(xtop.xpdcp.hold0) v(xtop.xpdcp.hold8)
tran $&tstep $&tstop 0 $&tmax
wrdata standby_relock.dat i(vdd) v(ref_in) v(standby) v(preset) v(pump_en) v(vunder) v(vover)
+ v(xtop.vctrl) v(xtop.v_preset) v(xtop.vbp) v(xtop.vbn)
+ v(xtop.mon0) v(xtop.mon8) v(xtop.xpdcp.hold0) v(xtop.xpdcp.hold8)
quit
.endc
.end

* standby_controller: the synthesised controller taking kt_top into standby on the product's connection
.include header.spice
.include cells.spice
.include macro.spice
.include kit_cells.spice
.include controller.spice
* the reference source, rst_n and the register bus, tstep, tmax, tstop, vhalf, the read delays and
* the vctrl .ic line
.include stimulus.spice

* One macro with the loop bench's lane and tap loads. The reference buffer stays outside, because
* the macro shares its ref_in with the controller's clock.
.subckt copy ref_in standby preset pump_en cal b0 b1 b2 t0 t1 t2 t3 vunder vover vdd vddb
xtop ref_in standby preset pump_en cal b0 b1 b2 t0 t1 t2 t3 lane0 lane1 lane2 lane3
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vunder vover vdd 0 kt_top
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
.ends copy

* supplies: the controller, the macro and the bench drivers apart
vddb vddb 0 {vsupply}
vddc vddc 0 {vsupply}
vdd0 vdd0 0 {vsupply}

* reference through a kit clock buffer
xrefbuf0 ref_src0 0 0 vddb vddb ref_in0 sky130_fd_sc_hd__clkbuf_2

* controller on copy 0's reference, its flags from copy 0
xctrl ref_in0 rst_n a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 we rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7
+ vunder vover b0 b1 b2 t0 t1 t2 t3 preset pump_en cal standby locked lock_lost band_fail
+ vddc 0 kt_controller
cload_rd0 rd0 0 5f
cload_rd1 rd1 0 5f
cload_rd2 rd2 0 5f
cload_rd3 rd3 0 5f
cload_rd4 rd4 0 5f
cload_rd5 rd5 0 5f
cload_rd6 rd6 0 5f
cload_rd7 rd7 0 5f
cload_locked locked 0 5f
cload_lock_lost lock_lost 0 5f
cload_band_fail band_fail 0 5f

* the macro on the controller's pins
xp0 ref_in0 standby preset pump_en cal b0 b1 b2 t0 t1 t2 t3 vunder vover vdd0 vddb copy

.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

foreach inst xp0
  foreach cell 0 1 2 3 4 5 6 7 8 9
    save v({$inst}.xtop.xline.xc{$cell}.s1) v({$inst}.xtop.xline.xc{$cell}.s2)
    save v({$inst}.xtop.xline.xc{$cell}.s1b) v({$inst}.xtop.xline.xc{$cell}.s2b)
    save v({$inst}.xtop.xline.p{$cell}) v({$inst}.xtop.mon{$cell})
  end
end
save i(vddc) i(vdd0) v(ref_in0) v(rst_n) v(we)
save v(standby) v(preset) v(pump_en) v(cal) v(vunder) v(vover)
save v(b0) v(b1) v(b2) v(t0) v(t1) v(t2) v(t3)
save v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7)
save v(xp0.xtop.vbn) v(xp0.xtop.vctrl)
tran $&tstep $&tstop 0 $&tmax

wrdata standby_controller.dat i(vddc) i(vdd0) v(ref_in0) v(rst_n) v(we)
+ v(standby) v(preset) v(pump_en) v(cal) v(vunder) v(vover)
+ v(b0) v(b1) v(b2) v(t0) v(t1) v(t2) v(t3)
+ v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7)
+ v(xp0.xtop.vbn) v(xp0.xtop.vctrl)

* A failed meas keeps its old value, so each read starts from a value no node can reach.
let entry = -99
meas tran entry when v(standby)=$&vhalf rise=1
echo "entry $&entry"
let t_early = entry + tread_early
let t_late = entry + tread_late
foreach k 0
  foreach cell 0 1 2 3 4 5 6 7 8 9
    foreach node s1 s2 s1b s2b
      let early = -99
      let late = -99
      meas tran early find v(xp{$k}.xtop.xline.xc{$cell}.{$node}) at=$&t_early
      meas tran late find v(xp{$k}.xtop.xline.xc{$cell}.{$node}) at=$&t_late
      echo "scan xp{$k} xline.xc{$cell}.{$node} $&early $&late"
    end
    let early = -99
    let late = -99
    meas tran early find v(xp{$k}.xtop.xline.p{$cell}) at=$&t_early
    meas tran late find v(xp{$k}.xtop.xline.p{$cell}) at=$&t_late
    echo "scan xp{$k} xline.p{$cell} $&early $&late"
    let early = -99
    let late = -99
    meas tran early find v(xp{$k}.xtop.mon{$cell}) at=$&t_early
    meas tran late find v(xp{$k}.xtop.mon{$cell}) at=$&t_late
    echo "scan xp{$k} mon{$cell} $&early $&late"
  end
end
quit
.endc
.end

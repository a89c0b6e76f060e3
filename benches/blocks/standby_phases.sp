* standby_phases: a kt_top copy entering standby on the controller's recorded pins, on its own reference
.include header.spice
.include cells.spice
.include macro.spice
.include kit_cells.spice
* the shifted reference, the replayed controller pins, tstep, tmax, tstop, vhalf, the read delays
* and the vctrl .ic line
.include stimulus.spice

* One macro with the loop bench's lane and tap loads. The reference buffer stays outside, because
* copy 0 in the controller deck shares its ref_in with the controller's clock.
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

* supplies: the copy and the bench drivers apart
vddb vddb 0 {vsupply}
vddx vddx 0 {vsupply}

* reference through a kit clock buffer
xrefbuf ref_src 0 0 vddb vddb ref_in sky130_fd_sc_hd__clkbuf_2

* the copy on the controller's pins as the controller deck recorded them
xp ref_in standby preset pump_en cal b0 b1 b2 t0 t1 t2 t3 vunder vover vddx vddb copy

.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

foreach cell 0 1 2 3 4 5 6 7 8 9
  save v(xp.xtop.xline.xc{$cell}.s1) v(xp.xtop.xline.xc{$cell}.s2)
  save v(xp.xtop.xline.xc{$cell}.s1b) v(xp.xtop.xline.xc{$cell}.s2b)
  save v(xp.xtop.xline.p{$cell}) v(xp.xtop.mon{$cell})
end
save i(vddx) v(ref_in) v(standby) v(xp.xtop.vbn)
tran $&tstep $&tstop 0 $&tmax

wrdata standby_phases.dat i(vddx) v(ref_in) v(standby) v(xp.xtop.vbn)

* A failed meas keeps its old value, so each read starts from a value no node can reach.
let entry = -99
meas tran entry when v(standby)=$&vhalf rise=1
echo "entry $&entry"
let t_early = entry + tread_early
let t_late = entry + tread_late
foreach cell 0 1 2 3 4 5 6 7 8 9
  foreach node s1 s2 s1b s2b
    let early = -99
    let late = -99
    meas tran early find v(xp.xtop.xline.xc{$cell}.{$node}) at=$&t_early
    meas tran late find v(xp.xtop.xline.xc{$cell}.{$node}) at=$&t_late
    echo "scan xp xline.xc{$cell}.{$node} $&early $&late"
  end
  let early = -99
  let late = -99
  meas tran early find v(xp.xtop.xline.p{$cell}) at=$&t_early
  meas tran late find v(xp.xtop.xline.p{$cell}) at=$&t_late
  echo "scan xp xline.p{$cell} $&early $&late"
  let early = -99
  let late = -99
  meas tran early find v(xp.xtop.mon{$cell}) at=$&t_early
  meas tran late find v(xp.xtop.mon{$cell}) at=$&t_late
  echo "scan xp mon{$cell} $&early $&late"
end
quit
.endc
.end

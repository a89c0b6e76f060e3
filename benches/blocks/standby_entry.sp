* standby_entry: kt_top entering standby at four phases of a running reference
.include header.spice
.include ../../analog/kt_bias.spice
.include ../../analog/kt_input_buffer.spice
.include ../../analog/kt_vcdl_bias.spice
.include ../../analog/kt_delay_cell.spice
.include ../../analog/kt_delay_line.spice
.include ../../analog/kt_edge_combiner.spice
.include ../../analog/kt_output_buffer.spice
.include ../../analog/kt_window_gen.spice
.include ../../analog/kt_pdcp.spice
.include ../../analog/kt_top.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* the reference source, tedge, band and trim bits, entry times, tstep, tmax, tstop and the vctrl .ic lines
.include stimulus.spice
.options method=trap

* One macro as in the loop bench: the reference through a kit clock buffer, the control pins
* through 1 kOhm, lane and tap loads on the bench supply. pump_en stays low, as the controller
* drops it three periods ahead of standby.
.subckt case ref_src set_standby vdd vddb
xrefbuf ref_src 0 0 vddb vddb ref_in sky130_fd_sc_hd__clkbuf_2
rstandby set_standby standby 1k
vpreset set_preset 0 0
rpreset set_preset preset 1k
vpump set_pump_en 0 0
rpump set_pump_en pump_en 1k
vcal set_cal 0 0
rcal set_cal cal 1k
vb0 set_b0 0 {vdd*band0}
rb0 set_b0 b0 1k
vb1 set_b1 0 {vdd*band1}
rb1 set_b1 b1 1k
vb2 set_b2 0 {vdd*band2}
rb2 set_b2 b2 1k
vt0 set_t0 0 {vdd*trim0}
rt0 set_t0 t0 1k
vt1 set_t1 0 {vdd*trim1}
rt1 set_t1 t1 1k
vt2 set_t2 0 {vdd*trim2}
rt2 set_t2 t2 1k
vt3 set_t3 0 {vdd*trim3}
rt3 set_t3 t3 1k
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
.ends case

vddb vddb 0 {vdd}
vquiet quiet 0 0

* four macros entering standby at 0, T/4, T/2 and 3T/4 after a reference rise, each on its own supply
vdd0 vdd0 0 {vdd}
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vstb0 stb0 0 pwl(0 0 {tentry0} 0 {tentry0+tedge} {vdd})
vstb1 stb1 0 pwl(0 0 {tentry1} 0 {tentry1+tedge} {vdd})
vstb2 stb2 0 pwl(0 0 {tentry2} 0 {tentry2+tedge} {vdd})
vstb3 stb3 0 pwl(0 0 {tentry3} 0 {tentry3+tedge} {vdd})
xp0 ref_src stb0 vdd0 vddb case
xp1 ref_src stb1 vdd1 vddb case
xp2 ref_src stb2 vdd2 vddb case
xp3 ref_src stb3 vdd3 vddb case

* Bias entry and restart with the line idle: no reference, standby for texit - tentry0. Its
* current in standby is the settled value, because nothing was in flight at its entry. A macro
* started in standby does not serve: the operating point leaves floating nodes where their
* leakage balances, and that drew 6.4 uA against 1.0 uA at tt.
vddrestart vddrestart 0 {vdd}
vstbrestart stbrestart 0 pwl(0 0 {tentry0} 0 {tentry0+tedge} {vdd} {texit} {vdd} {texit+tedge} 0)
xrestart quiet stbrestart vddrestart vddb case

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* starved and restore nodes of every cell, read after the run
foreach inst xp0 xp1 xp2 xp3
  foreach cell 0 1 2 3 4 5 6 7 8 9
    save v({$inst}.xtop.xline.xc{$cell}.s1) v({$inst}.xtop.xline.xc{$cell}.s2)
    save v({$inst}.xtop.xline.xc{$cell}.s1b) v({$inst}.xtop.xline.xc{$cell}.s2b)
    save v({$inst}.xtop.xline.p{$cell}) v({$inst}.xtop.mon{$cell})
  end
end
save i(vdd0) i(vdd1) i(vdd2) i(vdd3) i(vddrestart)
save v(stb0) v(stb1) v(stb2) v(stb3) v(stbrestart) v(ref_src)
save v(xp0.xtop.vbp) v(xp0.xtop.vbn) v(xp1.xtop.vbp) v(xp1.xtop.vbn)
save v(xp2.xtop.vbp) v(xp2.xtop.vbn) v(xp3.xtop.vbp) v(xp3.xtop.vbn)
save v(xrestart.xtop.vbp) v(xrestart.xtop.vbn)
tran $&tstep $&tstop 0 $&tmax

wrdata standby_entry.dat i(vdd0) i(vdd1) i(vdd2) i(vdd3) i(vddrestart)
+ v(stb0) v(stb1) v(stb2) v(stb3) v(stbrestart) v(ref_src)
+ v(xp0.xtop.vbp) v(xp0.xtop.vbn) v(xp1.xtop.vbp) v(xp1.xtop.vbn)
+ v(xp2.xtop.vbp) v(xp2.xtop.vbn) v(xp3.xtop.vbp) v(xp3.xtop.vbn)
+ v(xrestart.xtop.vbp) v(xrestart.xtop.vbn)

* A failed meas keeps its old value, so each read starts from a value no node can reach.
foreach k 0 1 2 3
  let t_early = tentry{$k} + tread_early
  let t_late = tentry{$k} + tread_late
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

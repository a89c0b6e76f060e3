* kuntap window thresholds, recovery currents and range trips of kt_window_gen
.include header.spice
.include cells.spice
.include kit_cells.spice

* monitor clocks mon0 to mon9 and the reference ref, one D/T a cycle, and tstop
.include window_clocks.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
Xbias 0 ib_pd ib_win v_preset vdd 0 kt_bias
Xdiode_pd ib_pd ib_pd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhold vctrl 0 0.85
.csparam vdd_v = {vdd}
Xwindow mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 mon8 mon9 ref vctrl v_preset 0 ib_win 0 vunder vover pwin
+ vdd 0 kt_window_gen
cload_under vunder 0 5f
cload_over vover 0 5f

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* range trips first, vctrl swept at DC with every clock low
dc vhold 0 $&vdd_v 0.01
wrdata range.dat v(xwindow.high) v(xwindow.low)
destroy all
save v(vunder) v(vover) v(pwin) i(vhold)
tran $&tstep $&tstop 0 $&tstep
wrdata window.dat v(vunder) v(vover) v(pwin) i(vhold)
quit
.endc
.end

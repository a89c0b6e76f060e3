* kuntap leakage into a held vctrl, in standby and awake with the preset open and the pump idle,
* and the calibration current
.include header.spice
.include cells.spice
.include kit_cells.spice

* schedule, written by kuntap.blocks
.include vctrl_schedule.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vzero zero 0 0

* in-window monitor burst, stopped before the reads (burst_mon0 to burst_mon9, burst_ref)
.include vctrl_burst.spice

* v_preset as a reference for the held vctrl
Xbias_ref 0 ib_pd_ref ib_win_ref v_preset_ref vdd 0 kt_bias
Xdiode_pd_ref ib_pd_ref ib_pd_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdiode_win_ref ib_win_ref ib_win_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Leakage: all in standby at the operating point, then awake through the transient with the
* preset open and the pump idle. A standby entered in the transient leaves a discharge into
* vctrl that still falls roughly as 1/t after 4 us, so standby is read at DC, where it has settled.
vstandby_l standby_l 0 dc {vdd} pwl(0 {vdd} 5n {vdd} 5.1n 0)
vstandby_lb standby_lb 0 dc {vdd} pwl(0 0 1 0)
Xbias_l standby_lb ib_pd_l ib_win_l v_preset_l vdd 0 kt_bias
Xwindow_l burst_mon0 burst_mon1 burst_mon2 burst_mon3 burst_mon4 burst_mon5 burst_mon6 burst_mon7
+ burst_mon8 burst_mon9 burst_ref vctrl_w v_preset_l zero ib_win_l standby_l under_l over_l pwin_l
+ vdd 0 kt_window_gen
Xpdcp_l zero zero pwin_l vdd zero zero zero zero vdd ib_pd_l standby_l vctrl_c vdd 0 kt_pdcp
ehold_w vctrl_w 0 v_preset_ref 0 1
ehold_c vctrl_c 0 v_preset_ref 0 1

* calibration current: cal high, pump off, vctrl held at v_preset, awake throughout
Xbias_cal zero ib_pd_cal ib_win_cal v_preset_cal vdd 0 kt_bias
Xdiode_win_cal ib_win_cal ib_win_cal 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpdcp_cal zero zero zero zero vdd zero zero zero vdd ib_pd_cal zero vctrl_cal vdd 0 kt_pdcp
ehold_cal vctrl_cal 0 v_preset_ref 0 1

* Gear: with trap the current into a held node rings from step to step after every edge,
* by microamps, and the leakage reading is lost in it. KLU solves the same matrices as the
* default solver in less time.
.options method=gear klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
echo i(ehold_w) i(ehold_c) > leak_standby.dat
echo $&i(ehold_w) $&i(ehold_c) >> leak_standby.dat
destroy
save i(ehold_w) i(ehold_c) i(ehold_cal) v(xwindow_l.under_q) v(xwindow_l.over_q)
tran $&tstep $&leak_stop 0 $&tstep
wrdata leak.dat i(ehold_w) i(ehold_c) i(ehold_cal) v(xwindow_l.under_q) v(xwindow_l.over_q)
quit
.endc
.end

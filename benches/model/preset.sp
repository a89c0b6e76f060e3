* kuntap preset from 0 V onto the loop capacitor, and the loop capacitor alone
.include header.spice
.include cells.spice
.include kit_cells.spice

* schedule and the loop capacitor of kt_top, written by kuntap.blocks
.include vctrl_schedule.spice
.include loop_cap.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* in-window monitor burst, stopped before the reads (burst_mon0 to burst_mon9, burst_ref)
.include vctrl_burst.spice

* preset from 0 V onto the loop capacitor
vstandby_p standby_p 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vpreset_p preset_p 0 pwl(0 0 {preset_start} 0 {preset_start + 0.1n} {vdd})
Xbias_p 0 ib_pd_p ib_win_p v_preset_p vdd 0 kt_bias
Xdiode_p ib_pd_p ib_pd_p 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xwindow_p burst_mon0 burst_mon1 burst_mon2 burst_mon3 burst_mon4 burst_mon5 burst_mon6 burst_mon7
+ burst_mon8 burst_mon9 burst_ref vctrl_p v_preset_p preset_p ib_win_p standby_p under_p over_p pwin_p
+ vdd 0 kt_window_gen
Xcloop_p vctrl_p 0 kt_loop_cap
cwire_p vctrl_p 0 {cap_wire}

* the loop capacitor alone, charged by a fixed current from near the lock vctrl
icap 0 cap_n pulse(0 {cap_current} 5n 10p 10p 1 2)
Xcap cap_n 0 kt_loop_cap
ccap_wire cap_n 0 {cap_wire}
* keeps the operating point defined, 1 pA at 1 V
rcap cap_n 0 1e12

* Gear and KLU, as in the leakage deck
.options method=gear klu
.ic v(vctrl_p)=0 v(cap_n)={cap_start}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vctrl_p) v(v_preset_p) v(cap_n) v(xwindow_p.under_q) v(xwindow_p.over_q)
tran $&tstep $&preset_stop 0 $&tstep
wrdata preset.dat v(vctrl_p) v(v_preset_p) v(cap_n) v(xwindow_p.under_q) v(xwindow_p.over_q)
quit
.endc
.end

* kuntap phase comparator transfer, kt_pdcp on driven mon0 and mon8 with its vctrl held
.include header.spice
.include cells.spice
.include kit_cells.spice

* clocks: supply, tstep, tmax, tstop, the held vctrl (vhold), the control levels set_t0 to set_t3 and
* set_standby, and the sources p0_src and p8_src
.include clocks.spice

vdd vdd 0 {supply}
vddb vddb 0 {supply}

* two bench inverters on each clock, so the block sees real edges
Xinv_a_p0 p0_src 0 0 vddb vddb p0_mid sky130_fd_sc_hd__inv_2
Xinv_b_p0 p0_mid 0 0 vddb vddb mon0 sky130_fd_sc_hd__inv_2
Xinv_a_p8 p8_src 0 0 vddb vddb p8_mid sky130_fd_sc_hd__inv_2
Xinv_b_p8 p8_mid 0 0 vddb vddb mon8 sky130_fd_sc_hd__inv_2

* control pins through kit buffers
vset_pwin set_pwin 0 {supply}
vset_pump_en set_pump_en 0 {supply}
vset_cal set_cal 0 0
Xdrive_pwin set_pwin 0 0 vddb vddb pwin sky130_fd_sc_hd__buf_2
Xdrive_pump_en set_pump_en 0 0 vddb vddb pump_en sky130_fd_sc_hd__buf_2
Xdrive_cal set_cal 0 0 vddb vddb cal sky130_fd_sc_hd__buf_2
Xdrive_t0 set_t0 0 0 vddb vddb t0 sky130_fd_sc_hd__buf_2
Xdrive_t1 set_t1 0 0 vddb vddb t1 sky130_fd_sc_hd__buf_2
Xdrive_t2 set_t2 0 0 vddb vddb t2 sky130_fd_sc_hd__buf_2
Xdrive_t3 set_t3 0 0 vddb vddb t3 sky130_fd_sc_hd__buf_2
Xdrive_standby set_standby 0 0 vddb vddb standby sky130_fd_sc_hd__buf_2

Xbias standby ib_pd ib_win v_preset vdd 0 kt_bias
Xdiode_win ib_win ib_win 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the window generator's input load on both monitors
cload_mon0 mon0 0 3f
cload_mon8 mon8 0 3f

Xpdcp mon0 mon8 pwin pump_en cal t0 t1 t2 t3 ib_pd standby vctrl vdd 0 kt_pdcp

* trtol 0.3 keeps every charge within 1.3 % of a fixed 5 ps step; the default 7 does not
.options method=trap trtol=0.3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save i(vhold) v(mon0) v(mon8)
tran $&tstep $&tstop 0 $&tmax
wrdata pdcp.dat i(vhold) v(mon0) v(mon8)
quit
.endc
.end

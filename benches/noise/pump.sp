* kuntap pump at lock with vctrl held, P8 on time and then a little late
.include header.spice
.include cells.spice
.include kit_cells.spice

* P0 and P8 edges (mon0, mon8), vctrl, tstep and tstop
.include pump_setup.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* pwin and pump_en high, cal low, trim 8, through kit buffers
vset_high set_high 0 {vdd}
vset_low set_low 0 0
Xdrive_pwin set_high 0 0 vddb vddb pwin sky130_fd_sc_hd__buf_2
Xdrive_pump_en set_high 0 0 vddb vddb pump_en sky130_fd_sc_hd__buf_2
Xdrive_cal set_low 0 0 vddb vddb cal sky130_fd_sc_hd__buf_2
Xdrive_t0 set_low 0 0 vddb vddb t0 sky130_fd_sc_hd__buf_2
Xdrive_t1 set_low 0 0 vddb vddb t1 sky130_fd_sc_hd__buf_2
Xdrive_t2 set_low 0 0 vddb vddb t2 sky130_fd_sc_hd__buf_2
Xdrive_t3 set_high 0 0 vddb vddb t3 sky130_fd_sc_hd__buf_2

Xbias 0 ib_pd ib_win v_preset vdd 0 kt_bias
Xdiode_win ib_win ib_win 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the window generator's input load on both monitors
cload_mon0 mon0 0 3f
cload_mon8 mon8 0 3f
vhold vctrl 0 {vctrl}
Xpdcp mon0 mon8 pwin pump_en cal t0 t1 t2 t3 ib_pd 0 vctrl vdd 0 kt_pdcp

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xpdcp.window_pump) v(xpdcp.int_up) v(xpdcp.int_down) v(xpdcp.feedback) v(xpdcp.int_bias) v(xpdcp.pulse0_b) i(vhold)
tran $&tstep $&tstop 0 $&tstep
wrdata pump.dat v(xpdcp.window_pump) v(xpdcp.int_up) v(xpdcp.int_down) v(xpdcp.feedback) v(xpdcp.int_bias) v(xpdcp.pulse0_b) i(vhold)
quit
.endc
.end

* kuntap window thresholds, kt_window_gen on the monitor clocks of a line whose delay steps cycle by cycle
.include header.spice
.include cells.spice
.include kit_cells.spice

* clocks: supply, tstep, tstop, and the sources tap0_src to tap9_src and reference_src
.include clocks.spice

vdd vdd 0 {supply}
vddb vddb 0 {supply}

* two bench inverters on each clock, so the block sees real edges
Xinv_a_tap0 tap0_src 0 0 vddb vddb tap0_mid sky130_fd_sc_hd__inv_2
Xinv_b_tap0 tap0_mid 0 0 vddb vddb mon0 sky130_fd_sc_hd__inv_2
Xinv_a_tap1 tap1_src 0 0 vddb vddb tap1_mid sky130_fd_sc_hd__inv_2
Xinv_b_tap1 tap1_mid 0 0 vddb vddb mon1 sky130_fd_sc_hd__inv_2
Xinv_a_tap2 tap2_src 0 0 vddb vddb tap2_mid sky130_fd_sc_hd__inv_2
Xinv_b_tap2 tap2_mid 0 0 vddb vddb mon2 sky130_fd_sc_hd__inv_2
Xinv_a_tap3 tap3_src 0 0 vddb vddb tap3_mid sky130_fd_sc_hd__inv_2
Xinv_b_tap3 tap3_mid 0 0 vddb vddb mon3 sky130_fd_sc_hd__inv_2
Xinv_a_tap4 tap4_src 0 0 vddb vddb tap4_mid sky130_fd_sc_hd__inv_2
Xinv_b_tap4 tap4_mid 0 0 vddb vddb mon4 sky130_fd_sc_hd__inv_2
Xinv_a_tap5 tap5_src 0 0 vddb vddb tap5_mid sky130_fd_sc_hd__inv_2
Xinv_b_tap5 tap5_mid 0 0 vddb vddb mon5 sky130_fd_sc_hd__inv_2
Xinv_a_tap6 tap6_src 0 0 vddb vddb tap6_mid sky130_fd_sc_hd__inv_2
Xinv_b_tap6 tap6_mid 0 0 vddb vddb mon6 sky130_fd_sc_hd__inv_2
Xinv_a_tap7 tap7_src 0 0 vddb vddb tap7_mid sky130_fd_sc_hd__inv_2
Xinv_b_tap7 tap7_mid 0 0 vddb vddb mon7 sky130_fd_sc_hd__inv_2
Xinv_a_tap8 tap8_src 0 0 vddb vddb tap8_mid sky130_fd_sc_hd__inv_2
Xinv_b_tap8 tap8_mid 0 0 vddb vddb mon8 sky130_fd_sc_hd__inv_2
Xinv_a_tap9 tap9_src 0 0 vddb vddb tap9_mid sky130_fd_sc_hd__inv_2
Xinv_b_tap9 tap9_mid 0 0 vddb vddb mon9 sky130_fd_sc_hd__inv_2
Xinv_a_reference reference_src 0 0 vddb vddb reference_mid sky130_fd_sc_hd__inv_2
Xinv_b_reference reference_mid 0 0 vddb vddb ref sky130_fd_sc_hd__inv_2

Xbias 0 ib_pd ib_win v_preset vdd 0 kt_bias
Xdiode_pd ib_pd ib_pd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhold vctrl 0 0.85
Xwindow mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 mon8 mon9 ref vctrl v_preset 0 ib_win 0 vunder vover pwin vdd 0 kt_window_gen
cload_under vunder 0 5f
cload_over vover 0 5f

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vunder) v(vover) v(pwin)
tran $&tstep $&tstop 0 $&tstep
wrdata window.dat v(vunder) v(vover) v(pwin)
quit
.endc
.end

* kt_delay_line: ten delay cells with load-balance dummies
.subckt kt_delay_line ref_buf vbn vbp b0 b1 b2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 mon8 mon9 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 vdd vss

* cell 0 gives P0, cells 1 to 8 give P1 to P8, cell 9 is the dummy
Xc0 ref_buf p0 tap0 mon0 pb0_dummy vbn vbp b0 b1 b2 vdd vss kt_delay_cell
Xc1 p0 p1 tap1 mon1 pb1 vbn vbp b0 b1 b2 vdd vss kt_delay_cell
Xc2 p1 p2 tap2 mon2 pb2 vbn vbp b0 b1 b2 vdd vss kt_delay_cell
Xc3 p2 p3 tap3 mon3 pb3 vbn vbp b0 b1 b2 vdd vss kt_delay_cell
Xc4 p3 p4 tap4 mon4 pb4 vbn vbp b0 b1 b2 vdd vss kt_delay_cell
Xc5 p4 p5 tap5 mon5 pb5 vbn vbp b0 b1 b2 vdd vss kt_delay_cell
Xc6 p5 p6 tap6 mon6 pb6 vbn vbp b0 b1 b2 vdd vss kt_delay_cell
Xc7 p6 p7 tap7 mon7 pb7 vbn vbp b0 b1 b2 vdd vss kt_delay_cell
Xc8 p7 p8 tap8_dummy mon8 pb8 vbn vbp b0 b1 b2 vdd vss kt_delay_cell
Xc9 p8 p9 tap9_dummy mon9 pb9_dummy vbn vbp b0 b1 b2 vdd vss kt_delay_cell

* tap dummies, 20 fF as on the used taps
Xtd8 tap8_dummy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xtd9 tap9_dummy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* pulse dummies, the gates of one combiner input
Xpd0na vss pb0_dummy vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpd0nb vss pb0_dummy vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpd0p vdd pb0_dummy vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xpd9na vss pb9_dummy vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpd9nb vss pb9_dummy vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpd9p vdd pb9_dummy vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
* dummy on cell 9, the gates of one cell input
Xod_ni vss p9 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xod_pi vdd p9 vdd vdd sky130_fd_pr__pfet_01v8 w=23.3 l=0.3 ad=6.757 as=6.757 pd=47.18 ps=47.18
Xod_gn vss p9 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xod_gp vdd p9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* monitor routes to the window generator and comparator, estimated
Cwire_mon0 mon0 vss 15f
Cwire_mon1 mon1 vss 15f
Cwire_mon2 mon2 vss 15f
Cwire_mon3 mon3 vss 15f
Cwire_mon4 mon4 vss 15f
Cwire_mon5 mon5 vss 15f
Cwire_mon6 mon6 vss 15f
Cwire_mon7 mon7 vss 15f
Cwire_mon8 mon8 vss 15f
Cwire_mon9 mon9 vss 15f
.ends kt_delay_line

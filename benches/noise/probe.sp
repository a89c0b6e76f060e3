* kuntap noise probe: the open line with its combiner and lanes, warmed for three cycles
.include header.spice
.include cells.spice
.include kit_cells.spice

* vctrl, the period, the band pins band0 to band2, tstep and tstop
.include probe_setup.spice

vdd vdd 0 {vdd}
vref ref_src 0 pulse(0 {vdd} 1n 100p 100p {period / 2 - 100p} {period})
Xref_buffer ref_src 0 0 vdd vdd ref_in sky130_fd_sc_hd__clkbuf_2

vctrl_a vctrl_a 0 {vctrl}
Xreceiver_a ref_in 0 ref_buf_a vdd 0 kt_input_buffer
Xvcdl_bias_a vctrl_a 0 vbp_a vbn_a vdd 0 kt_vcdl_bias
Xline_a ref_buf_a vbn_a vbp_a band0 band1 band2 tap0_a tap1_a tap2_a tap3_a tap4_a tap5_a tap6_a tap7_a
+ mon0_a mon1_a mon2_a mon3_a mon4_a mon5_a mon6_a mon7_a mon8_a mon9_a
+ pb1_a pb2_a pb3_a pb4_a pb5_a pb6_a pb7_a pb8_a vdd 0 kt_delay_line
cload_tap0_a tap0_a 0 20f
cload_tap1_a tap1_a 0 20f
cload_tap2_a tap2_a 0 20f
cload_tap3_a tap3_a 0 20f
cload_tap4_a tap4_a 0 20f
cload_tap5_a tap5_a 0 20f
cload_tap6_a tap6_a 0 20f
cload_tap7_a tap7_a 0 20f
Xcombiner_a pb1_a pb2_a pb3_a pb4_a pb5_a pb6_a pb7_a pb8_a clk600_a vdd 0 kt_edge_combiner
Xlanes_a clk600_a lane0_a lane1_a lane2_a lane3_a vdd 0 kt_output_buffer
cwire_pb1_a pb1_a 0 5f
cwire_pb2_a pb2_a 0 5f
cwire_pb3_a pb3_a 0 5f
cwire_pb4_a pb4_a 0 5f
cwire_pb5_a pb5_a 0 5f
cwire_pb6_a pb6_a 0 5f
cwire_pb7_a pb7_a 0 5f
cwire_pb8_a pb8_a 0 5f
cwire_clk600_a clk600_a 0 8f
Xlane_load0_a lane0_a 0 0 vdd vdd lane_out0_a sky130_fd_sc_hd__clkbuf_4
cwire_lane0_a lane0_a 0 50f
Xlane_load1_a lane1_a 0 0 vdd vdd lane_out1_a sky130_fd_sc_hd__clkbuf_4
cwire_lane1_a lane1_a 0 50f
Xlane_load2_a lane2_a 0 0 vdd vdd lane_out2_a sky130_fd_sc_hd__clkbuf_4
cwire_lane2_a lane2_a 0 50f
Xlane_load3_a lane3_a 0 0 vdd vdd lane_out3_a sky130_fd_sc_hd__clkbuf_4
cwire_lane3_a lane3_a 0 50f

* KLU solves the same matrices as the default solver in less time
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(mon0_a) v(mon8_a) v(xline_a.xc4.s1) v(xline_a.xc4.s2) v(xline_a.xc4.s2b) v(xline_a.p4) v(xline_a.xc5.s1) v(xline_a.xc5.s2) v(xline_a.xc5.s2b) v(xline_a.p5) v(xline_a.xc6.s1) v(xline_a.xc6.s2) v(xline_a.xc6.s2b) v(xline_a.p6) v(xline_a.xc7.s1) v(xline_a.xc7.s2) v(xline_a.xc7.s2b) v(xline_a.p7) v(pb2_a) v(xcombiner_a.or26) v(xcombiner_a.even_b) v(clk600_a) v(xlanes_a.stage1_b) v(xlanes_a.stage2) v(xlanes_a.drive_b) v(lane0_a) v(xline_a.p0) v(xline_a.p1) v(xline_a.p2) v(xline_a.p3)
tran $&tstep $&tstop 0 $&tstep
wrdata probe.dat v(mon0_a) v(mon8_a) v(xline_a.xc4.s1) v(xline_a.xc4.s2) v(xline_a.xc4.s2b) v(xline_a.p4) v(xline_a.xc5.s1) v(xline_a.xc5.s2) v(xline_a.xc5.s2b) v(xline_a.p5) v(xline_a.xc6.s1) v(xline_a.xc6.s2) v(xline_a.xc6.s2b) v(xline_a.p6) v(xline_a.xc7.s1) v(xline_a.xc7.s2) v(xline_a.xc7.s2b) v(xline_a.p7) v(pb2_a) v(xcombiner_a.or26) v(xcombiner_a.even_b) v(clk600_a) v(xlanes_a.stage1_b) v(xlanes_a.stage2) v(xlanes_a.drive_b) v(lane0_a) v(xline_a.p0) v(xline_a.p1) v(xline_a.p2) v(xline_a.p3)
quit
.endc
.end

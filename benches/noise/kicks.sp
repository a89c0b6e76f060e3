* kuntap noise kicks: a kicked line and its quiet copy, each with its combiner and lanes
.include header.spice
.include cells.spice
.include kit_cells.spice

* vctrl, the period, the band pins band0 to band2, tstep and tstop
.include kicks_setup.spice

vdd vdd 0 {vdd}
vref ref_src 0 pulse(0 {vdd} 1n 100p 100p {period / 2 - 100p} {period})
Xref_buffer ref_src 0 0 vdd vdd ref_in sky130_fd_sc_hd__clkbuf_2

* kicked copy
vctrl_k vctrl_k 0 {vctrl}
Xreceiver_k ref_in 0 ref_buf_k vdd 0 kt_input_buffer
Xvcdl_bias_k vctrl_k 0 vbp_k vbn_k vdd 0 kt_vcdl_bias
Xline_k ref_buf_k vbn_k vbp_k band0 band1 band2 tap0_k tap1_k tap2_k tap3_k tap4_k tap5_k tap6_k tap7_k
+ mon0_k mon1_k mon2_k mon3_k mon4_k mon5_k mon6_k mon7_k mon8_k mon9_k
+ pb1_k pb2_k pb3_k pb4_k pb5_k pb6_k pb7_k pb8_k vdd 0 kt_delay_line
cload_tap0_k tap0_k 0 20f
cload_tap1_k tap1_k 0 20f
cload_tap2_k tap2_k 0 20f
cload_tap3_k tap3_k 0 20f
cload_tap4_k tap4_k 0 20f
cload_tap5_k tap5_k 0 20f
cload_tap6_k tap6_k 0 20f
cload_tap7_k tap7_k 0 20f
Xcombiner_k pb1_k pb2_k pb3_k pb4_k pb5_k pb6_k pb7_k pb8_k clk600_k vdd 0 kt_edge_combiner
Xlanes_k clk600_k lane0_k lane1_k lane2_k lane3_k vdd 0 kt_output_buffer
cwire_pb1_k pb1_k 0 5f
cwire_pb2_k pb2_k 0 5f
cwire_pb3_k pb3_k 0 5f
cwire_pb4_k pb4_k 0 5f
cwire_pb5_k pb5_k 0 5f
cwire_pb6_k pb6_k 0 5f
cwire_pb7_k pb7_k 0 5f
cwire_pb8_k pb8_k 0 5f
cwire_clk600_k clk600_k 0 8f
Xlane_load0_k lane0_k 0 0 vdd vdd lane_out0_k sky130_fd_sc_hd__clkbuf_4
cwire_lane0_k lane0_k 0 50f
Xlane_load1_k lane1_k 0 0 vdd vdd lane_out1_k sky130_fd_sc_hd__clkbuf_4
cwire_lane1_k lane1_k 0 50f
Xlane_load2_k lane2_k 0 0 vdd vdd lane_out2_k sky130_fd_sc_hd__clkbuf_4
cwire_lane2_k lane2_k 0 50f
Xlane_load3_k lane3_k 0 0 vdd vdd lane_out3_k sky130_fd_sc_hd__clkbuf_4
cwire_lane3_k lane3_k 0 50f

* quiet copy
vctrl_r vctrl_r 0 {vctrl}
Xreceiver_r ref_in 0 ref_buf_r vdd 0 kt_input_buffer
Xvcdl_bias_r vctrl_r 0 vbp_r vbn_r vdd 0 kt_vcdl_bias
Xline_r ref_buf_r vbn_r vbp_r band0 band1 band2 tap0_r tap1_r tap2_r tap3_r tap4_r tap5_r tap6_r tap7_r
+ mon0_r mon1_r mon2_r mon3_r mon4_r mon5_r mon6_r mon7_r mon8_r mon9_r
+ pb1_r pb2_r pb3_r pb4_r pb5_r pb6_r pb7_r pb8_r vdd 0 kt_delay_line
cload_tap0_r tap0_r 0 20f
cload_tap1_r tap1_r 0 20f
cload_tap2_r tap2_r 0 20f
cload_tap3_r tap3_r 0 20f
cload_tap4_r tap4_r 0 20f
cload_tap5_r tap5_r 0 20f
cload_tap6_r tap6_r 0 20f
cload_tap7_r tap7_r 0 20f
Xcombiner_r pb1_r pb2_r pb3_r pb4_r pb5_r pb6_r pb7_r pb8_r clk600_r vdd 0 kt_edge_combiner
Xlanes_r clk600_r lane0_r lane1_r lane2_r lane3_r vdd 0 kt_output_buffer
cwire_pb1_r pb1_r 0 5f
cwire_pb2_r pb2_r 0 5f
cwire_pb3_r pb3_r 0 5f
cwire_pb4_r pb4_r 0 5f
cwire_pb5_r pb5_r 0 5f
cwire_pb6_r pb6_r 0 5f
cwire_pb7_r pb7_r 0 5f
cwire_pb8_r pb8_r 0 5f
cwire_clk600_r clk600_r 0 8f
Xlane_load0_r lane0_r 0 0 vdd vdd lane_out0_r sky130_fd_sc_hd__clkbuf_4
cwire_lane0_r lane0_r 0 50f
Xlane_load1_r lane1_r 0 0 vdd vdd lane_out1_r sky130_fd_sc_hd__clkbuf_4
cwire_lane1_r lane1_r 0 50f
Xlane_load2_r lane2_r 0 0 vdd vdd lane_out2_r sky130_fd_sc_hd__clkbuf_4
cwire_lane2_r lane2_r 0 50f
Xlane_load3_r lane3_r 0 0 vdd vdd lane_out3_r sky130_fd_sc_hd__clkbuf_4
cwire_lane3_r lane3_r 0 50f

* RC meters on the taps and lane 0, so the edges are read on smooth ramps
rmeter_tap3_k tap3_k meter_tap3_k 10k
cmeter_tap3_k meter_tap3_k 0 30f
rmeter_tap4_k tap4_k meter_tap4_k 10k
cmeter_tap4_k meter_tap4_k 0 30f
rmeter_tap5_k tap5_k meter_tap5_k 10k
cmeter_tap5_k meter_tap5_k 0 30f
rmeter_tap6_k tap6_k meter_tap6_k 10k
cmeter_tap6_k meter_tap6_k 0 30f
rmeter_tap7_k tap7_k meter_tap7_k 10k
cmeter_tap7_k meter_tap7_k 0 30f
rmeter_lane0_k lane0_k meter_lane0_k 5k
cmeter_lane0_k meter_lane0_k 0 20f
rmeter_tap3_r tap3_r meter_tap3_r 10k
cmeter_tap3_r meter_tap3_r 0 30f
rmeter_tap4_r tap4_r meter_tap4_r 10k
cmeter_tap4_r meter_tap4_r 0 30f
rmeter_tap5_r tap5_r meter_tap5_r 10k
cmeter_tap5_r meter_tap5_r 0 30f
rmeter_tap6_r tap6_r meter_tap6_r 10k
cmeter_tap6_r meter_tap6_r 0 30f
rmeter_tap7_r tap7_r meter_tap7_r 10k
cmeter_tap7_r meter_tap7_r 0 30f
rmeter_lane0_r lane0_r meter_lane0_r 5k
cmeter_lane0_r meter_lane0_r 0 20f

* charge kicks, one current source a node (ikick0 and on)
.include kicks_table.spice

* KLU solves the same matrices as the default solver in less time
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(meter_tap3_k) v(meter_tap4_k) v(meter_tap5_k) v(meter_tap6_k) v(meter_tap7_k) v(meter_tap3_r) v(meter_tap4_r) v(meter_tap5_r) v(meter_tap6_r) v(meter_tap7_r) v(meter_lane0_k) v(meter_lane0_r)
tran $&tstep $&tstop 0 $&tstep
wrdata kicks.dat v(meter_tap3_k) v(meter_tap4_k) v(meter_tap5_k) v(meter_tap6_k) v(meter_tap7_k) v(meter_tap3_r) v(meter_tap4_r) v(meter_tap5_r) v(meter_tap6_r) v(meter_tap7_r) v(meter_lane0_k) v(meter_lane0_r)
quit
.endc
.end

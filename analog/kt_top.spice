* kt_top: kuntap analog macro
.subckt kt_top ref_in standby preset pump_en cal b0 b1 b2 t0 t1 t2 t3
+ lane0 lane1 lane2 lane3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vunder vover vdd vss

* bias and receiver
Xbias standby ib_pd ib_win v_preset vdd vss kt_bias
Xreceiver ref_in standby ref_buf vdd vss kt_input_buffer
Xvcdl_bias vctrl standby vbp vbn vdd vss kt_vcdl_bias

* line, combiner and lanes
Xline ref_buf vbn vbp b0 b1 b2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 mon8 mon9 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 vdd vss kt_delay_line
Xcombiner pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 clk600 vdd vss kt_edge_combiner
Xlanes clk600 lane0 lane1 lane2 lane3 vdd vss kt_output_buffer

* lock detector and phase comparator
Xwindow mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 mon8 mon9 ref_in vctrl v_preset preset ib_win standby
+ vunder vover pwin vdd vss kt_window_gen
Xpdcp mon0 mon8 pwin pump_en cal t0 t1 t2 t3 ib_pd standby vctrl vdd vss kt_pdcp

* loop capacitor
* One MIM of about 12.9 pF at tt (14.4 at ss_hot, 11.5 at ff_cold), sized so that the 75 MHz
* bandwidth sits between the limits at ss_hot, where K_pd and K_dl are lowest and the MIM is
* largest, and at tt and ff_cold.
Xcloop vctrl vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80

* estimated routes
* vctrl runs past ten cells, the window generator and the pump
cwire_vctrl vctrl vss 60f
cwire_ref_buf ref_buf vss 5f
cwire_clk600 clk600 vss 8f
cwire_pwin pwin vss 10f
* pulse routes to the combiner, matched in length
cwire_pb1 pb1 vss 5f
cwire_pb2 pb2 vss 5f
cwire_pb3 pb3 vss 5f
cwire_pb4 pb4 vss 5f
cwire_pb5 pb5 vss 5f
cwire_pb6 pb6 vss 5f
cwire_pb7 pb7 vss 5f
cwire_pb8 pb8 vss 5f
.ends kt_top

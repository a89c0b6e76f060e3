* kt_pdcp: integrating phase comparator and current-steering charge pump

.subckt kt_pdcp mon0 mon8 pwin pump_en cal t0 t1 t2 t3 ib_pd standby vctrl vdd vss

* control inputs
Xinv_standby standby standby_b vdd vss kt_pdcp_inv
Xinv_pwin pwin pwin_b vdd vss kt_pdcp_inv
Xinv_pump_en pump_en pump_en_b vdd vss kt_pdcp_inv
Xinv_cal cal cal_b vdd vss kt_pdcp_inv
Xnor_cal cal_b standby cal_on vdd vss kt_pdcp_nor2
Xinv_cal_on cal_on cal_on_b vdd vss kt_pdcp_inv
Xnor_enable pwin_b standby enable vdd vss kt_pdcp_nor2
Xinv_enable enable enable_b vdd vss kt_pdcp_inv
Xinv_t0 t0 t0_b vdd vss kt_pdcp_inv
Xinv_t1 t1 t1_b vdd vss kt_pdcp_inv
Xinv_t2 t2 t2_b vdd vss kt_pdcp_inv
Xinv_t3 t3 t3_b vdd vss kt_pdcp_inv

* input stages, identical on mon0 and mon8
Xin0 mon0 mon0_b vdd vss kt_pdcp_inv
Xin0_buf mon0_b ref0 vdd vss kt_pdcp_inv
Xin8 mon8 mon8_b vdd vss kt_pdcp_inv
Xin8_buf mon8_b ref8 vdd vss kt_pdcp_inv

* rising-edge set pulses, about seven gate delays wide
* Five were too short to flip a latch at ss_hot once the stale-pair detector loaded it.
Xedge0_1 ref0 edge0_1 vdd vss kt_pdcp_inv
Xedge0_2 edge0_1 edge0_2 vdd vss kt_pdcp_inv
Xedge0_3 edge0_2 edge0_3 vdd vss kt_pdcp_inv
Xedge0_4 edge0_3 edge0_4 vdd vss kt_pdcp_inv
Xedge0_5 edge0_4 edge0_5 vdd vss kt_pdcp_inv
Xedge0_6 edge0_5 ref0_late vdd vss kt_pdcp_inv
Xset0 mon0_b ref0_late set0 vdd vss kt_pdcp_nor2
Xedge8_1 ref8 edge8_1 vdd vss kt_pdcp_inv
Xedge8_2 edge8_1 edge8_2 vdd vss kt_pdcp_inv
Xedge8_3 edge8_2 edge8_3 vdd vss kt_pdcp_inv
Xedge8_4 edge8_3 edge8_4 vdd vss kt_pdcp_inv
Xedge8_5 edge8_4 edge8_5 vdd vss kt_pdcp_inv
Xedge8_6 edge8_5 ref8_late vdd vss kt_pdcp_inv
Xset8 mon8_b ref8_late set8 vdd vss kt_pdcp_nor2

* pulse latches, pulse0_b is P0' and pulse8_b is P8'
Xlatch0_b set0 hold0 pulse0_b vdd vss kt_pdcp_nor2
Xlatch0 reset_pfd pulse0_b hold0 vdd vss kt_pdcp_nor2
Xlatch8_b set8 hold8 pulse8_b vdd vss kt_pdcp_nor2
Xlatch8 reset_pfd pulse8_b hold8 vdd vss kt_pdcp_nor2
Xoverlap pulse0_b pulse8_b overlap vdd vss kt_pdcp_nor2

* stale half-pair: one latch set alone for about T/4 clears both and resets the integrators
Xidle hold0 hold8 idle vdd vss kt_pdcp_nor2
Xsingle overlap idle single vdd vss kt_pdcp_nor2
* 8.5 um square MIM: the ramp follows the bias current, so it is shortest with low resistors and
* capacitors at 125 C, and there it must still outlast the 2.3 ns that pwin passes as a pair
Xramp_stale single ramp_bias stale stale_b vdd vss kt_pdcp_ramp side=8.5

* sequencer: reset delay, comparison window, integrator reset
Xbusy_b overlap busy busy_b vdd vss kt_pdcp_nor2
Xbusy busy_clear busy_b busy vdd vss kt_pdcp_nor2
Xramp_reset busy ramp_bias reset_done reset_done_b vdd vss kt_pdcp_ramp
Xramp_window reset_done window_done window_done_b t0 t0_b t1 t1_b t2 t2_b vdd vss kt_pdcp_window_ramp
Xramp_clear window_done ramp_bias clear_done clear_done_b vdd vss kt_pdcp_ramp
* pwin low or standby holds everything cleared
Xreset_pfd reset_done_b enable stale_b reset_pfd vdd vss kt_pdcp_nand3
Xbusy_clear clear_done_b enable busy_clear vdd vss kt_pdcp_nand2
* integrator reset follows the window's close, or a stale half-pair, by two gates
Xreset_int window_done_b enable stale_b reset_int_early vdd vss kt_pdcp_nand3
Xreset_int_1 reset_int_early reset_int_b vdd vss kt_pdcp_inv
* drives the three reset switches
Xreset_int_2 reset_int_b reset_int vdd vss kt_pdcp_inv wn=1 wp=2
Xwindow reset_done_b window_done window vdd vss kt_pdcp_nor2
Xinv_window window window_b vdd vss kt_pdcp_inv
Xwindow_pump window_b pump_en_b window_pump vdd vss kt_pdcp_nor2
Xinv_window_pump window_pump window_pump_b vdd vss kt_pdcp_inv

* bias input and standby pull-downs
* long diode for the bias pin level
Xbias_diode ib_pd ib_pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum standby switches
Xbias_off ib_pd standby vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* PMOS bias branch, same device as the pin diode
Xbias_sink bias_p ib_pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_p_off bias_p standby_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ramp bias of its own at 15 uA a unit, so the switched ramp sources do not disturb the pin
Xramp_src_1 ramp_bias bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xramp_src_2 ramp_bias bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xramp_src_3 ramp_bias bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xramp_diode_1 ramp_bias ramp_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xramp_diode_2 ramp_bias ramp_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds the bias through the ramp switching
Xramp_cap ramp_bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* clamp reference: knee where a comparator device carries 4 I_set
* five bias units, one of them through the follower
Xknee_src_1 knee bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xknee_src_2 knee bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xknee_src_3 knee bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xknee_src_4 knee bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xknee_src_5 knee bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* comparator replica
Xknee knee knee vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* follower, one PMOS drop below the knee
Xclamp_ref clamp_gate clamp_gate knee vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one bias unit
Xclamp_sink clamp_gate ib_pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pulse-control feedback
* set current, one bias unit, steered onto the feedback capacitor during the window
Xset_src set_src bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum steering pair
Xset_on feedback window_b set_src vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xset_dump vss window set_src vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* replica comparator, steered against the set current; same device as IntU and IntD read
Xcmp_replica cmp_replica int_replica vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum steering pair
Xsteer_replica feedback window cmp_replica vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump_replica vdd window_b cmp_replica vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 0.18 pF; the feedback steers a quarter of the integrator current, so its loop settles in about five cycles
Xfeedback_cap feedback vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* restarts from the bias diode level while cleared
Xpreset feedback ib_pd enable_b enable vdd vss kt_pdcp_tg
* integrator current: three fixed bias units and one unit under the feedback
* The feedback node has no DC path while enabled, so it can start anywhere. With the whole current
* under the feedback it started at 0.2 V at ss_hot and slewed for 22 cycles with the integrators idle.
Xint_fixed_1 int_bias ib_pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xint_fixed_2 int_bias ib_pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xint_fixed_3 int_bias ib_pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xint_ctl int_bias feedback vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* integrator bias diode, four units for four bias units, so each integrator source still mirrors 1:2
Xint_bias_1 int_bias int_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xint_bias_2 int_bias int_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xint_bias_3 int_bias int_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xint_bias_4 int_bias int_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum standby switch
Xint_bias_off int_bias standby_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* integrators IntU, IntD and the replica, identical
* the replica runs while both pulses are low, so it always integrates for the reset delay
Xint_up int_up pulse0_b pulse0_b hold0 hold0 reset_int int_bias clamp_gate vdd vss kt_pdcp_integrator
Xint_down int_down pulse8_b pulse8_b hold8 hold8 reset_int int_bias clamp_gate vdd vss kt_pdcp_integrator
Xint_rep int_replica pulse0_b pulse8_b hold0 hold8 reset_int int_bias clamp_gate vdd vss kt_pdcp_integrator

* comparator: grounded-source NMOS, steered into the pump mirrors during the window
* about 0.2 V overdrive at I_set, l=0.5 for matching
Xcmp_up cmp_up int_up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum steering pair
Xsteer_up mirror_up window_pump cmp_up vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump_up dump window_pump_b cmp_up vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 0.8 I_set fed into each comparator drain, so the pump mirrors carry little common-mode charge
* it is switched at its source and flows only in the window, because outside it the dump cannot sink
Xsub_up cmp_up bias_p sub_up vdd sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xsub_down cmp_down bias_p sub_down vdd sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
* minimum source switches
Xsub_up_on sub_up window_pump_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsub_down_on sub_down window_pump_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as the up comparator
Xcmp_down cmp_down int_down vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum steering pair
Xsteer_down mirror_down window_pump cmp_down vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump_down dump window_pump_b cmp_down vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shared dump: a mirror-input copy with a standing bias unit, so both comparator drains wait
* at one fixed level whatever their comparators carry, and the window opens without a kick
Xdump_1 dump dump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump_2 dump dump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one bias unit
Xdump_sink dump ib_pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pump mirrors, one diode unit to two outputs; l=0.5 keeps the idle leakage of both outputs alike
* Two diode units into four outputs loaded the mirror gates enough to add 165 ps of latency at ss_hot.
Xup_diode_1 mirror_up mirror_up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xup_out_1 vctrl mirror_up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xup_out_2 vctrl mirror_up up_half vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdown_diode_1 mirror_down mirror_down vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdown_out_1 sink_gate mirror_down vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdown_out_2 sink_gate mirror_down down_half vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* t3 low turns the second output of each mirror off, so the lower eight codes run at half gain
* and the window need not shrink to where its gate delays dominate and the offset grows.
* wide source switches, so the switched output drops little more than the fixed one
Xup_half up_half t3_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdown_half down_half t3_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* down sink, 1:1 (the gain of two is in the pmos mirror); l=1 so its diode sits nearer to vctrl
Xsink_diode_1 sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsink_diode_2 sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsink_1 vctrl sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsink_2 vctrl sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* calibration current, about 0.55 uA from vdd into vctrl while cal is high
* fifteen bias units in series, so the current follows the bias unit as K_pd does
Xcal_1 cal_1 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcal_2 cal_2 bias_p cal_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcal_3 cal_3 bias_p cal_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcal_4 cal_4 bias_p cal_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcal_5 cal_5 bias_p cal_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcal_6 cal_6 bias_p cal_5 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcal_7 cal_7 bias_p cal_6 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcal_8 cal_8 bias_p cal_7 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcal_9 cal_9 bias_p cal_8 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcal_10 cal_10 bias_p cal_9 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcal_11 cal_11 bias_p cal_10 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcal_12 cal_12 bias_p cal_11 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcal_13 cal_13 bias_p cal_12 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcal_14 cal_14 bias_p cal_13 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcal_15 cal_src bias_p cal_14 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum steering pair, as for the set current. A switch at the stack's source leaked 1.7 nA
* into vctrl at ss_hot with cal low, and a stopped stack would dump its channel charge at turn-on.
Xcal_on vctrl cal_on_b cal_src vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcal_dump vss cal_on cal_src vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends kt_pdcp

.subckt kt_pdcp_ramp start bias done done_b vdd vss side=1
* precharge, then a starved discharge to the inverter threshold
* minimum precharge switch
Xprecharge ramp start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* four copies of the bias device
Xsrc_1 ramp bias tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsrc_2 ramp bias tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsrc_3 ramp bias tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsrc_4 ramp bias tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide tail switch for a clean start
Xswitch tail start vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* smallest kit MIM by default, so the ramp capacitance is not all parasitic
Xcap ramp vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
Xsense ramp done vdd vss kt_pdcp_inv
Xout done done_b vdd vss kt_pdcp_inv
.ends kt_pdcp_ramp

.subckt kt_pdcp_window_ramp start done done_b t0 t0_b t1 t1_b t2 t2_b vdd vss
* precharge, then a discharge through a poly resistor to the inverter threshold
* The window is an RC time of high_po and the smallest MIMs, so it lengthens at ss_hot (about 1.4
* times tt) where the comparator's gain per unit of bias falls. Thirteen units are fixed and t0 to
* t2 switch 2, 4 and 8 more, so the window goes as 13 + 2 (trim mod 8) units plus the fixed delays.
* t3 sets the pump mirror's gain instead.
* minimum precharge switch
Xprecharge ramp start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the switch's own resistance is part of the RC, and adds to its spread
Xswitch ramp start tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 2.1 kOhm at tt
Xres tail vss vss sky130_fd_pr__res_high_po_1p41 l=8
* fixed units, enough that the window at t3 high and t0 to t2 low gives just over the
* charge of the longest window at half gain
Xfixed_1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xfixed_2 ramp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xfixed_3 ramp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xfixed_4 ramp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xfixed_5 ramp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xfixed_6 ramp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xfixed_7 ramp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xfixed_8 ramp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xfixed_9 ramp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xfixed_10 ramp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xfixed_11 ramp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xfixed_12 ramp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xfixed_13 ramp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* trim bits t0 to t2, two units a gate so every unit follows the ramp
Xsel0_1 ramp trim0 t0 t0_b vdd vss kt_pdcp_tg
Xunit0_1 trim0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xunit0_2 trim0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xsel1_1 ramp trim1 t1 t1_b vdd vss kt_pdcp_tg
Xsel1_2 ramp trim1 t1 t1_b vdd vss kt_pdcp_tg
Xunit1_1 trim1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xunit1_2 trim1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xunit1_3 trim1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xunit1_4 trim1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xsel2_1 ramp trim2 t2 t2_b vdd vss kt_pdcp_tg
Xsel2_2 ramp trim2 t2 t2_b vdd vss kt_pdcp_tg
Xsel2_3 ramp trim2 t2 t2_b vdd vss kt_pdcp_tg
Xsel2_4 ramp trim2 t2 t2_b vdd vss kt_pdcp_tg
Xunit2_1 trim2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xunit2_2 trim2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xunit2_3 trim2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xunit2_4 trim2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xunit2_5 trim2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xunit2_6 trim2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xunit2_7 trim2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xunit2_8 trim2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xsense ramp done vdd vss kt_pdcp_inv
Xout done done_b vdd vss kt_pdcp_inv
.ends kt_pdcp_window_ramp

.subckt kt_pdcp_integrator out on1_b on2_b dump1_b dump2_b reset bias clamp vdd vss
* current source, twice the bias branch
Xsrc_1 src bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsrc_2 src bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* steering: series pair into the capacitor, doubled to keep its drop small; parallel pair to the dump
Xon_1 on_mid on1_b src vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xon_2 out on2_b on_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdump_1 vss dump1_b src vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump_2 vss dump2_b src vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 30 fF with the comparator gate
Xcap out vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
* small reset switch, discharges in 50 ps
Xreset out reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* peak clamp, half the reference follower, so it leaks little at the set point
Xclamp vss clamp out vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends kt_pdcp_integrator

.subckt kt_pdcp_inv in out vdd vss wn=0.5 wp=1 lenn=0.15 lenp=0.15
* sizes from the instance, PMOS twice the NMOS by default
Xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lenn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lenp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends kt_pdcp_inv

.subckt kt_pdcp_nor2 a b out vdd vss
* parallel pair, inverter width
Xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* series pair, twice the inverter width
Xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kt_pdcp_nor2

.subckt kt_pdcp_nand2 a b out vdd vss
* series pair, twice the inverter width
Xna out a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* parallel pair, inverter width
Xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kt_pdcp_nand2

.subckt kt_pdcp_nand3 a b c out vdd vss
* series triple, three times the inverter width
Xna out a mid1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* parallel triple, inverter width
Xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kt_pdcp_nand3

.subckt kt_pdcp_tg a b on on_b vdd vss
* minimum-length pair
Xn a on b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp a on_b b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kt_pdcp_tg

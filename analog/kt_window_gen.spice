* kt_window_gen: lock detector, window flags, recovery current and preset switch

.subckt kt_window_gen_inv in out vdd vss
* minimum gate, pmos doubled for balance
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends kt_window_gen_inv

.subckt kt_window_gen_slow in out vdd vss
* long channels, about three gates of delay each
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends kt_window_gen_slow

.subckt kt_window_gen_buf in out vdd vss
Xp mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* second stage drives flop clocks and pins
Xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends kt_window_gen_buf

.subckt kt_window_gen_drv in out vdd vss
* output pin driver, three times minimum
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends kt_window_gen_drv

.subckt kt_window_gen_nand2 a b out vdd vss
* parallel pull-up, minimum pmos
Xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stack of two, doubled width
Xna out a x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnb x b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kt_window_gen_nand2

.subckt kt_window_gen_nand3 a b c out vdd vss
* parallel pull-up, minimum pmos
Xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stack of three, tripled width
Xna out a x vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnb x b y vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnc y c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends kt_window_gen_nand3

.subckt kt_window_gen_nor2 a b out vdd vss
* stack of two, doubled width
Xpa x a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpb out b x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* parallel pull-down, minimum nmos
Xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends kt_window_gen_nor2

.subckt kt_window_gen_nor3 a b c out vdd vss
* stack of three, tripled width
Xpa x a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpb y b x vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpc out c y vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* parallel pull-down, minimum nmos
Xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnc out c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends kt_window_gen_nor3

* Rising-edge flop with asynchronous clear. The clear holds the master at one so that
* releasing it in either clock phase leaves q low.
.subckt kt_window_gen_dff d ck rst rstb q vdd vss
* local clock phases
Xckb ck ckb vdd vss kt_window_gen_inv
Xcki ckb cki vdd vss kt_window_gen_inv

* master, open while ck is low
* pass gate, minimum pair
Xt1n d ckb m vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xt1p d cki m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmf m rstb mb vdd vss kt_window_gen_nand2
* weak keeper, minimum widths
Xk1p1 k1p mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xk1p2 m ckb k1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xk1n2 m cki k1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xk1n1 k1n mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while ck is high
* pass gate, minimum pair
Xt2n mb cki s vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xt2p mb ckb s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsf s rst q vdd vss kt_window_gen_nor2
* weak keeper, minimum widths
Xk2p1 k2p q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xk2p2 s cki k2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xk2n2 s ckb k2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xk2n1 k2n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends kt_window_gen_dff

.subckt kt_window_gen mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 mon8 mon9 ref vctrl v_preset preset
+ ib_win standby vunder vover pwin vdd vss

* standby and preset controls
Xsb1 standby awake vdd vss kt_window_gen_inv
Xsb2 awake clear vdd vss kt_window_gen_inv
* The reference-clocked flops leave reset two slow gates after the clock gate opens, so that
* a reference already high at standby exit gives them no extra edge.
Xsb3 clear awake_late vdd vss kt_window_gen_slow
Xsb4 awake_late clear_late vdd vss kt_window_gen_slow
Xpr1 preset preset_b vdd vss kt_window_gen_inv
Xpr2 preset_b standby preset_on vdd vss kt_window_gen_nor2
Xpr3 preset_on preset_off vdd vss kt_window_gen_inv

* Monitor receivers. Every monitor pin sees the same inverter, and both receiver
* nodes of every tap carry one gate load, real or dummy.
Xr0a mon0 p0b vdd vss kt_window_gen_inv
Xr0b p0b p0 vdd vss kt_window_gen_inv
Xr1a mon1 p1b vdd vss kt_window_gen_inv
Xr1b p1b p1 vdd vss kt_window_gen_inv
Xr2a mon2 p2b vdd vss kt_window_gen_inv
Xr2b p2b p2 vdd vss kt_window_gen_inv
Xr3a mon3 p3b vdd vss kt_window_gen_inv
Xr3b p3b p3 vdd vss kt_window_gen_inv
Xr4a mon4 p4b vdd vss kt_window_gen_inv
Xr4b p4b p4 vdd vss kt_window_gen_inv
Xr5a mon5 p5b vdd vss kt_window_gen_inv
Xr5b p5b p5 vdd vss kt_window_gen_inv
Xr6a mon6 p6b vdd vss kt_window_gen_inv
Xr6b p6b p6 vdd vss kt_window_gen_inv
Xr7a mon7 p7b vdd vss kt_window_gen_inv
Xr7b p7b p7 vdd vss kt_window_gen_inv
Xr8a mon8 p8b vdd vss kt_window_gen_inv
Xr8b p8b p8 vdd vss kt_window_gen_inv
Xr9a mon9 p9b vdd vss kt_window_gen_inv
Xr9b p9b p9 vdd vss kt_window_gen_inv

* dummy loads
Xd0 p0b vss nc_d0 vdd vss kt_window_gen_nand2
Xd1 p1b vss nc_d1 vdd vss kt_window_gen_nand2
* p9 feeds the edge detector through the same gate as the dummy loads
Xd9 p9 awake p9_n vdd vss kt_window_gen_nand2

* edge in flight between P(i) and P(i+1)
Xe1 p1 p2b e1b vdd vss kt_window_gen_nand2
Xe2 p2 p3b e2b vdd vss kt_window_gen_nand2
Xe3 p3 p4b e3b vdd vss kt_window_gen_nand2
Xe4 p4 p5b e4b vdd vss kt_window_gen_nand2
Xe5 p5 p6b e5b vdd vss kt_window_gen_nand2
Xe6 p6 p7b e6b vdd vss kt_window_gen_nand2
Xe7 p7 p8b e7b vdd vss kt_window_gen_nand2
Xe8 p8 p9b e8b vdd vss kt_window_gen_nand2

* sum of products
Xs1 e1b e2b e3b early_a vdd vss kt_window_gen_nand3
Xs2 e4b e5b e6b early_b vdd vss kt_window_gen_nand3
Xs3 e7b e8b late vdd vss kt_window_gen_nand2
Xs4 early_a early_b late under vdd vss kt_window_gen_nor3
Xs5 early_a early_b over_b vdd vss kt_window_gen_nor2

* sample on the mon0 rising edge
Xck p0 ck vdd vss kt_window_gen_buf
* clock route to the flops
cwire_ck ck vss 10f
Xfu under ck clear awake under_q vdd vss kt_window_gen_dff
* A lost reference pulse empties the line, and the sample after the long period reads under.
* vunder and the sink therefore need the sample before to agree, while pwin still closes on
* the lone sample. A long period never makes a sample read over, so vover keeps one sample.
Xfu2 under_q ck clear awake under_before vdd vss kt_window_gen_dff
* over is sampled inverted, one gate earlier, so that both flags see four gates
Xfo over_b ck clear awake over_n vdd vss kt_window_gen_dff
Xfon over_n clear over_q vdd vss kt_window_gen_nor2

* Two valid mon0 samples after standby. Until then over_q may read high from the cleared
* flop, so every flag and both recovery currents wait for valid_q.
Xfv1 vdd ck clear awake valid1 vdd vss kt_window_gen_dff
Xfv2 valid1 ck clear awake valid_q vdd vss kt_window_gen_dff
Xvr1 clear dead pwin_rstb vdd vss kt_window_gen_nor2
Xvr2 pwin_rstb pwin_rst vdd vss kt_window_gen_inv

* pwin, held low until two samples
* It is retimed to the mon0 falling edge, so that it never changes next to the P0 and P8
* rising edges that the pump compares.
Xv1 valid_q invalid vdd vss kt_window_gen_inv
Xpw under_q over_q invalid pwin_d vdd vss kt_window_gen_nor3
Xckf ck ck_fall vdd vss kt_window_gen_inv
Xfp pwin_d ck_fall pwin_rst pwin_rstb pwin_q vdd vss kt_window_gen_dff
Xpwo pwin_q pwin vdd vss kt_window_gen_buf

* reference clock, stopped in standby
Xckr1 ref awake ckr_n vdd vss kt_window_gen_nand2
Xckr2 ckr_n ckr vdd vss kt_window_gen_drv
* clock route to the reference flops
cwire_ckr ckr vss 10f

* P9 edge detector, a pulse of three slow gates on each rising edge
Xpg1 p9_n p9_d1 vdd vss kt_window_gen_inv
Xpg2 p9_d1 p9_d2 vdd vss kt_window_gen_slow
Xpg3 p9_d2 p9_d3 vdd vss kt_window_gen_slow
Xpg4 p9_d3 p9_d4 vdd vss kt_window_gen_slow
Xpg5 p9_d1 p9_d4 edge_n vdd vss kt_window_gen_nand2
Xpg6 edge_n awake_late count_rst vdd vss kt_window_gen_nand2
Xpg7 count_rst count_rstb vdd vss kt_window_gen_inv

* Dead line: three reference edges with no P9 edge between them. A line that slips one cycle
* leaves a gap of under two periods, so it never reads as dead.
Xfc1 vdd ckr count_rst count_rstb count1 vdd vss kt_window_gen_dff
Xfc2 count1 ckr count_rst count_rstb count2 vdd vss kt_window_gen_dff
Xfc3 count2 ckr count_rst count_rstb dead vdd vss kt_window_gen_dff

* A line that comes back to life still reads as slow until the first mon0 sample after its
* first P9 edge, so the controller never sees a flag-free gap between dead and a real sample.
* The window flops keep sampling while the line is dead, so that sample is a fresh one.
Xdb dead dead_b vdd vss kt_window_gen_inv
Xfr vdd ck dead dead_b revived vdd vss kt_window_gen_dff
Xds1 revived clear slow_hold_b slow_hold vdd vss kt_window_gen_nor3
Xds2 dead slow_hold slow_hold_b vdd vss kt_window_gen_nor2

* P9 seen since standby or a dead line. The range-low flag waits for it, so that a line that
* has not yet proved dead or alive shows no flag.
Xal1 edge_n edge vdd vss kt_window_gen_inv
Xal2 clear dead alive_b alive vdd vss kt_window_gen_nor3
Xal3 edge alive alive_b vdd vss kt_window_gen_nor2

* two valid reference samples for the range flags
Xfr1 vdd ckr clear_late awake_late range1 vdd vss kt_window_gen_dff
Xfr2 range1 ckr clear_late awake_late range_valid vdd vss kt_window_gen_dff

* gated flags, slow means over or dead
Xun under_q under_before valid_q under_vn vdd vss kt_window_gen_nand3
Xov over_q valid_q over_vn vdd vss kt_window_gen_nand2
Xsl over_vn slow_hold_b slow vdd vss kt_window_gen_nand2
Xslb slow slow_b vdd vss kt_window_gen_inv

* flag outputs, window or range
* A dead line reads as slow only, whatever the low range flag says.
Xou1 low_q alive low_qb vdd vss kt_window_gen_nand2
Xou2 under_vn low_qb under_any vdd vss kt_window_gen_nand2
Xou3 under_any slow_hold_b range_valid vunder_n vdd vss kt_window_gen_nand3
Xou4 vunder_n vunder vdd vss kt_window_gen_drv
Xoo1 slow high_q over_none vdd vss kt_window_gen_nor2
Xoo2 over_none over_any vdd vss kt_window_gen_inv
Xoo3 over_any range_valid vover_n vdd vss kt_window_gen_nand2
Xoo4 vover_n vover vdd vss kt_window_gen_drv

* recovery enables, off while the preset is closed
Xsk1 under_vn slow_hold preset_on sink_on vdd vss kt_window_gen_nor3
Xsk2 sink_on sink_off vdd vss kt_window_gen_inv
Xsr1 slow_b preset_on source_on vdd vss kt_window_gen_nor2
Xsr2 source_on source_off vdd vss kt_window_gen_inv

* ib_win termination, two long units
Xbd1 ib_win ib_win vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbd2 ib_win ib_win vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* standby clamp, minimum
Xbsb ib_win standby vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sink from vctrl while under
* gate switch and clamp, minimum
Xgsn ib_win sink_on gate_sink vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xgsp ib_win sink_off gate_sink vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgsc gate_sink sink_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* one unit, half of ib_win
Xsk sink_d gate_sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* series switch, long for low leakage
Xsks vctrl sink_on sink_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* source into vctrl while over
* gate switch and clamp, minimum
Xgrn ib_win source_on gate_source vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xgrp ib_win source_off gate_source vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgrc gate_source source_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* one unit, half of ib_win
Xrn mirror_p gate_source vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos mirror, long for matching
Xrpd mirror_p mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrpo source_d mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* idle clamp, minimum
Xrpc mirror_p source_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series switch, long for low leakage
Xrps vctrl source_off source_d vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Range references, vdd times 14/20 and 5/20. They follow vdd, so they are set to trip at
* or outside 0.5 V and 1.2 V over 1.71 to 1.89 V rather than exactly at them.
* divider switch, wide for a small drop
Xdsw div_top standby vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20 equal segments, about 5 uA in all
XR1 div_top div19 vss sky130_fd_pr__res_high_po_0p35 l=20
XR2 div19 div18 vss sky130_fd_pr__res_high_po_0p35 l=20
XR3 div18 div17 vss sky130_fd_pr__res_high_po_0p35 l=20
XR4 div17 div16 vss sky130_fd_pr__res_high_po_0p35 l=20
XR5 div16 div15 vss sky130_fd_pr__res_high_po_0p35 l=20
XR6 div15 ref_high vss sky130_fd_pr__res_high_po_0p35 l=20
XR7 ref_high div13 vss sky130_fd_pr__res_high_po_0p35 l=20
XR8 div13 div12 vss sky130_fd_pr__res_high_po_0p35 l=20
XR9 div12 div11 vss sky130_fd_pr__res_high_po_0p35 l=20
XR10 div11 div10 vss sky130_fd_pr__res_high_po_0p35 l=20
XR11 div10 div9 vss sky130_fd_pr__res_high_po_0p35 l=20
XR12 div9 div8 vss sky130_fd_pr__res_high_po_0p35 l=20
XR13 div8 div7 vss sky130_fd_pr__res_high_po_0p35 l=20
XR14 div7 div6 vss sky130_fd_pr__res_high_po_0p35 l=20
XR15 div6 ref_low vss sky130_fd_pr__res_high_po_0p35 l=20
XR16 ref_low div4 vss sky130_fd_pr__res_high_po_0p35 l=20
XR17 div4 div3 vss sky130_fd_pr__res_high_po_0p35 l=20
XR18 div3 div2 vss sky130_fd_pr__res_high_po_0p35 l=20
XR19 div2 div1 vss sky130_fd_pr__res_high_po_0p35 l=20
XR20 div1 vss vss sky130_fd_pr__res_high_po_0p35 l=20

* pmos bias for the low comparator
* half unit, 2.5 uA
Xpbn pbias ib_win vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pmos unit, 2.5 uA
Xpbd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* standby clamp, minimum
Xpbc pbias awake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vctrl above ref_high, nmos pair
* half unit tail
Xht high_tail ib_win vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair, long for offset
Xh1 high_m vctrl high_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xh2 high_o ref_high high_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror load
Xh3 high_m high_m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xh4 high_o high_m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second stage, twice the mirror against 2.5 uA
Xh5 high_s high_o vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xh6 high_s ib_win vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Standby clamps, minimum. They park the comparator on the no-flag side, so that it stays
* there while the bias restarts and moves only once its pair carries current.
Xh7 high_o standby vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xh8 high_s awake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xh9 high_s high vdd vss kt_window_gen_inv

* vctrl below ref_low, pmos pair
* pmos unit tail
Xlt low_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair, long for offset
Xl1 low_m vctrl low_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xl2 low_o ref_low low_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror load
Xl3 low_m low_m vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl4 low_o low_m vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second stage, twice the mirror against 2.5 uA
Xl5 low_s low_o vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl6 low_s pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* standby clamps, minimum, on the no-flag side
Xl7 low_o awake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl8 low_s standby vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xl9 low_s low_b vdd vss kt_window_gen_inv
Xl10 low_b low vdd vss kt_window_gen_inv

* range flags, sampled on the reference so that a dead line still updates them
Xfh high ckr clear_late awake_late high_q vdd vss kt_window_gen_dff
Xfl low ckr clear_late awake_late low_q vdd vss kt_window_gen_dff

* preset switch
* 1.5 kOhm at ss_hot mid-rail
Xpsn vctrl preset_on v_preset vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xpsp vctrl preset_off v_preset vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends kt_window_gen

* kt_output_buffer: tapered inverter chain from clk600 to four lane drivers
.subckt kt_output_buffer clk600 lane0 lane1 lane2 lane3 vdd vss

* Four inversions keep each lane high while clk600 is high. The stages taper by about 2 to
* 3.5, and the pull-ups are sized so that the chain delays both edges alike.

* first stage
* rise matched to fall
Xin_p0 stage1_b clk600 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
* light load on the combiner
Xin_n0 stage1_b clk600 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* second stage
* rise matched to fall
Xmid_p0 stage2 stage1_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
* rise matched to fall
Xmid_p1 stage2 stage1_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
* taper of about 2.5
Xmid_n0 stage2 stage1_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* taper of about 2.5
Xmid_n1 stage2 stage1_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* predriver for the four lanes
* rise matched to fall
Xpre_p0 drive_b stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
* rise matched to fall
Xpre_p1 drive_b stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
* rise matched to fall
Xpre_p2 drive_b stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
* rise matched to fall
Xpre_p3 drive_b stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
* drives four lane driver inputs
Xpre_n0 drive_b stage2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* drives four lane driver inputs
Xpre_n1 drive_b stage2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* lane 0 driver
* rise matched to fall
Xlane0_p0 lane0 drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* rise matched to fall
Xlane0_p1 lane0 drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* rise matched to fall
Xlane0_p2 lane0 drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* rise matched to fall
Xlane0_p3 lane0 drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* clkbuf_4 input and 50 fF route
Xlane0_n0 lane0 drive_b vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
* clkbuf_4 input and 50 fF route
Xlane0_n1 lane0 drive_b vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08

* lane 1 driver
* rise matched to fall
Xlane1_p0 lane1 drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* rise matched to fall
Xlane1_p1 lane1 drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* rise matched to fall
Xlane1_p2 lane1 drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* rise matched to fall
Xlane1_p3 lane1 drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* clkbuf_4 input and 50 fF route
Xlane1_n0 lane1 drive_b vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
* clkbuf_4 input and 50 fF route
Xlane1_n1 lane1 drive_b vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08

* lane 2 driver
* rise matched to fall
Xlane2_p0 lane2 drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* rise matched to fall
Xlane2_p1 lane2 drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* rise matched to fall
Xlane2_p2 lane2 drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* rise matched to fall
Xlane2_p3 lane2 drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* clkbuf_4 input and 50 fF route
Xlane2_n0 lane2 drive_b vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
* clkbuf_4 input and 50 fF route
Xlane2_n1 lane2 drive_b vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08

* lane 3 driver
* rise matched to fall
Xlane3_p0 lane3 drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* rise matched to fall
Xlane3_p1 lane3 drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* rise matched to fall
Xlane3_p2 lane3 drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* rise matched to fall
Xlane3_p3 lane3 drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* clkbuf_4 input and 50 fF route
Xlane3_n0 lane3 drive_b vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
* clkbuf_4 input and 50 fF route
Xlane3_n1 lane3 drive_b vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08

* short runs between the first stages
cwire_stage1 stage1_b vss 3f
cwire_stage2 stage2 vss 5f
* spine from the predriver to the four lane drivers
cwire_spine drive_b vss 15f
.ends kt_output_buffer

* kt_delay_cell: two current-starved stages with band load, tap, monitor and half-delay pulse
.subckt kt_delay_cell in out tap mon pulse_b vbn vbp b0 b1 b2 vdd vss

* stage 1
* starving pmos, wide for matching
Xs1ps s1p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.3 ad=16.24 as=16.24 pd=112.58 ps=112.58
* starving nmos, wide for matching, gate from the bias mirror
Xs1ns s1n vbn vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
* pmos switch, wide for equal rise and fall
Xs1pi s1 in s1p vdd sky130_fd_pr__pfet_01v8 w=23.3 l=0.3 ad=6.757 as=6.757 pd=47.18 ps=47.18
* nmos switch, well above the starving current
Xs1ni s1 in s1n vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 ad=1.015 as=1.015 pd=7.58 ps=7.58
* fixed load, sets the band ratio
Xs1cf s1 vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
* b0 band load, one unit
Xs1cb0 s1 s1b0 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44
* b0 switch, scaled with its load
Xs1wb0 s1b0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* b1 band load, two units
Xs1cb1 s1 s1b1 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=7.03
* b1 switch, scaled with its load
Xs1wb1 s1b1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* b2 band load, four units
Xs1cb2 s1 s1b2 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=14.21
* b2 switch, scaled with its load
Xs1wb2 s1b2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 2
* starving pmos, wide for matching
Xs2ps s2p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.3 ad=16.24 as=16.24 pd=112.58 ps=112.58
* starving nmos, wide for matching, gate from the bias mirror
Xs2ns s2n vbn vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
* pmos switch, wide for equal rise and fall
Xs2pi s2 s1 s2p vdd sky130_fd_pr__pfet_01v8 w=23.3 l=0.3 ad=6.757 as=6.757 pd=47.18 ps=47.18
* nmos switch, well above the starving current
Xs2ni s2 s1 s2n vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 ad=1.015 as=1.015 pd=7.58 ps=7.58
* fixed load, sets the band ratio
Xs2cf s2 vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
* b0 band load, one unit
Xs2cb0 s2 s2b0 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44
* b0 switch, scaled with its load
Xs2wb0 s2b0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* b1 band load, two units
Xs2cb1 s2 s2b1 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=7.03
* b1 switch, scaled with its load
Xs2wb1 s2b1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* b2 band load, four units
Xs2cb2 s2 s2b2 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=14.21
* b2 switch, scaled with its load
Xs2wb2 s2b2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* restore, small first inverter on the slow edge
Xr1n s2b s2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xr1p s2b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* restore, drives the next cell and both buffers
Xr2n out s2b vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xr2p out s2b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* pulse, stage 1 restored twice, small
Xq1n s1b s1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xq1p s1b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xq2n s1r s1b vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xq2p s1r s1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
* pulse nand, drives one combiner input
Xgna pulse_b in gm vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xgnb gm s1r vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xgpa pulse_b in vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xgpb pulse_b s1r vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* tap buffer, sized for 20 fF
Xt1n tapb out vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xt1p tapb out vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xt2n tap tapb vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xt2p tap tapb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

* monitor buffer, same as the tap buffer
Xm1n monb out vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xm1p monb out vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xm2n mon monb vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xm2p mon monb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* monitor stub to the cell edge, estimated
Cwire_mon_stub mon vss 3f
.ends kt_delay_cell

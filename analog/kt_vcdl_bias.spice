* kt_vcdl_bias: vbp from an nmos replica of the starving device at vctrl
.subckt kt_vcdl_bias vctrl standby vbp vdd vss

* standby inverter, small
Xin run standby vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xip run standby vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* replica, a quarter of the cell's starving nmos
Xrn rd vctrl vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 ad=1.015 as=1.015 pd=7.58 ps=7.58
* run switch, wide for a small drop
Xrs vbp run rd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* diode, sized for equal rise and fall
Xrp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.3 ad=3.045 as=3.045 pd=21.58 ps=21.58
* standby pull-up, small
Xpu vbp run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Twenty pmos gates kick vbp at every edge, so it is held to vdd by about 1.8 pF.
Xcd vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends kt_vcdl_bias

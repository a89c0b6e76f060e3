* kt_input_buffer: two-stage gated reference receiver, ref_buf held low in standby
.subckt kt_input_buffer ref_in standby ref_buf vdd vss

* ---- standby inverter: stby_b high while active ----
* minimum inverter, static control only
xsip stby_b standby vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter, static control only
xsin stby_b standby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- stage 1: NAND2 of ref_in and stby_b, n1 held high in standby ----
* pull-up from ref_in, sized with stage 2 for equal delays
xn1p n1 ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
* gate pull-up, holds n1 high in standby
xn1ps n1 stby_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pull-down from ref_in, next to the output
xn1n n1 ref_in x1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* series gate device, cuts the pull-down in standby
xn1ns x1 stby_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* ---- stage 2: inverter driving cell 0 ----
* pull-up for sub-100 ps rise into 10 fF
xn2p ref_buf n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* pull-down for sub-100 ps fall into 10 fF
xn2n ref_buf n1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
.ends kt_input_buffer

* kt_input_buffer: gated reference receiver whose last two stages copy a delay cell's restore
.subckt kt_input_buffer ref_in standby ref_buf vdd vss

* standby inverter, stby_b high while active
* minimum inverter, static control only
xsip stby_b standby vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter, static control only
xsin stby_b standby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate, n1 held high in standby
* pull-up from ref_in, twice the nmos for a balanced edge
xn1p n1 ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* gate pull-up, holds n1 high in standby
xn1ps n1 stby_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pull-down from ref_in, next to the output, doubled for the stack
xn1n n1 ref_in x1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* series gate device, cuts the pull-down in standby
xn1ns x1 stby_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* polarity stage, small
xn2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The last two stages are the delay cell's restore pair, so that cell 0 sees the same input
* edge into its 75 fF as every later cell sees from its neighbour.
* restore copy, first inverter
xn3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xn3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* restore copy, drives cell 0
xn4p ref_buf n3 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn4n ref_buf n3 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
.ends kt_input_buffer

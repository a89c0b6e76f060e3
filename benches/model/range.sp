* kuntap range comparators of kt_window_gen, vctrl swept at DC
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vzero zero 0 0
vrange vctrl 0 0
.csparam vdd_v = {vdd}
Xbias 0 ib_pd ib_win v_preset vdd 0 kt_bias
Xdiode_pd ib_pd ib_pd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xwindow zero zero zero zero zero zero zero zero zero zero zero vctrl v_preset 0 ib_win 0 under over pwin
+ vdd 0 kt_window_gen

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
dc vrange 0 $&vdd_v 0.01
wrdata range.dat v(xwindow.high) v(xwindow.low)
quit
.endc
.end

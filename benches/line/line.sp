* kuntap open delay line, one line stepped through a schedule of band codes and vctrl values
.include header.spice
.include cells.spice
.include kit_cells.spice

* schedule: supply, tstop, the vctrl sources rel and abs, and the band pins band0 to band2
.include schedule.spice

vdd vdd 0 {supply}

* 75 MHz reference through a kit clock buffer
vref ref_src 0 pulse(0 {supply} 1n 100p 100p 6.5666667n 13.3333333n)
Xref_buffer ref_src 0 0 vdd vdd ref_in sky130_fd_sc_hd__clkbuf_2

* v_preset with its receiving diodes, so a point can be given as an offset from it
Xbias 0 ib_pd ib_win v_preset vdd 0 kt_bias
Xdiode_pd ib_pd ib_pd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdiode_win ib_win ib_win 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vctrl = rel * v_preset + abs, both stepped by the schedule
bvctrl vctrl 0 v = v(rel) * v(v_preset) + v(abs)

Xvcdl_bias vctrl 0 vbp vbn vdd 0 kt_vcdl_bias
Xreceiver ref_in 0 ref_buf vdd 0 kt_input_buffer
Xline ref_buf vbn vbp band0 band1 band2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 mon8 mon9 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 vdd 0 kt_delay_line

* tap routes
cload_tap0 tap0 0 20f
cload_tap1 tap1 0 20f
cload_tap2 tap2 0 20f
cload_tap3 tap3 0 20f
cload_tap4 tap4 0 20f
cload_tap5 tap5 0 20f
cload_tap6 tap6 0 20f
cload_tap7 tap7 0 20f

* tmax 100p: against 33p it moves D by 16 to 35 ps of 21 ns and halves the time points
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* enough digits to keep apart the steps taken at a band change
option numdgt=15
save v(mon0) v(mon2) v(mon4) v(mon6) v(mon8) v(vctrl) v(v_preset)
tran 100p $&tstop 0 100p
wrdata line.dat v(mon0) v(mon2) v(mon4) v(mon6) v(mon8) v(vctrl) v(v_preset)
quit
.endc
.end

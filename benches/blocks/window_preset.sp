* window_preset: kt_window_gen, kt_bias and the loop capacitor, preset closed, line at 0.85 T
.include header.spice
.include ../../analog/kt_bias.spice
.include ../../analog/kt_window_gen.spice
.options method=trap

.param tref=13.333n t0=2n tedge=100p

vdd vdd 0 {vdd}
vbench vdd_b 0 {vdd}
vstb standby 0 0

.subckt drv in out vdd
xn1 mid in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends drv

* Tap i of a line of delay x*T: the reference delayed by x*i*T/8, started within its first
* period so that the line is full from the first edge. x=0 gives a dead line.
.subckt line ref mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 mon8 mon9 vdd x=1
.param h={tref/2-tedge}
vr sr 0 pulse(0 {vdd} {t0} {tedge} {tedge} {h} {tref})
vs0 s0 0 pulse(0 {vdd*(x>0)} {t0} {tedge} {tedge} {h} {tref})
vs1 s1 0 pulse(0 {vdd*(x>0)} {t0+x*tref*1/8-floor(x*1/8)*tref} {tedge} {tedge} {h} {tref})
vs2 s2 0 pulse(0 {vdd*(x>0)} {t0+x*tref*2/8-floor(x*2/8)*tref} {tedge} {tedge} {h} {tref})
vs3 s3 0 pulse(0 {vdd*(x>0)} {t0+x*tref*3/8-floor(x*3/8)*tref} {tedge} {tedge} {h} {tref})
vs4 s4 0 pulse(0 {vdd*(x>0)} {t0+x*tref*4/8-floor(x*4/8)*tref} {tedge} {tedge} {h} {tref})
vs5 s5 0 pulse(0 {vdd*(x>0)} {t0+x*tref*5/8-floor(x*5/8)*tref} {tedge} {tedge} {h} {tref})
vs6 s6 0 pulse(0 {vdd*(x>0)} {t0+x*tref*6/8-floor(x*6/8)*tref} {tedge} {tedge} {h} {tref})
vs7 s7 0 pulse(0 {vdd*(x>0)} {t0+x*tref*7/8-floor(x*7/8)*tref} {tedge} {tedge} {h} {tref})
vs8 s8 0 pulse(0 {vdd*(x>0)} {t0+x*tref*8/8-floor(x*8/8)*tref} {tedge} {tedge} {h} {tref})
vs9 s9 0 pulse(0 {vdd*(x>0)} {t0+x*tref*9/8-floor(x*9/8)*tref} {tedge} {tedge} {h} {tref})
xdr sr ref vdd drv
xd0 s0 mon0 vdd drv
xd1 s1 mon1 vdd drv
xd2 s2 mon2 vdd drv
xd3 s3 mon3 vdd drv
xd4 s4 mon4 vdd drv
xd5 s5 mon5 vdd drv
xd6 s6 mon6 vdd drv
xd7 s7 mon7 vdd drv
xd8 s8 mon8 vdd drv
xd9 s9 mon9 vdd drv
.ends line

* One window generator with its own bias and the loop capacitor of kt_top. The operating
* point starts vctrl at v_preset, and vctrl is then left to the block.
.subckt case vdd vdd_b standby preset_level=1 x=0.85
xline ref m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 vdd_b line x={x}
xbias standby ib_pd ib_win v_preset vdd 0 kt_bias
xdiode ib_pd ib_pd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpre preset 0 {preset_level*vdd}
xwin m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 ref vctrl v_preset preset ib_win standby vunder vover pwin vdd 0
+ kt_window_gen
* loop capacitor as in kt_top
xcloop_1 vctrl 0 0 sky130_fd_pr__cap_var_lvt w=10 l=10
xcloop_2 vctrl 0 0 sky130_fd_pr__cap_var_lvt w=10 l=10
xcloop_3 vctrl 0 0 sky130_fd_pr__cap_var_lvt w=10 l=10
xcloop_4 vctrl 0 0 sky130_fd_pr__cap_var_lvt w=10 l=10
xcloop_5 vctrl 0 0 sky130_fd_pr__cap_var_lvt w=10 l=10
xcloop_6 vctrl 0 0 sky130_fd_pr__cap_var_lvt w=10 l=10
xcloop_7 vctrl 0 0 sky130_fd_pr__cap_var_lvt w=10 l=10
xcloop_8 vctrl 0 0 sky130_fd_pr__cap_var_lvt w=10 l=10
xcloop_9 vctrl 0 0 sky130_fd_pr__cap_var_lvt w=10 l=10
xcloop_10 vctrl 0 0 sky130_fd_pr__cap_var_lvt w=10 l=10
xcloop_11 vctrl 0 0 sky130_fd_pr__cap_var_lvt w=10 l=10
xcloop_12 vctrl 0 0 sky130_fd_pr__cap_var_lvt w=10 l=10
xcloop_13 vctrl 0 0 sky130_fd_pr__cap_var_lvt w=10 l=10
xcloop_14 vctrl 0 0 sky130_fd_pr__cap_var_lvt w=10 l=10
xcloop_15 vctrl 0 0 sky130_fd_pr__cap_var_lvt w=10 l=10
xcloop_16 vctrl 0 0 sky130_fd_pr__cap_var_lvt w=10 l=10
xcloop_17 vctrl 0 0 sky130_fd_pr__cap_var_lvt w=10 l=10
cwire_vctrl vctrl 0 60f
cload_u vunder 0 20f
cload_o vover 0 20f
.ends case

* preset closed, and open as the control that shows the recovery current
xclosed vdd vdd_b standby case preset_level=1
xopen vdd vdd_b standby case preset_level=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xclosed.vctrl) v(xclosed.v_preset) v(xclosed.vunder) v(xclosed.vover)
+ v(xopen.vctrl) v(xopen.v_preset) v(xopen.vunder) v(xopen.vover)
let tstop = 2e-9 + 40*13.333e-9
let tstep = 13.333e-9/50
tran $&tstep $&tstop
wrdata window_preset.dat v(xclosed.vctrl) v(xclosed.v_preset) v(xclosed.vunder) v(xclosed.vover)
+ v(xopen.vctrl) v(xopen.v_preset) v(xopen.vunder) v(xopen.vover)
quit
.endc
.end

* kt_vcdl_bias: degenerated V-to-I stage on vctrl, mirrored to vbp and vbn for the starving devices
.subckt kt_vcdl_bias vctrl standby vbp vbn vdd vss

* standby inverter, small
Xin run standby vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xip run standby vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* V-to-I stage, about 54 uA at the lock point
* The replica in kt_bias that sets v_preset repeats these units, so keep the two alike.
* two units of the cell's starving nmos, for a like threshold
Xvi1 vd vctrl vs vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xvi2 vd vctrl vs vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
* degeneration, about 1.8 kOhm, 0.1 V at the lock point
Xvr vs vss vss sky130_fd_pr__res_high_po_1p41 l=6.5
* run switch, wide for a small drop
Xrs vbp run vd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos diode, a 5.33 mirror into the cell's starving pmos
Xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.3 ad=3.045 as=3.045 pd=21.58 ps=21.58
* standby pull-up, small
Xpu vbp run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half-current copy into the nmos diode, an 8 mirror into the cell's starving nmos
* Rise and fall stay alike because the pmos gets a third more current, as before.
Xpc vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.3 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
Xnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.3 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
* standby pull-down, small
Xnp vbn standby vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Twenty gates kick each rail at every edge, so vbp is held to vdd by about 1.8 pF and vbn to
* vss by about 0.8 pF.
Xcd vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcn vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends kt_vcdl_bias

* kt_vcdl_bias: degenerated V-to-I stage on vctrl, mirrored to vbp and vbn for the starving devices
.subckt kt_vcdl_bias vctrl standby vbp vbn vdd vss

* standby entry order
* The bias is cut only once standby has been high for the RC time of hold (69 ns at ff_cold,
* 130 ns at ss_cold), so that the edges already in the line leave it before their starving
* devices turn off. Leaving standby is not delayed, because run follows standby through the nand.
* fast recharge of hold on exit
Xhp hold standby vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* discharge switch, wide enough that the resistor sets the time
Xhn hold standby hr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 50 kOhm of high_po
Xhr hr vss vss sky130_fd_pr__res_high_po_0p35 l=55
* about 1.25 pF
Xhc hold vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* long devices, small crowbar current on the slow ramp of hold
Xlp late hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xln late hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* run = nand(standby, late), low only once both are high
Xrp1 run standby vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xrp2 run late vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xrn1 run standby rx vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xrn2 rx late vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* cut, high while the bias is off, for the vbn pull-down
Xcn cut run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp cut run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* V-to-I stage, about 410 uA at the lock point and 432 uA at v_preset
* The stage is eight times the first one, with the same current density, so the transfer to the
* cells is unchanged while the flicker of every device falls with its gate area. The replica in
* kt_bias that sets v_preset repeats these units, so keep the two alike.
* sixteen units of the cell's starving nmos, for a like threshold
Xvi1 vd vctrl vs vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xvi2 vd vctrl vs vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xvi3 vd vctrl vs vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xvi4 vd vctrl vs vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xvi5 vd vctrl vs vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xvi6 vd vctrl vs vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xvi7 vd vctrl vs vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xvi8 vd vctrl vs vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xvi9 vd vctrl vs vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xvi10 vd vctrl vs vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xvi11 vd vctrl vs vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xvi12 vd vctrl vs vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xvi13 vd vctrl vs vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xvi14 vd vctrl vs vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xvi15 vd vctrl vs vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xvi16 vd vctrl vs vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
* degeneration, eight 1.8 kOhm units in parallel, 0.1 V at the lock point
Xvr1 vs vss vss sky130_fd_pr__res_high_po_1p41 l=6.5
Xvr2 vs vss vss sky130_fd_pr__res_high_po_1p41 l=6.5
Xvr3 vs vss vss sky130_fd_pr__res_high_po_1p41 l=6.5
Xvr4 vs vss vss sky130_fd_pr__res_high_po_1p41 l=6.5
Xvr5 vs vss vss sky130_fd_pr__res_high_po_1p41 l=6.5
Xvr6 vs vss vss sky130_fd_pr__res_high_po_1p41 l=6.5
Xvr7 vs vss vss sky130_fd_pr__res_high_po_1p41 l=6.5
Xvr8 vs vss vss sky130_fd_pr__res_high_po_1p41 l=6.5
* run switch, wide for a small drop at eight times the current
Xrs vbp run vd vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* pmos diode, eight units of 10.5 um, a 0.67 mirror into each cell's starving pmos
Xpd1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.3 ad=3.045 as=3.045 pd=21.58 ps=21.58
Xpd2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.3 ad=3.045 as=3.045 pd=21.58 ps=21.58
Xpd3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.3 ad=3.045 as=3.045 pd=21.58 ps=21.58
Xpd4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.3 ad=3.045 as=3.045 pd=21.58 ps=21.58
Xpd5 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.3 ad=3.045 as=3.045 pd=21.58 ps=21.58
Xpd6 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.3 ad=3.045 as=3.045 pd=21.58 ps=21.58
Xpd7 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.3 ad=3.045 as=3.045 pd=21.58 ps=21.58
Xpd8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.3 ad=3.045 as=3.045 pd=21.58 ps=21.58
* standby pull-up, small
Xpu vbp run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* copy into the nmos diode, 5.25 um units so that it matches the first stage's copy
* The nmos diode's flicker was the largest share of the old stage, so this branch is scaled by
* sixteen and carries the full stage current. Rise and fall stay alike because the pmos gets a
* third more current, as before.
Xpc1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.3 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
Xpc2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.3 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
Xpc3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.3 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
Xpc4 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.3 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
Xpc5 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.3 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
Xpc6 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.3 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
Xpc7 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.3 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
Xpc8 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.3 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
Xpc9 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.3 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
Xpc10 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.3 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
Xpc11 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.3 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
Xpc12 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.3 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
Xpc13 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.3 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
Xpc14 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.3 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
Xpc15 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.3 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
Xpc16 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.3 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
* nmos diode, sixteen units of 1.75 um, a 0.5 mirror into each cell's starving nmos
* The narrow units carry about a quarter more current per width than the cell's 14 um device,
* so they stay at 1.75 um: wider units shift the nmos current by up to 22 %.
Xnd1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.3 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xnd2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.3 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xnd3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.3 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xnd4 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.3 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xnd5 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.3 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xnd6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.3 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xnd7 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.3 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xnd8 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.3 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xnd9 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.3 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xnd10 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.3 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xnd11 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.3 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xnd12 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.3 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xnd13 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.3 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xnd14 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.3 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xnd15 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.3 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xnd16 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.3 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
* standby pull-down, small
Xnp vbn cut vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rail capacitors, 1.8 pF units
* The wide diodes alone would pass the stage's white noise up to about 150 MHz, and the cells fold
* it into the loop's band. Six units on vbp and eight on vbn bring the settling after a vctrl step
* back to about half that of the first stage, which also holds both rails against the kicks of
* the twenty gates at every edge.
Xcd1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcd2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcd3 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcd4 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcd5 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcd6 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcn1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcn2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcn3 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcn4 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcn5 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcn6 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcn7 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcn8 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends kt_vcdl_bias

* kt_bias: beta-multiplier current reference with start-up, two 10 uA sources and the v_preset replica
.subckt kt_bias standby ib_pd ib_win v_preset vdd vss

* ---- standby inverter: stby_b high while active ----
* minimum inverter, static control only
xinvp stby_b standby vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum inverter, static control only
xinvn stby_b standby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- beta multiplier core: I = f(R, K=4), about 10 uA a branch ----
* PMOS mirror, one unit per branch; long for matching and low Vds sensitivity
* mirror into the NMOS diode branch
xmp1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* PMOS diode of the mirror
xmp2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* NMOS diode, unit device (K = 1)
xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* degenerated NMOS, four units (K = 4), source on the resistor
xmn2a vp vn nr vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* degenerated NMOS, unit 2 of 4
xmn2b vp vn nr vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* degenerated NMOS, unit 3 of 4
xmn2c vp vn nr vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* degenerated NMOS, unit 4 of 4
xmn2d vp vn nr vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* core resistor: sets 10 uA at tt; a longer one gives less
xrb nr vss vss sky130_fd_pr__res_high_po_0p35 l=7.6

* ---- outputs: PMOS mirror units equal to xmp2, 10 uA each ----
* output source for the phase comparator and pump
xmpo1 ib_pd vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* output source for the window generator
xmpo2 ib_win vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- standby: vp to vdd, vn to vss, start-up held off ----
* turns the PMOS mirror off in standby
xmsp vp stby_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* turns the NMOS side off in standby
xmsn vn standby vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- start-up: su high while vn is low, pulls vp down ----
* weak pull-up, off in standby; long for sub-uA current
xsup su standby sx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak pull-up, second series half
xsup2 sx standby vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* releases start-up once the core conducts
xsuk su vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds su low in standby
xsus su standby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* start-up injection into the PMOS diode node
xsui vp su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- v_preset: replica of the line's V-to-I stage at 108 uA ----
* A quarter of the stage of kt_vcdl_bias (four of its sixteen nmos units, two of its eight
* resistor units) at a quarter of its 432 uA nominal current, so the line's starving current at
* v_preset is the band's nominal.
* The source is then about R/2 + 1/gm, near 1.5 kOhm at tt.
* reference, 108 uA, near eleven times xmp2 at half its length and trimmed in width
* At l=2 this mirror would load vp with about 3 pF and slow the restart past 250 ns, so it runs
* at l=1 for a quarter of that gate.
xmpr1 v_preset vp vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmpr2 v_preset vp vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
* replica nmos, the unit of the V-to-I stage
xmrn1 v_preset v_preset nrp vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmrn2 v_preset v_preset nrp vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmrn3 v_preset v_preset nrp vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmrn4 v_preset v_preset nrp vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
* replica degeneration, the unit of the V-to-I stage
xrrp1 nrp vss vss sky130_fd_pr__res_high_po_1p41 l=6.5
xrrp2 nrp vss vss sky130_fd_pr__res_high_po_1p41 l=6.5
* pulls v_preset to vss in standby
xmdn v_preset standby vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kt_bias

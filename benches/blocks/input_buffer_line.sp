* input_buffer_line: kt_input_buffer into a band 2 line, input edge and cell 0 delay against cell 1
.include header.spice
.include ../../analog/kt_input_buffer.spice
.include ../../analog/kt_delay_cell.spice
.include ../../analog/kt_vcdl_bias.spice
.include ../../analog/kt_delay_line.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.options method=trap

.param tref=13.333n

* the macro on vdd, the bench clock buffer on vddb
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vctl vctrl 0 0.85
vstb standby 0 0
vb0 b0 0 0
vb1 b1 0 {vdd}
vb2 b2 0 0

* 75 MHz reference through a kit clock buffer, as in the loop bench
vref ref_src 0 pulse(0 {vdd} 2n 100p 100p {tref/2-100p} {tref})
xrefbuf ref_src 0 0 vddb vddb ref_in sky130_fd_sc_hd__clkbuf_2

xreceiver ref_in standby ref_buf vdd 0 kt_input_buffer
cwire_ref_buf ref_buf 0 5f
xbias vctrl standby vbp vdd 0 kt_vcdl_bias
xline ref_buf vctrl vbp b0 b1 b2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 mon8 mon9 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 vdd 0
+ kt_delay_line
ctap0 tap0 0 20f
ctap1 tap1 0 20f
ctap2 tap2 0 20f
ctap3 tap3 0 20f
ctap4 tap4 0 20f
ctap5 tap5 0 20f
ctap6 tap6 0 20f
ctap7 tap7 0 20f

.control
set num_threads=1
save v(ref_in) v(ref_buf) v(xline.p0) v(xline.p1) v(xline.p2)
tran 5p 56n 0 5p
meas tran vsup_m max v(ref_in)
let vh = vsup_m/2
let vl = 0.1*vsup_m
let vu = 0.9*vsup_m
let nfail = 0

* third edge after the start, the band plates settled
foreach node ref_buf xline.p0 xline.p1
  let tr = -1
  let tf = -1
  meas tran tr trig v($node) val=$&vl rise=3 targ v($node) val=$&vu rise=3
  meas tran tf trig v($node) val=$&vu fall=3 targ v($node) val=$&vl fall=3
  let nfail = nfail + (tr lt 0) + (tf lt 0)
  let trp = tr*1e12
  let tfp = tf*1e12
  echo "edge $node: rise_ps = $&trp fall_ps = $&tfp"
end

* cell delays, from the cell input to its output at half supply
let d0r = -1
let d0f = -1
let d1r = -1
let d1f = -1
let d2r = -1
let d2f = -1
meas tran d0r trig v(ref_buf) val=$&vh rise=3 targ v(xline.p0) val=$&vh rise=3
meas tran d0f trig v(ref_buf) val=$&vh fall=3 targ v(xline.p0) val=$&vh fall=3
meas tran d1r trig v(xline.p0) val=$&vh rise=3 targ v(xline.p1) val=$&vh rise=3
meas tran d1f trig v(xline.p0) val=$&vh fall=3 targ v(xline.p1) val=$&vh fall=3
meas tran d2r trig v(xline.p1) val=$&vh rise=3 targ v(xline.p2) val=$&vh rise=3
meas tran d2f trig v(xline.p1) val=$&vh fall=3 targ v(xline.p2) val=$&vh fall=3
let nfail = nfail + (d0r lt 0) + (d0f lt 0) + (d1r lt 0) + (d1f lt 0) + (d2r lt 0) + (d2f lt 0)
let cell0_ps = (d0r + d0f)/2*1e12
let cell1_ps = (d1r + d1f)/2*1e12
let cell2_ps = (d2r + d2f)/2*1e12
let cell0_error_pct = 100*(cell0_ps/cell1_ps - 1)
echo "cell0_ps = $&cell0_ps"
echo "cell1_ps = $&cell1_ps"
echo "cell2_ps = $&cell2_ps"
echo "cell0_error_pct = $&cell0_error_pct"
let tpd = -1
meas tran tpd trig v(ref_in) val=$&vh rise=3 targ v(ref_buf) val=$&vh rise=3
let tpd_ps = tpd*1e12
echo "tpd_rise_ps = $&tpd_ps"
echo "meas_failures = $&nfail"
quit
.endc
.end

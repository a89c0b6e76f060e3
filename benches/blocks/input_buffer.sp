* input_buffer: kt_input_buffer, delay, edges, duty-cycle distortion, standby current
.include header.spice
.include ../../analog/kt_input_buffer.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.options method=trap
.csparam vdd_v={vdd}

* block supply (measured) and bench driver supply (not measured)
vvdd vdd 0 {vdd}
vdrv drv 0 {vdd}

* 75 MHz reference, 50 % duty, 100 ps edges, through the kit clock buffer
vref rraw 0 pulse(0 {vdd} 1n 100p 100p 6.5667n 13.3333n)
xcb rraw 0 0 drv drv ref_in sky130_fd_sc_hd__clkbuf_2

* standby: low until 90 ns, then high with ref_in still running
vstb sraw 0 pulse(0 {vdd} 90n 100p 100p 1u 2u)
xs1p s1 sraw drv drv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n s1 sraw 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2p standby s1 drv drv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n standby s1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

xib ref_in standby ref_buf vdd 0 kt_input_buffer

* load: one delay-cell input (5 fF) and its wire (5 fF)
ccell ref_buf 0 5f
cwire ref_buf 0 5f

.control
set num_threads=1
tran 2p 180n 0 5p
let vh = vdd_v/2
let vlo = 0.1*vdd_v
let vhi = 0.9*vdd_v
* cycles 4 and 5 of the reference, all edges settled
let tpr = -1
let tpf = -1
let trr = -1
let tff = -1
let tinh = -1
let touth = -1
let tper = -1
let ist = 1
let iact = 1
let vmax_st = -1
meas tran tpr trig v(ref_in) val=$&vh rise=4 targ v(ref_buf) val=$&vh rise=4
meas tran tpf trig v(ref_in) val=$&vh fall=4 targ v(ref_buf) val=$&vh fall=4
meas tran trr trig v(ref_buf) val=$&vlo rise=4 targ v(ref_buf) val=$&vhi rise=4
meas tran tff trig v(ref_buf) val=$&vhi fall=4 targ v(ref_buf) val=$&vlo fall=4
meas tran tinh trig v(ref_in) val=$&vh rise=4 targ v(ref_in) val=$&vh fall=4
meas tran touth trig v(ref_buf) val=$&vh rise=4 targ v(ref_buf) val=$&vh fall=4
meas tran tper trig v(ref_in) val=$&vh rise=4 targ v(ref_in) val=$&vh rise=5
meas tran iact avg i(vvdd) from=41n to=81n
meas tran ist avg i(vvdd) from=110n to=176.66n
meas tran vmax_st max v(ref_buf) from=95n to=180n
let nfail = 0
if tpr < 0
  let nfail = nfail + 1
end
if tpf < 0
  let nfail = nfail + 1
end
if trr < 0
  let nfail = nfail + 1
end
if tff < 0
  let nfail = nfail + 1
end
if tinh < 0
  let nfail = nfail + 1
end
if touth < 0
  let nfail = nfail + 1
end
if tper < 0
  let nfail = nfail + 1
end
if ist = 1
  let nfail = nfail + 1
end
if iact = 1
  let nfail = nfail + 1
end
if vmax_st < 0
  let nfail = nfail + 1
end
let tpd_rise_ps = tpr*1e12
let tpd_fall_ps = tpf*1e12
let rise_ps = trr*1e12
let fall_ps = tff*1e12
let dcd_ps = (touth - tinh)*1e12
let duty_in_pct = 100*tinh/tper
let duty_out_pct = 100*touth/tper
let i_active_ua = -iact*1e6
let i_standby_ua = -ist*1e6
let v_ref_buf_standby_max_v = vmax_st
echo "tpd_rise_ps = $&tpd_rise_ps"
echo "tpd_fall_ps = $&tpd_fall_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_in_pct = $&duty_in_pct"
echo "duty_out_pct = $&duty_out_pct"
echo "dcd_ps = $&dcd_ps"
echo "i_active_ua = $&i_active_ua"
echo "i_standby_ua = $&i_standby_ua"
echo "v_ref_buf_standby_max_v = $&v_ref_buf_standby_max_v"
echo "meas_failures = $&nfail"
.endc
.end

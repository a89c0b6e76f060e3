* bias: kt_bias, currents, v_preset, standby current, restart and power-up
.include header.spice
.include ../../analog/kt_bias.spice
.options method=trap
.csparam vdd_v={vdd}

* block supply (measured) and bench driver supply (not measured)
vvdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vdrv drv 0 {vdd}

* standby: high until 300 ns, then low, through two kit inverters
vstb sraw 0 pulse({vdd} 0 300n 1n 1n 10u 20u)
xd1p s1 sraw drv drv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n s1 sraw 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2p standby s1 drv drv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2n standby s1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

xb standby ib_pd ib_win v_preset vdd 0 kt_bias

* receiving diodes, as in the phase comparator and window generator
vipd ib_pd dpd 0
xdpd dpd dpd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
viwn ib_win dwn 0
xdwn dwn dwn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preset path: 2 kOhm switch into the 16 pF loop capacitor, closed throughout
rsw v_preset vctrl 2k
cloop vctrl 0 16p
* zero test current for the output resistance of v_preset
itst 0 v_preset dc 0

.control
set num_threads=1

* ---- active operating point ----
alter @vstb[pulse] = [ 0 0 300n 1n 1n 10u 20u ]
op
let ib_pd_ua = i(vipd)*1e6
let ib_win_ua = i(viwn)*1e6
let v_preset_v = v(v_preset)
let i_total_ua = -i(vvdd)*1e6
let i_replica_ua = abs(@m.xb.xmpr1.msky130_fd_pr__pfet_01v8[id] + @m.xb.xmpr2.msky130_fd_pr__pfet_01v8[id])*1e6
let i_core_ua = i_total_ua - i_replica_ua - ib_pd_ua - ib_win_ua
let p_active_mw = -i(vvdd)*v(vdd)*1e3
let p_replica_mw = i_replica_ua*v(vdd)*1e-3
let v_pin_pd_v = v(dpd)
echo "ib_pd_ua = $&ib_pd_ua"
echo "ib_win_ua = $&ib_win_ua"
echo "v_pin_pd_v = $&v_pin_pd_v"
echo "v_preset_v = $&v_preset_v"
echo "i_core_ua = $&i_core_ua"
echo "i_replica_ua = $&i_replica_ua"
echo "p_replica_mw = $&p_replica_mw"
echo "p_active_mw = $&p_active_mw"
tf v(v_preset) itst
let rout_preset_ohm = output_impedance_at_v(v_preset)
echo "rout_preset_ohm = $&rout_preset_ohm"

* ---- standby and restart: standby falls at 300 ns; times count from its
* 50 % crossing at the block ----
alter @vstb[pulse] = [ $&vdd_v 0 300n 1n 1n 10u 20u ]
* currents read on the receiving diodes: the ammeters carry trap ringing
save all @m.xdpd.msky130_fd_pr__nfet_01v8[id] @m.xdwn.msky130_fd_pr__nfet_01v8[id]
tran 0.5n 1.8u 0 1n
let idpd = @m.xdpd.msky130_fd_pr__nfet_01v8[id]
let idwn = @m.xdwn.msky130_fd_pr__nfet_01v8[id]
let i_standby_a = 1
meas tran i_standby_a avg i(vvdd) from=200n to=295n
let i_standby_ua = -i_standby_a*1e6
let np = length(time)
let ipd_fin = idpd[np-1]
let iwn_fin = idwn[np-1]
let vc_fin = v(vctrl)[np-1]
let epd = abs(idpd/ipd_fin - 1)
let ewn = abs(idwn/iwn_fin - 1)
let evc = abs(v(vctrl) - vc_fin)
let t_pd = -1
let t_wn = -1
let t_vc = -1
let t_rel = -1
let vh = vdd_v/2
meas tran t_rel when v(standby)=$&vh fall=1
let nf_restart = 0
meas tran t_pd when epd=0.05 cross=last
meas tran t_wn when ewn=0.05 cross=last
meas tran t_vc when evc=1m cross=last
if t_pd < 0
  let nf_restart = nf_restart + 1
end
if t_wn < 0
  let nf_restart = nf_restart + 1
end
if i_standby_a = 1
  let nf_restart = nf_restart + 1
end
if t_rel < 0
  let nf_restart = nf_restart + 1
end
if t_vc < 0
  let nf_restart = nf_restart + 1
end
let t_start_pd_ns = (t_pd - t_rel)*1e9
let t_start_win_ns = (t_wn - t_rel)*1e9
let t_preset_1mv_ns = (t_vc - t_rel)*1e9
let ib_pd_restart_ua = ipd_fin*1e6
echo "i_standby_ua = $&i_standby_ua"
echo "t_start_pd_ns = $&t_start_pd_ns"
echo "t_start_win_ns = $&t_start_win_ns"
echo "ib_pd_restart_ua = $&ib_pd_restart_ua"
echo "t_preset_1mv_ns = $&t_preset_1mv_ns"

* ---- cold power-up: vdd ramps 0 to vdd in 1 us from t = 0, standby low;
* t_powerup_ns counts from the start of the ramp ----
alter @vstb[pulse] = [ 0 0 300n 1n 1n 10u 20u ]
alter @vvdd[pwl] = [ 0 0 1u $&vdd_v 4u $&vdd_v ]
tran 0.5n 4u 0 2n uic
let idpd = @m.xdpd.msky130_fd_pr__nfet_01v8[id]
let np = length(time)
let ipd_fin = idpd[np-1]
let epu = abs(idpd/ipd_fin - 1)
let t_pu = -1
let nf_powerup = 0
meas tran t_pu when epu=0.05 cross=last
if t_pu < 0
  let nf_powerup = nf_powerup + 1
end
let nfail = tran1.nf_restart + nf_powerup
let t_powerup_ns = t_pu*1e9
let ib_pd_powerup_ua = ipd_fin*1e6

echo "t_powerup_ns = $&t_powerup_ns"
echo "ib_pd_powerup_ua = $&ib_pd_powerup_ua"
echo "meas_failures = $&nfail"
.endc
.end

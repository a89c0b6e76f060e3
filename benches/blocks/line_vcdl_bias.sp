* kt_vcdl_bias vbp, vbn and supply current against vctrl, running and in standby
.include header.spice
.include ../../analog/kt_vcdl_bias.spice
.options method=trap

vdd vdd 0 {vdd}
vctl vctrl 0 0.85
vstb standby 0 0
xbias vctrl standby vbp vbn vdd 0 kt_vcdl_bias

* one cell's starving pmos on vbp and nmos on vbn, to read the mirrored currents
vddp vddp 0 {vdd}
xp1 d1 vbp vddp vddp sky130_fd_pr__pfet_01v8 w=56 l=0.3 ad=16.24 as=16.24 pd=112.58 ps=112.58
vd1 d1 0 0.9
xn1 d2 vbn 0 0 sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
vd2 d2 0 0.9

.control
set num_threads=1
foreach vc 500 600 700 800 900 1000 1100 1200
  let vcv = $vc/1000
  alter vctl dc = $&vcv
  op
  let vbp = v(vbp)
  let vbn = v(vbn)
  echo "vbn_{$vc}mv_v = $&vbn"
  let ibias = -i(vdd)*1e6
  let ip = i(vd1)*1e6
  let in = -i(vd2)*1e6
  echo "vbp_{$vc}mv_v = $&vbp"
  echo "bias_current_{$vc}mv_ua = $&ibias"
  let ratio = ip/in
  echo "starve_n_{$vc}mv_ua = $&in"
  echo "starve_p_{$vc}mv_ua = $&ip"
  echo "starve_p_over_n_{$vc}mv = $&ratio"
  destroy all
end

* standby
alter vstb dc = 1.8
alter vctl dc = 0.85
op
let vbp = v(vbp)
let ibias = -i(vdd)*1e6
let vbn = v(vbn)
echo "standby_vbp_v = $&vbp"
echo "standby_vbn_v = $&vbn"
echo "standby_bias_current_ua = $&ibias"
.endc
.end

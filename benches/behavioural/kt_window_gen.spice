* kt_window_gen stand-in: window always open, flags low, preset switch of 2 kOhm
.subckt kt_window_gen mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 mon8 mon9 vctrl v_preset preset ib_win standby vunder vover pwin vdd vss
rib ib_win vss 70k
runder vunder vss 10k
rover vover vss 10k
rwin pwin vdd 10k
bpreset vctrl v_preset i = (v(vctrl)-v(v_preset))/2k*0.5*(1+tanh(30*(v(preset)-0.5*v(vdd))))
.ends kt_window_gen

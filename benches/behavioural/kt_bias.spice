* kt_bias stand-in: ideal currents and a 1 kOhm preset source
.subckt kt_bias standby ib_pd ib_win v_preset vdd vss
ipd vdd ib_pd 10u
iwin vdd ib_win 10u
vpreset preset_ideal vss 0.85
rpreset preset_ideal v_preset 1k
.ends kt_bias

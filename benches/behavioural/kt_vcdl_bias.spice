* kt_vcdl_bias stand-in: vbp parked at vdd, unused by the stand-in cell
.subckt kt_vcdl_bias vctrl standby vbp vdd vss
rpark vbp vdd 10k
.ends kt_vcdl_bias

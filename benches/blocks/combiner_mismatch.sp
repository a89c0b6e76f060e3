* combiner and output buffer at 75 MHz reference, one fixed mismatch sample
.include header.spice
.param MC_MM_SWITCH=1
.options seed=1
.param fref=75e6
.include combiner_body.sp
.end

* combiner and output buffer at tt, 75 MHz reference, one fixed mismatch sample
.include ../corners/tt.spice
.param MC_MM_SWITCH=1
.options seed=1
.param fref=75e6
.include combiner_body.sp
.end

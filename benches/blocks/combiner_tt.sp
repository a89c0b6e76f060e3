* combiner and output buffer at tt, 75 MHz reference
.include ../corners/tt.spice
.param fref=75e6
.include combiner_body.sp
.end

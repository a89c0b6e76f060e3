* combiner and output buffer at tt, 87.5 MHz reference
.include ../corners/tt.spice
.param fref=87.5e6
.include combiner_body.sp
.end

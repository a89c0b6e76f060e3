* combiner and output buffer at tt, 62.5 MHz reference
.include ../corners/tt.spice
.param fref=62.5e6
.include combiner_body.sp
.end

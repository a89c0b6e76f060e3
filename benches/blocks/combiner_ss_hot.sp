* combiner and output buffer at ss_hot, 75 MHz reference
.include ../corners/ss_hot.spice
.param fref=75e6
.include combiner_body.sp
.end

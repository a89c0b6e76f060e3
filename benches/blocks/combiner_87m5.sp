* combiner and output buffer at 87.5 MHz reference
.include header.spice
.param fref=87.5e6
.include combiner_body.sp
.end

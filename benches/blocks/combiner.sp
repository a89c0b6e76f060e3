* combiner and output buffer, 75 MHz reference
.include header.spice
.param fref=75e6
.include combiner_body.sp
.end

* combiner and output buffer at 62.5 MHz reference
.include header.spice
.param fref=62.5e6
.include combiner_body.sp
.end

* combiner and output buffer at ff_cold, 75 MHz reference
.include ../corners/ff_cold.spice
.param fref=75e6
.include combiner_body.sp
.end

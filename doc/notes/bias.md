# kt_bias and kt_input_buffer: design failures met and fixed

**Start-up pull-up outside the model's length range.** A single pfet_01v8 of l=20 as the
start-up pull-up stopped the ss_hot operating point with "Fatal: Pclm is not positive", because
the kit's bins do not reach that length. The pull-up is now two pfet_01v8 of w=0.42 l=8 in series,
both gated by standby. This also halved its standing current from 1.4 uA (one l=8 device) to
0.7 uA at tt.

**Trap ringing in the output-current readings.** After the restart, the ammeter in series with
the receiving diode alternated by about +-6 % from one time step to the next while every node
voltage had settled, so a 5 % settling test never passed and sampled values drifted. The bench
now reads ib_pd and ib_win as the drain currents of the receiving diodes, which carry no ringing,
and keeps the ammeters only for the operating point.

**A DC supply cannot be altered into a ramp.** `alter @vvdd[pwl]` on a source written with only a
DC value was ignored without an error, so the first power-up run kept vdd constant and reported a
start-up before the ramp could have allowed one. The supply is now written with both a DC value
and a PWL, and the control block replaces the PWL for the power-up run.

**Gating with a NOR held the receiver output high.** A NOR of ref_in and standby followed by an
inverter gives ref_buf = ref_in OR standby, high in standby, not low. The first stage is a NAND2
of ref_in and the inverted standby, so stage 1 sits high and ref_buf low in standby, and the NAND
pull-down is cut off while ref_in keeps running.

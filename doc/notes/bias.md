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

**v_preset followed vdd, not the line.** v_preset was a poly divider of vdd (0.807, 0.849 and
0.892 V at ss_hot, tt and ff_cold), while the line's starving current at a fixed vctrl moved
with the corner, so at ff_cold the slowest band could not acquire below 573 MHz (DR-22). The
line's vctrl now drives a V-to-I stage in kt_vcdl_bias, and kt_bias sets v_preset with a replica
of that stage: four units of its nmos and two of its resistor, fed with 108 uA from the beta
multiplier, twice the 54 uA nominal of the stage. The beta multiplier's output hardly moves over
the corners (9.9, 10.1 and 10.9 uA at ff_cold, tt and ss_hot), so the line's starving current at
v_preset is nearly the same at every corner. In bias_* (schematic, 21 Dec 2026) v_preset reads
0.783, 0.794 and 0.805 V at ss_hot, tt and ff_cold, from 1.84, 1.55 and 1.31 kOhm, and the block
draws 0.27 to 0.28 mW against 0.39 to 0.62 mW with the divider. The nominal current was first
120 uA and was lowered by a tenth so that band 3 at v_preset sits near one reference period at tt
(0.967 T in the line bench).

**The replica's mirror slowed the restart.** The first replica took its 140 uA from fourteen
mirror units equal to the core's (w=16, l=2). That put about 3.6 pF of gate on vp, and the
restart after standby went from about 100 ns to 260 to 296 ns, against the 300 ns limit. The
replica's mirror now runs at l=1 (two devices of w=36), a quarter of that gate area, and the
restart reads 113 to 146 ns over the corners. The shorter devices carry about a fifth more current
than the same W/L at l=2, so their width was trimmed to give 108 uA (107.8 uA at tt, within 3 %
at every corner).

**The replica after the V-to-I stage grew.** kt_vcdl_bias is now eight times its first size at
the same current density (see the line notes), so the replica, whose devices did not change, is
a quarter of the stage at a quarter of its 432 uA nominal rather than twice the stage at twice its
current. v_preset therefore stays where it was. The line bench under `signoff sim` (schematic,
21 Dec 2026) read 0.7936, 0.7834 and 0.8051 V at tt, ss_hot and ff_cold, and band search
accepted band 3 at tt and ss_hot and band 4 at ff_cold, as before. A replica at the stage's full
size would draw about 0.6 mW more for nothing, and the mirror that feeds it would load vp with
four times the gate and slow the restart again.

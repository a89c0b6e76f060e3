# Controller

The controller (rtl/kt_controller.sv) is clocked by the reference, taken from ref_in ahead of the
analog input gate, so it keeps running while the macro is in standby. It brings the loop up after
reset, picks the band by the window flags with vctrl held at v_preset, hands over to the pump, and
watches the flags in lock. After the first lock it calibrates the pump trim: it stops the pump,
raises cal, counts reference cycles until vunder and looks the count up in rtl/kt_cal_table.memh,
which the model reads as well. The table holds one hex digit a line for counts 0 to 127. The
committed table is a stand-in that rises by one code every eight counts, and
`python3 -m kuntap.calibration --write-table` replaces it once the parameter sets carry the
measured calibration current.

vunder and vover pass two-flop synchronisers, and every decision below uses the synchronised
flags. Both flags at once mean the window generator is still recovering, so we wait: no sample is
taken in band search, and the lock and loss counts hold.

## States

| state | preset | pump_en | standby | leaves when |
|---|---|---|---|---|
| reset | 1 | 0 | 0 | the first edge after the synchronised release |
| bias wait | 1 | 0 | 0 | bias_cycles have passed |
| preset | 1 | 0 | 0 | preset_cycles have passed |
| band search | 1 | 0 | 0 | two equal flag samples in a row decide (see below) |
| lock wait | 0 | 1 | 0 | lock_cycles flag-free cycles in a row (to track, or to calibration when not yet calibrated), or 16 lock_limit cycles (see below) |
| track | 0 | 1 | 0 | four flagged cycles in a row set lock_lost and go back to preset |
| drain | 0 | 0 | 0 | three cycles, then standby |
| standby | 0 | 0 | 1 | the standby bit is written 0, then bias wait |
| failed | 1 | 0 | 0 | a restart or standby request |
| calibration | 0 | 0 | 0 | vunder alone, or the count at 127, then lock wait |

The states are numbered from 0 in the order of the table. locked is asserted in track, band_fail
in failed and cal in calibration. Band, trim and the outputs above are flops that change only with
the state, so they are free of glitches.

## Band search

Search starts from the band we hold, which is the mid code 3 after reset and the kept band after
standby or a loss of lock. With the preset closed, two clear samples in a row accept the band and
open the preset into lock wait. Two vunder samples step the band up (more load, a longer line) and
two vover samples step it down. Each step closes a fresh preset period, because v_preset follows
the band's nominal current and the flags need time to settle after the load changes.

A step that reverses the previous one means the flags alternate between neighbouring bands, and
band_fail is set. At band 7 with vunder, or band 0 with vover, we open the preset and try to lock
anyway, because the end bands reach 0.87 to 1.17 of their delay at v_preset over the vctrl range.
If that lock wait runs out, band_fail is set. An ordinary lock wait that runs out with one flag set
steps the band toward it under the same rules, and with no flag or both flags set it fails.

In the failed state the sequencer's clock gate is closed and only a register write wakes it.

## Calibration

The loop factor a = K_pd·K_dl/C_loop moves with the corner, the band and the reference, and the
trim has to take that out. The calibration measures C_loop/K_dl on the chip itself. With the pump
off, cal turns on a small current I_cal into vctrl in kt_pdcp, vctrl rises and the line
shortens, and we count reference cycles until the window generator raises vunder. The count is
N = C_loop·Δv/(I_cal·T), where Δv is the vctrl move from D = T to D = theta_under·T, so a·N is
about K_pd·ln(1/theta_under)/I_cal at any corner, band or reference, and a table from N to trim
code can hold a near its target.

The controller calibrates once, on the first lock after reset or a restart. A flag `calibrated`,
cleared by reset and by every write of the restart bit, sends lock wait to calibration rather than
track. Entering calibration clears the 7-bit count and raises cal with pump_en and preset low. On
each edge in calibration:

1. vunder alone (the synchronised sample) loads trim from the table at the count, sets
   calibrated, and goes to lock wait with the lock count, the lock wait timer and the end-band try
   cleared, as band search does;
2. otherwise, with the count at 127, cal_fail is set, the trim is kept, calibrated is set, and the
   controller goes to lock wait the same way;
3. otherwise the count goes up by one.

cal drops on the same edge, the window generator's sink brings vctrl back into the window, and the
loop locks again at the new trim. The trim register starts at TRIM_START (8) and changes only at
the end of a calibration, so standby and a loss of lock keep it, and neither calibrates again. A
standby request during calibration drains as from any state, and since that calibration never
ended, the wake calibrates. Address 0x8 reads the count of the last calibration.

The count runs two samples behind the line, and the model's sequence in kuntap.calibration must
count the same way. We number the reference cycles by the rising edge that starts them, and the
flags of cycle k are sampled on the edge that ends cycle k + 2 (two synchroniser flops). cal rises
on the edge that takes the lock_cycles-th flag-free sample of lock wait, and the first cycle with
cal high is cal cycle 0. The samples at counts 0 and 1 are the flags of the last two lock wait
cycles, and count c (c ≥ 2) looks at the flags of cal cycle c − 2. When the flags of cal cycle j
are the first vunder alone, the count stops at j + 2, the trim is the table's code at j + 2, and
cal is high for j + 3 cycles. A count that runs out keeps cal high for 128 cycles, having looked
at cal cycles up to 125.

## Standby

A write of 1 to the standby bit stops the pump and opens the preset for three reference periods,
then raises standby. The analog has a single standby pin. The receiver gates the reference on that
edge, and kt_vcdl_bias cuts the line's bias only after an RC delay of 69 to 130 ns, so the edges
in flight leave the line first (doc/notes/standby.md). Stopping the pump three periods ahead is the
controller's part of the reference-first order of the design review's DR-19. Band and trim are
held through standby. A write of 0 goes through bias wait and preset, and band search then starts
from the kept band, so it accepts that band at once when it still fits and the loop goes straight
to lock wait and, being calibrated, to track.

## Registers

Reads are combinational. Writes are taken on the clock edge that follows reg_we.

| address | name | bits | meaning | reset value |
|---|---|---|---|---|
| 0x0 | control | [0] standby, [1] restart (write only, reads 0) | standby request (held), and a restart that clears band_fail, lock_lost, cal_fail and the calibrated flag and goes to preset (the state change is not taken in reset, bias wait, drain or standby) | 0x00 |
| 0x1 | status | [0] locked, [1] lock_lost, [2] band_fail, [3] cal_fail | live status, and a 1 written to bit 1 clears lock_lost, to bit 3 cal_fail | 0x00 |
| 0x2 | codes | [2:0] band, [7:4] trim | codes in use (read only) | 0x83 |
| 0x3 | bias_cycles | [7:0] | reference cycles of bias wait | 36 (0.41 us at 87.5 MHz) |
| 0x4 | preset_cycles | [7:0] | least reference cycles with the preset closed before a sample | 28 (0.32 us at 87.5 MHz) |
| 0x5 | lock_cycles | [7:0] | flag-free cycles in a row that count as lock | 80 |
| 0x6 | lock_limit | [7:0] | lock wait limit in units of 16 cycles | 24 (384 cycles) |
| 0x7 | state | [3:0] | sequencer state, numbered as in the table of states from 0 | 0 |
| 0x8 | cal_count | [6:0] | count of the last calibration (read only) | 0 |

lock_lost and cal_fail are sticky. A new event in the same cycle as a clear wins.

preset_cycles must cover five time constants of C_loop through the preset path. The design review
gives about 45 ns at tt and 62 ns at ss_hot, so 28 cycles hold the preset for 0.32 us at the
fastest reference, 87.5 MHz, and 0.45 us at 62.5 MHz. The register lets the measured value set it.

## Clock gates

Every flop sits behind a sky130_fd_sc_hd__dlclkp_1, because one clocked flop costs about 1.9 uA at
75 MHz (DR-3). There are three gates:

| gate | flops | open when |
|---|---|---|
| reset | reset synchroniser (2) | until the reset is released |
| sequencer | state, counters, band, trim, calibration count and flag, flag synchronisers, outputs | every state but standby and failed, and on any register write |
| register block | control, counts, lock_lost, cal_fail | a register write or a lock_lost or cal_fail event |

A generic Yosys `synth` run with read_slang (not the project's flow, 22 December 2026, this
branch's RTL with the stand-in table) keeps 92 flops and the three gates.

## Testbenches

`make logic` (or `python3 -m kuntap.logic`) runs two simulations in Icarus with the kit's
functional model of the clock gate, and prints `failures`, `band_fail_flagged` and
`reset_unknown_outputs`. It works in $SIGNOFF_DIR when that is set and in build/run/logic/
otherwise, and it exits non-zero when a simulation cannot run or its log is incomplete.

The reset test (tb/kt_controller_reset_tb.sv) holds rst_n low with the clock stopped and then
running, releases it, and reads every output and every register address at four points up to 400
cycles later. With both flags low it reaches lock wait, calibrates until the count runs out and
tracks within those cycles, so cal is seen high and low. Each output port that is ever unknown
counts once, cal among them.

The cocotb bench (tb/test_kt_controller.py) closes the loop around the reference-cycle model. At
each falling edge it hands band, trim, preset, pump_en, cal and standby to the model for one
reference cycle and drives the model's vunder and vover back. kuntap.logic passes the table's path
to the RTL as the CAL_TABLE parameter and to the bench in KT_CAL_TABLE. Every case checks on every
cycle that trim changes only on the edge that ends a calibration and then to the table's code at
the count, that the preset and the pump are never on together, that cal never comes with the
preset, the pump, standby or locked, that standby and locked never come with the pump in the wrong
state, and that every band step goes toward the flag the model raised last. Lock means locked asserted and, 150 cycles later, still asserted with
the model's P0-to-P8 error under 100 ps. Every opening of the preset must follow at least five of
the parameter set's preset time constants with the preset closed. A case that raises an exception
is kept as a failed check.

| case | corner, reference | what it checks |
|---|---|---|
| cold lock | tt, ss_hot and ff_cold at 62.5, 75 and 87.5 MHz | reset codes, lock, preset time, no lock_lost or band_fail |
| standby keeps codes | tt, 75 MHz | register defaults, drain of exactly three cycles with the pump off, band and trim held, no gated clock edge in 200 cycles of standby, codes and status registers, relock in the kept band |
| wake at 87.5 MHz | tt, lock at 75 MHz | relock after standby at the new reference |
| drift out of band | tt, 62.5 MHz slewed to 87.5 MHz over 3000 cycles | lock_lost, a new band, relock, lock_lost cleared by a write |
| drift past kept band | tt, 62.5 MHz slewed over 3000 cycles to a reference the kept band cannot follow | as for drift out of band |
| lock loss count | tt, 75 MHz | a 3-cycle vunder in track keeps lock, a vover held for longer sets lock_lost and restarts at the preset, then relock |
| both flags wait | tt, 75 MHz | both flags for 150 cycles in band search hold band and preset |
| unreachable 50 MHz | ff_cold | band_fail with the sequencer idle (no gated clock edge in 100 cycles), restart clears it, fails again |
| unreachable 100 MHz | ss_hot | as for 50 MHz |
| below every band | each corner, below every band's reach | as for 50 MHz |
| above every band | each corner, above every band's reach | as for 50 MHz |
| calibration | tt, ss_hot and ff_cold at 62.5, 75 and 87.5 MHz | one calibration, band, count (address 0x8) and trim equal to the model's `cold_start`, no cal_fail, lock at that trim |
| calibration count timing | tt, 75 MHz | vunder alone forced from cal cycle 20 on: count 22, cal high for 23 cycles, trim from the table |
| calibration runs out | tt, 75 MHz | vunder forced low while cal is high: count 127 after 128 cycles, cal_fail, trim kept at 8, lock and track, cal_fail cleared by a write |
| standby keeps calibration | tt, 75 MHz | trim kept through standby, relock with no second calibration and the same count |
| lock loss keeps calibration | tt, 75 MHz | vover forced in track until lock_lost, relock with no second calibration |
| restart calibrates again | tt, 75 MHz | a first calibration run out, then a restart: cal_fail cleared, a second calibration sets the trim from the table |

The 50 and 100 MHz cases were placed at the corner that moves each reference furthest from the
bands, the fast line for the long period and the slow line for the short one. With the V-to-I line
both references are within reach, so we added the below and above cases, whose references come
from the parameter sets themselves.

### Reach of the bands

kuntap.logic reads the reach of each band off the model's line curve at each corner. vctrl may sit
anywhere between the two range trips, and below the line's dead region no edge passes, so a band's
longest delay is the one just above that region and its shortest is at the high trip. The window
flags clear for delays from theta_under to theta_over of the period, so a band reaches references
from theta_under over its longest delay to theta_over over its shortest. The below and above
references lie 1.25 times outside the lowest and highest reach of any band at any corner.

The drift past the kept band aims midway, on a log scale, between the kept band's reach and the
furthest reach of the other bands' delays, above the band where there is room for a gap of 1.1 on
each side and below it otherwise. A drift upward ends the kept band at the high range trip, which
raises vover in track.

Note that the model's curve continues past the measured vctrl points, with the end slopes, up to
the dead region and the high trip. At tt this gives band 7 a longest delay of 103 ns, where the
line was measured only down to 0.714 V, so the references these cases use are further out than the
measured points alone would call for.

### Known misses

A case that fails for a known reason stays in the bench and is listed in
tests/cases/logic_misses.toml with that reason. kuntap.logic prints each listed case, with its
count of failed checks or as passing now, and leaves it out of both `failures` and
`band_fail_flagged`. band_fail_flagged needs every unlisted band_fail case to end in band_fail
with the sequencer idle, and at least one such case, so the figure cannot be met by listing. A
listed name that is not a case of the bench, or a miss without a reason of three words or more,
stops the bench with an error. A case leaves the list once it passes.

| listed case | reason |
|---|---|
| unreachable 50 MHz | every corner's bands reach 50 MHz, and band 7 locks at ff_cold |
| unreachable 100 MHz | every corner's bands reach 100 MHz, and band 1 locks at ss_hot |
| drift out of band | band 4, kept at 62.5 MHz, still locks at 87.5 MHz (vctrl 0.861 V), so no lock_lost or new search follows |

## Results

The committed parameter sets carry no calibration current (cal_current_a) yet, so every case that
builds the model stops with an error on them. `python3 -m kuntap.logic` on commit 6e04c1e of this
branch (22 December 2026, about 11 s) gave failures = 34, band_fail_flagged = 0 and
reset_unknown_outputs = 0, with every case failed for that reason alone.

The figures below are from the same commit in a scratch copy whose three parameter sets gained
cal_current_a = 1 uA, the value the loop factor notes plan for, with the stand-in table. They show
that the RTL and the model's sequence agree, not the loop factor that a real table will give. The
figures were failures = 0, band_fail_flagged = 1 and reset_unknown_outputs = 0, and the three
listed misses failed 2, 3 and 3 checks, which count in neither figure.

| case | band at lock | count, trim | failed checks |
|---|---|---|---|
| cold lock and calibration tt 62.5 / 75 / 87.5 MHz | 4 / 3 / 3 | 25, 3 / 31, 3 / 42, 5 | 0 |
| cold lock and calibration ss_hot 62.5 / 75 / 87.5 MHz | 4 / 3 / 2 | 40, 5 / 50, 6 / 58, 7 | 0 |
| cold lock and calibration ff_cold 62.5 / 75 / 87.5 MHz | 5 / 4 / 3 | 20, 2 / 25, 3 / 29, 3 | 0 |
| calibration count timing, runs out | 3 | 22, 2 and 127, 8 | 0 |
| standby, lock loss and restart keep or redo the calibration | 3 | 31, 3 | 0 |
| standby keeps codes, wake at 87.5 MHz | 3, and 3 after the wake | 31, 3 | 0 |
| drift out of band (listed) | 4, and 4 after the slew | 25, 3 | 2 (no lock_lost, no new band) |
| drift past kept band | 4, lock lost at 153.23 MHz, then 0 at 222.55 MHz | 25, 3 | 0 |
| lock loss count, both flags wait | 3 | 31, 3 | 0 |
| unreachable 50 MHz (listed) | 7 (locked) | | 3 (no band_fail) |
| unreachable 100 MHz (listed) | 1 (locked) | | 3 (no band_fail) |
| below every band, 25.24 MHz, each corner | band_fail at band 7 | | 0 |
| above every band, 616.10 MHz, each corner | band_fail at band 0 | | 0 |

At each of the nine points the RTL's count and trim equal those of `cold_start` in
kuntap.calibration, so the two sequences count alike.

## Planted fault

tests/faults/logic_swapped_flags.patch takes the synchronised flags in swapped order, so band
search steps away from the flag that is set and the calibration waits for vover instead of
vunder. Applied with `patch -p1` to the scratch copy above, `python3 -m kuntap.logic` gave
failures = 49, band_fail_flagged = 1 and reset_unknown_outputs = 0 (22 December 2026). The step
direction check failed in every case whose search has to move the band, and the cold locks that
need another band ended in band_fail. Where the mid band fits, the calibration ran out with
cal_fail set and trim 8 in place of the model's code, and the count timing and restart cases
failed on the count. band_fail_flagged stays 1 under the fault, because a search that steps away
from the flag also ends in band_fail.

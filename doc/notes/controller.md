# Controller

The controller (rtl/kt_controller.sv) is clocked by the reference, taken from ref_in ahead of the
analog input gate, so it keeps running while the macro is in standby. It brings the loop up after
reset, picks the band by the window flags with vctrl held at v_preset, hands over to the pump, and
watches the flags in lock. The pump trim follows the band through a table in
rtl/kt_trim_table.memh, which the model reads as well. The table holds one hex digit a line for
bands 0 to 7, and every entry is 8 until the loop's measurements set them.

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
| lock wait | 0 | 1 | 0 | lock_cycles flag-free cycles in a row (to track), or 16 lock_limit cycles (see below) |
| track | 0 | 1 | 0 | four flagged cycles in a row set lock_lost and go back to preset |
| drain | 0 | 0 | 0 | three cycles, then standby |
| standby | 0 | 0 | 1 | the standby bit is written 0, then bias wait |
| failed | 1 | 0 | 0 | a restart or standby request |

locked is asserted in track and band_fail in failed. Band, trim and the outputs above are flops
that change only with the state, so they are free of glitches.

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

## Standby

A write of 1 to the standby bit stops the pump and opens the preset for three reference periods,
then raises standby. The analog has a single standby pin. The receiver gates the reference on that
edge, and kt_vcdl_bias cuts the line's bias only after an RC delay of 69 to 130 ns, so the edges
in flight leave the line first (doc/notes/standby.md). Stopping the pump three periods ahead is the
controller's part of the reference-first order of the design review's DR-19. Band and trim are held through standby. A write of 0 goes through bias wait and preset, and
band search then starts from the kept band, so it accepts that band at once when it still fits and
the loop goes straight to lock wait.

## Registers

Reads are combinational. Writes are taken on the clock edge that follows reg_we.

| address | name | bits | meaning | reset value |
|---|---|---|---|---|
| 0x0 | control | [0] standby, [1] restart (write only, reads 0) | standby request (held), and a restart that clears band_fail and lock_lost and goes to preset (not taken in reset, bias wait, drain or standby) | 0x00 |
| 0x1 | status | [0] locked, [1] lock_lost, [2] band_fail | live status, and a 1 written to bit 1 clears lock_lost | 0x00 |
| 0x2 | codes | [2:0] band, [7:4] trim | codes in use (read only) | 0x83 with the default table |
| 0x3 | bias_cycles | [7:0] | reference cycles of bias wait | 36 (0.41 us at 87.5 MHz) |
| 0x4 | preset_cycles | [7:0] | least reference cycles with the preset closed before a sample | 28 (0.32 us at 87.5 MHz) |
| 0x5 | lock_cycles | [7:0] | flag-free cycles in a row that count as lock | 80 |
| 0x6 | lock_limit | [7:0] | lock wait limit in units of 16 cycles | 24 (384 cycles) |
| 0x7 | state | [3:0] | sequencer state, numbered as in the table of states from 0 | 0 |

lock_lost is sticky. A new loss in the same cycle as a clear wins.

preset_cycles must cover five time constants of C_loop through the preset path. The design review
gives about 45 ns at tt and 62 ns at ss_hot, so 28 cycles hold the preset for 0.32 us at the
fastest reference, 87.5 MHz, and 0.45 us at 62.5 MHz. The register lets the measured value set it.

## Clock gates

Every flop sits behind a sky130_fd_sc_hd__dlclkp_1, because one clocked flop costs about 1.9 uA at
75 MHz (DR-3). There are three gates:

| gate | flops | open when |
|---|---|---|
| reset | reset synchroniser (2) | until the reset is released |
| sequencer | state, counters, band, flag synchronisers, outputs | every state but standby and failed, and on any register write |
| register block | control, counts, lock_lost | a register write or a lock_lost event |

A generic Yosys `synth` run with read_slang (not the project's flow) keeps 77 flops and the three
gates.

## Testbenches

`make logic` (or `python3 -m kuntap.logic`) runs two simulations in Icarus with the kit's
functional model of the clock gate, and prints `failures`, `band_fail_flagged` and
`reset_unknown_outputs`. It works in $SIGNOFF_DIR when that is set and in build/run/logic/
otherwise, and it exits non-zero when a simulation cannot run or its log is incomplete.

The reset test (tb/kt_controller_reset_tb.sv) holds rst_n low with the clock stopped and then
running, releases it, and reads every output and every register address at four points up to 200
cycles later. Each output port that is ever unknown counts once.

The cocotb bench (tb/test_kt_controller.py) closes the loop around the reference-cycle model. At
each falling edge it hands band, trim, preset, pump_en and standby to the model for one reference
cycle and drives the model's vunder and vover back. Every case checks on every cycle that trim is
the table's code for the band, that the preset and the pump are never on together, that standby
and locked never come with the pump in the wrong state, and that every band step goes toward the
flag the model raised last. Lock means locked asserted and, 150 cycles later, still asserted with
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

From one run of `python3 -m kuntap.logic` on 21 December 2026 (about 22 s), with the model's
committed parameter sets for tt, ss_hot and ff_cold, measured on the schematic of the V-to-I line,
and every trim at 8. The figures were failures = 0, band_fail_flagged = 1 and
reset_unknown_outputs = 0. The three listed misses failed 3, 3 and 2 checks, which count in neither
figure.

| case | band at lock | failed checks |
|---|---|---|
| cold lock tt 62.5 / 75 / 87.5 MHz | 4 / 3 / 3 | 0 |
| cold lock ss_hot 62.5 / 75 / 87.5 MHz | 4 / 3 / 2 | 0 |
| cold lock ff_cold 62.5 / 75 / 87.5 MHz | 5 / 4 / 3 | 0 |
| standby keeps codes | 3, and 3 after the wake | 0 |
| wake at 87.5 MHz | 3, and 3 after the wake | 0 |
| drift out of band (listed) | 4, and 4 after the slew | 2 (no lock_lost, no new band) |
| drift past kept band | 4, lock lost at 154.63 MHz, then 0 at 222.65 MHz | 0 |
| lock loss count | 3 | 0 |
| both flags wait | 3 | 0 |
| unreachable 50 MHz (listed) | 7 (locked) | 3 (no band_fail) |
| unreachable 100 MHz (listed) | 1 (locked) | 3 (no band_fail) |
| below every band, 6.90 MHz, each corner | band_fail at band 7 | 0 |
| above every band, 612.88 MHz, each corner | band_fail at band 0 | 0 |

The reach read off these parameter sets runs from 8.62 MHz (band 7 at tt) to 490.3 MHz (band 0 at
ff_cold). At tt, band 4 reaches 11.76 to 171.2 MHz by its window flags, and its lock ends near
150 MHz, where vctrl meets the high range trip at 1.26 V.

## Planted fault

tests/faults/logic_swapped_flags.patch takes the synchronised flags in swapped order, so band
search steps away from the flag that is set. We applied it with git apply to a copy of the tree
and ran `python3 -m kuntap.logic` there on 21 December 2026 with the same parameter sets. The
figures were failures = 20, band_fail_flagged = 1 and reset_unknown_outputs = 0, all 20 from
unlisted cases. The step direction check failed in every cold lock at 62.5 MHz, in cold lock
ss_hot 87.5 MHz and ff_cold 75 MHz, in drift past kept band and in all six below and above cases. Cold lock ss_hot
87.5 MHz and ff_cold 62.5 and 75 MHz ended in band_fail instead of lock, and drift past kept band
ended in band_fail at band 0 with no relock. band_fail_flagged stays 1 under the fault, because a
search that steps away from the flag also ends in band_fail.

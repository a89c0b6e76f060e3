# kt_pdcp layout notes

kt_pdcp is drawn by one Magic script, `layout/kt_pdcp.tcl` (`make layout`). It places the kit's own
devices, made by the kit's device procedures with no guard ring, in one NMOS row over a substrate-tap
rail (vss) and one PMOS row in an n-well under an n-tap rail (vdd). The MIMs sit in a row above the
PMOS row, and the loop capacitor stays outside the cell. The device table in the script mirrors
`analog/kt_pdcp.spice` gate by gate, and LVS checks it against that netlist.

Each device takes its own pin columns on a 0.44 um grid: its left terminal, its gate and its right
terminal. A terminal on the row's own rail drops straight to it in metal1. Every other terminal
climbs in metal2 to its net's metal3 track in the band between the rows, so no two risers can meet.
The tracks are packed from the left, one net a track over the span of its pins. MIMs of one net and
size form a group with one metal3 sheet under it and one metal4 strap over it, and each plate
reaches its track by one metal4 riser.

## Matching

| group | how it is drawn |
|---|---|
| IntU, the replica, IntD | the three integrators side by side, IntD the mirror image of IntU about the replica, dummy PMOS and NMOS at both ends |
| comparator devices | cmp_up, cmp_replica and cmp_down in a row between two dummies, with the steering mirrored on either side |
| pump mirrors | up and down mirrors mirrored about their diodes, between two dummies |
| mon0 and mon8 | both input chains interleaved gate by gate |

The nets of each matched group (mon0 and mon8, their buffered and set nets, pulse0_b and pulse8_b,
hold0 and hold8, the three integrator outputs, the three comparator drains, the two mirror gates)
share one span, so their tracks have the same length on the same layer. The tracks start above the
tallest NMOS gate pad, so the two risers of a gate pair add to the same length whatever track the
net gets. The quiet nets (feedback, int_bias, clamp_gate, ib_pd, ramp_bias and the integrator
outputs) keep the tracks on either side empty over their spans.

From `signoff run signoff/pdcp.toml` on 23 December 2026 (extracted layout): 449.7 by 49.3 um,
22,179 um2, 2,626 fF of wiring. The three integrator outputs carry 20.9 to 21.2 fF. mon0 and mon8
carry 15.2 and 13.3 fF, the same tracks and risers with different neighbours.

## The extracted comparator does not yet work

On the extraction the comparator's timing falls apart. The ramps were designed around the kit's
smallest MIM, about 2 fF, in about 7 fF in all, and the window ramp around 26 fF of units. The
layout adds 28 to 35 fF to each ramp node, 68 fF to the window ramp and 18 to 45 fF to its trim
nodes, because every net with pins in both rows climbs the whole band. At tt, code 7, 75 MHz and
vctrl 0.79 V (the offset bench's deck with more nodes saved, 10 ps step, compared with the same deck
on the schematic), the pulses last 4.86 ns against 1.08, the window 1.48 ns against 0.66 and the
integrator reset 5.18 ns against 1.66. The integrators run for four times as long, clamp at 1.14 V
against 0.81, and the pulse-control feedback falls to its floor because the fixed three quarters of
the integrator current alone is too much. The comparators then saturate on both sides, K_pd falls
to 3.6 uA at tt and 2.8 uA at ss_hot, and the offset bench reads 577 and 554 ps; at ff_cold the
charge falls with the error. The macro's benches therefore still simulate the schematic of
kt_pdcp, and signoff/pending carries both this and the offset row.

A trial mend, kept out of the netlist until the whole comparator works on its extraction, gave
the ramps four times their current (ramp_src 6 units into 1 diode), 4 um reset and clear MIMs and a
17.2 um stale MIM, 2 um window units on a 1.25 kOhm resistor, and a layout with metal1 tracks beside
the metal3 ones and the sequencer beside the latches (23 December 2026, the same deck). The
extracted pulse then fell from 4.86 to 3.21 ns and the reset from 5.18 to 2.95 ns, while the
schematic kept 1.10 and 1.64 ns, but K_pd on the extraction stayed at 0.1 to 2.9 uA. Taking one
kind of wiring out of the first extraction showed why: without the ramps' wiring the pulse still
lasts 3.54 ns. The rest is in the pulse latches and the sequencer, minimum gates that each drive 10
to 70 fF of riser and track (pulse0_b and hold0 59 to 69 fF, reset_pfd 36 fF), where the schematic
gave them a few fF of gates. The next step is those gates, sized for the load the layout gives
them or drawn side by side and wired in metal1 below the band, with ramps whose own capacitance
outweighs their wiring. The trim law, the model's parameter sets and the calibration table follow
from the new comparator, so they are measured again with it.

## DRC and LVS failures met

- **Resistor to tap (poly.9).** The window ramp's high_po resistor stood 0.40 um from the vss tap
  strip, against 0.48 um. It now starts 0.2 um higher, and metal1 still drops its vss end to the
  rail.
- **MIM to unrelated metal3 (capm.11).** One metal3 strip under all the MIMs, and plates 0.4 um
  apart, left metal3 edges between caps within 1.34 um of a capm, which the rule counts as unrelated.
  Groups now stand 1.2 um apart, and within a group one sheet with no inner edge ties the plates.
- **Via3 at a track end (via3.5).** A metal4 riser landing at the end of its track had 0.01 um of
  metal3 past its via3 in the track's direction, against 0.03 um. Tracks now run 0.25 um past their
  last pin.
- **Notch between pads (met2.2).** A riser shorter than its two pads left a 0.03 um notch between
  the via1 and via2 pads. Risers under 1 um now take the pads' width.
- **N-tap at the cell edge (difftap.10).** The n-tap strip ran to the n-well's edge. It now stops
  0.3 um inside.
- **Stale cells.** Magic's `load` reads a cell's old file, so a second run painted over the first and
  gave overlapping devices. The script now deletes the old files first.
- **Metal1 tracks into gate pads (LVS).** In the trial with metal1 tracks, a track ran through the
  gate pad of the window ramp's 4 um switch and shorted reset_done to the window ramp. A metal1 track
  must keep clear of every resistor contact and of the gate pads of devices wider than 2 um.
- **LVS, an ideal capacitor.** The schematic's estimated 3 fF wire on reset_int is an ideal element,
  which LVS refuses. It left the schematic, since the extraction carries the wire.

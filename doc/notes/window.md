# kt_window_gen design notes

The window generator reads the line through its ten monitor outputs. On each mon0 rising edge it
samples which cell holds the rising edge launched one period earlier. An edge past P9 means the
line is shorter than 8T/9 (vunder), an edge short of P7 means it is longer than 8T/7 (vover), and
an edge between P7 and P9 opens pwin for the pump. Out of the window a recovery current of half
of ib_win (about 5 uA) moves vctrl toward it. Two range comparators flag vctrl below about 0.45 V
or above about 1.26 V, and a transmission gate presets vctrl to v_preset.

The reference (ref_in, ahead of the input gate) clocks the parts that must work when the line
does not. It counts its own edges between P9 edges, and three reference edges with no P9 edge
between them mark the line as dead. A dead line reads as slow (vover and the source current) at
any vctrl, and its range-low flag is not reported, so the controller sees one flag only. The range
flags are sampled on the reference as well. The window flags stay on mon0, so the thresholds are
still counted from P0 exactly as before.

| port | direction | use |
|---|---|---|
| mon0 to mon9 | in | monitor outputs of cells 0 to 9 |
| ref | in | reference ahead of the line (ref_in in kt_top) |
| vctrl, v_preset | inout, in | loop node and its preset level |
| preset, standby | in | preset switch, power-down |
| ib_win | in | 10 uA bias |
| vunder, vover, pwin | out | flags to the controller, window to the pump |

vunder and the sink current need two under samples in a row. A second flop (under_before) on the
same mon0 clock holds the sample before, and vunder rises only where both read under. vover and
the source current follow one sample, and pwin closes on the first sample out of the window
either way, so after a lone sample the pump still sits out one comparison.

Every flag and both recovery currents wait for two valid samples after standby: two mon0 samples
for the window flags, two reference samples for the range flags. No recovery current flows while
the preset is closed.

The sections below are the failures met while designing the block and its benches, with their
cause and fix.

## vover threshold sampled early

The first netlist took the over term as NOR2 then an inverter into the flop, one gate more than
the under term (NOR3 into the flop). The extra gate moved the effective sampling instant of P7
about 70 ps ahead of that of P9, so vover switched at D/T = 1.134 against 1.143. The over flop
now samples over_b and a NOR2 with the clear restores the polarity after the flop. Both flag
paths have four gates and the two thresholds sit within about 0.3 % of 8T/9 and 8T/7 at tt.

## pwin changed inside the comparison

With pwin decoded straight from the flag flops it changed one clock-to-output delay after the
mon0 rising edge, which is exactly where the pump compares P0 with P8. A pump enabled between
the two edges would see only one of them. pwin now goes through a flop clocked on the mon0
falling edge, so it changes half a period away from the compared edges and is steady over the
whole comparison. The valid chain holds pwin low after standby until the flags are valid.

## vover raised between standby and the first sample

The over flop stores over_b, and a NOR2 with the clear gives over_q. With a clear-type flop the
stored value after standby is 0, so over_q went high as soon as standby fell and stayed high,
sourcing the recovery current, until the first mon0 edge, or for good if the clocks were still
stopped. The static deck found it as 4.9 uA on vctrl with the clocks stopped. An earlier note here
named a set-type flop as the fix, but the netlist never had one. The fix now in the netlist holds
every flag and both recovery enables off until a two-flop chain (valid1, valid_q) has seen two
mon0 edges, so over_q from the cleared flop never reaches a pin. pwin waits for the same chain.

## Dead line read as a line in the window

The first block was clocked by mon0 alone. A line that passed no edge out of cell 0, as at vctrl
near 0 V, gave no clock, so vunder, vover and pwin stayed low and vctrl stayed where it was, and
the range comparators, sampled on the same clock, could not help (the design review, DR-15). The
reference now clocks a three-flop counter that every P9 rising edge clears through a short pulse
(three long-channel inverters, taken from p9 through the gate that used to be its dummy load, so
the tap loads are unchanged). The third reference edge with no P9 edge sets dead, which forces
vover and the source current, hides vunder and clears pwin. A latch (slow_hold) keeps vover and
the source current on after the line comes back, until the first mon0 sample after the first P9
edge. The window flops keep sampling while the line is dead, so that sample is a fresh one. The
range-low flag is shown only once a P9 edge has been seen since standby or the last dead
reading. A line that slips
by one cycle during recovery leaves a gap of under two periods and never reads as dead. The clock
for the counter and the range flags is ref_in gated by standby, and those flops leave reset two
slow gates later, so a reference already high at standby exit gives them no extra edge.

The window flags were kept on mon0, not moved to the reference. Sampling on the reference
would move the sampling instant by cell 0's delay and the monitor buffer, and the thresholds would
then rest on a matched delay rather than on counting cells from P0.

Whole kt_top runs with the loop closed (band 3, trim 8, pump enabled, preset open) from either
rail to lock, from the schematic with the second under flop (commit a91129e), run on 22 December
2026 with `python3 -m kuntap.window dead --corner C --vstart V --cycles N`. Flags are read late in
each cycle from cycle 3 on:

| corner | vctrl at start | cycles | flags until pwin opens | vctrl slope until then | pwin first open | vctrl there | after that |
|---|---|---|---|---|---|---|---|
| tt | 0 V | 230 | vover alone | +6.10 mV a cycle | cycle 111 | 0.7644 V | pwin in every cycle, no flag, lock at 0.7863 V |
| ss_hot | 0 V | 230 | vover alone | +8.20 mV a cycle | cycle 77 | 0.7587 V | pwin in every cycle, no flag, lock at 0.7883 V |
| tt | 1.8 V | 260 | vunder, with vover from the range comparator to cycle 122 | -4.69 mV a cycle | cycle 213 | 0.8059 V | pwin in every cycle, no flag, lock at 0.7863 V |
| ss_hot | 1.71 V | 260 | vunder, with vover from the range comparator | -5.39 mV a cycle | cycle 166 | 0.8232 V | pwin in every cycle, no flag, lock at 0.7883 V |

The runs printed failures = 1, because the bench's check then asked for the flag in the last
cycle, as if no run reached the window. The check now judges the flag until pwin first opens and
pwin with no flag over the last quarter of the run after that (`judge_recovery`), and the four
runs were judged again from their saved waveforms with it: all four pass. From 0 V the first P8
edge came at vctrl 0.666 V in cycle 90 at tt and at 0.621 V in cycle 52 at ss_hot, and the
recovery current alone brought the loop to the window in 77 to 111 cycles. From vdd both flags are set until vctrl falls below the
range trip (about 1.26 V), which the controller reads as still recovering. Each run took 60 to
75 minutes with seven other simulations on the machine.

## Range flags at standby exit

The first standby clamps pulled high_o to vdd and high_s, low_o and low_s to ground. At the exit
the high comparator therefore read high until its pair had current, and the low comparator's
second stage, pulled up as soon as pbias came back, read low before low_o rose. The standby deck
saw vover from 1.8 T and vunder from 3.8 T after the exit with the line in the window. The clamps now park both
comparators on the no-flag side (high_o to ground and high_s to vdd, low_o to vdd), so a
comparator changes only once its pair carries current. In the same run the recovery current of
the short line was 8.5 to 11 uA in the first periods after the exit against 5 uA settled, because
kt_bias overshoots while it restarts.

## Standby exit

`python3 -m kuntap.window standby` runs window_standby_tt (three window generators, each with its
own kt_bias, clocks running through the exit, no nodeset) and reads the flags over the six
periods after standby falls. Standby falls while the reference is high. From the schematic with
the second under flop, run on 21 December 2026:

| line | vunder | vover | pwin | vctrl current by period after the exit (uA, out of vctrl) |
|---|---|---|---|---|
| in the window (D = T) | never | never | 2.30 T | +0.06 +0.04 +0.15 -0.07 -0.02 |
| short (D = T/2) | 1.81 T | never | never | +0.06 +0.07 +4.84 +14.94 +9.47 |
| dead | never | 2.82 T | never | +0.06 +0.04 -0.01 -9.78 -9.56 |

The first reference and mon0 edges after the exit come at 0.75 T, so the flags rise on the second
sample and dead on the third reference edge, as designed. Both samples of the short line read
under, so the second under flop does not delay vunder here. The netlist without that flop gave
the same flag times and currents within 0.05 uA in the same hour, so the currents that differ
from the first run of this deck (8.60, 10.97 and 7.26 uA short, -6.20 and -7.36 uA dead) come from
changes outside this block.

## Recovery current under the preset

sink_on and source_on followed the flags alone, so during band search the 5 uA recovery current
ran through the preset switch and the v_preset divider and moved vctrl by 13 to 16 mV at ss_hot
(the design review, DR-16). Both enables now include the inverse of preset_on, and the source
mirror's idle clamp follows source_on rather than over_q. The flags are still reported under the
preset, so band search reads them as before.

`python3 -m kuntap.window preset-recovery` runs the window_preset deck at ss_hot: two window generators, each
with its own kt_bias and a loop capacitor of the kt_top size, the line at 0.85 T, 40 reference
cycles, one with the preset closed and one with it open as the control. From the schematic, run
on 21 December 2026 at ss_hot: with the preset closed vctrl stayed within 0.003 mV of v_preset
(0.8068 V) while vunder was high in every cycle from the third on. With the preset open vctrl
moved by -4.05 mV a cycle, the recovery current that the closed preset now removes.

## Preset time

Nothing holds vctrl in standby, so after a standby exit the preset must recharge the loop
capacitor (about 17 pF with its wiring) through the switch and the v_preset divider (the design
review, DR-18). `python3 -m kuntap.window preset-time --corner ss_hot --cycles 36` runs kt_top in
the loop bench's deck (band 3, trim 8, pump disabled, preset closed) from vctrl at 0 V. From the
schematic, run on 21 December 2026 at ss_hot, v_preset 0.8066 V:

| figure | value |
|---|---|
| time constant, log fit from 63 % to 99 % of the step | 58.1 ns |
| time to 63 % of the step | 47.9 ns |
| within 10 mV of v_preset | 242 ns |
| within 5 mV | 287 ns |
| within 3 mV | 316 ns |
| within 1 mV | 387 ns |

The early part is faster than the fit because the nmos half of the switch is strong near 0 V.
Five fitted time constants are 291 ns, and the error then is still 4.6 mV (4.1 mV at 0.3 us),
about 0.35 ns of line delay at 80 ps a millivolt. The controller should hold the preset for 0.32 us (3 mV) and the relock budget's
0.3 us for the preset should become 0.32 us, or 0.39 us for 1 mV. This run used the first version of the counter, and the preset path has not changed since. In the
same run the line passed its first P8 edge at vctrl = 0.79 V, 217 ns after the start, and band 3 read vover at
v_preset, so at ss_hot band search moves to a faster band.

## Flag gaps at the edge of the dead region

The first kt_top run through the preset (below) showed two gaps. vunder was high for one cycle
at vctrl = 0.23 V, because the range-low flag was valid after two reference edges and dead only
after three. And when the first P8 edge came at vctrl = 0.79 V, dead cleared at once and vover
was low for two cycles (220 to 246 ns) until the valid chain had its two samples, long enough
for the controller to read two flag-free samples. The slow_hold latch and the alive gate on the
range-low flag described above close both gaps.

The first slow_hold was released by the two-sample valid chain, and dead cleared that chain. The
line bench's window sweep then failed in its upper part: the operating point had left the counter
at dead, the first P9 edge came 1.13 periods after the first reference edge, and vover was still
held at the first sample that the sweep reads. A flop's state at the operating point is arbitrary,
so the hold must not outlast what the benches and the controller can wait for. The valid chain
now clears only in standby, and the hold ends at the first mon0 sample after the first P9 edge.

## Flag from the sample after a lost reference pulse

When one reference pulse is lost in lock, no edge is launched for a period and the falling edge of
the last pulse leaves the line as well, so the mon0 edge after the long period finds every tap low.
No rising edge lies between P1 and P9, and that decodes as under. With one flop a flag, vunder and
the sink current followed this lone sample for a whole period, vctrl fell by 4.6 mV at tt, and the
loop took more than twelve cycles to come back (the design review, DR-20). vunder and the sink now
need the sample before to agree, as described at the top of this note. The loop run with one pulse
dropped, before and after the change, is in the phase comparator notes (Figures).

Only the under flag got the second flop. A long period lets the sampled edge travel further than
usual, never less, so it cannot make a sample read over. A reference that stops high reads under
as well, since every tap is then high and no edge is in flight. A second flop on vover would buy
nothing against a lost pulse and would hold back the source current of a line that has really
slipped long by one period. It would also blind the benches that find the upper threshold by
stepping D/T up one ratio a cycle (the line bench and the model bench's window deck), because at
the threshold each of their over readings is a single sample. A lone over sample needs a period
shorter than usual, such as an extra reference edge, which no bench here covers, and pwin still
closes on it. A short line is flagged at any delay from its second sample.

## Bench run time

The first threshold deck used `tran 10p`, which also caps the internal step at 10 ps, and took
45 s a run. With the step at T/100 it takes 4 to 8 s. Pulse sources delayed by i*D/8 leave the
line empty for up to 3.4 periods, so each tap source is instead started at its delay modulo T,
which makes the line periodic from the first period and lets the flags be read after the first
and second mon0 edges.

## ngspice control pitfalls

In a `.control` block a `>` or `<` inside `let` is taken as a redirection, which silently writes
a file and gives a wrong result. The decks use `gt`, `lt`, `eq` and `ne`. Vectors made with
`let` live in the current plot, so the loop state is kept in the const plot (`setplot const`)
and every measured value is passed through a shell variable before the plot is destroyed.

## Range flag trip points

The range references are taps of a poly divider across vdd, so they move with the supply. The
first taps (12/18 and 5/18 of vdd) were exact at 1.8 V but put the upper trip at 1.14 V at ss_hot
(1.71 V), inside the usable vctrl range, where a locked loop would raise vover and the controller
would call the lock lost. The taps are now 14/20 and 5/20 of vdd, which keeps both trips at or
outside 0.5 V and 1.2 V over 1.71 to 1.89 V. The flags are sampled on mon0, so a fast ramp reads
the trip late. The static deck ramps 0.2 V (low) and 0.3 V (high) over 36 periods and fails
when a trip lands inside 0.5 to 1.2 V.

## Preset switch at ss_hot

The first transmission gate (nfet 4 um, pfet 8 um) measured 2.15 kOhm at vctrl = 0.85 V at
ss_hot, where both devices are weakest. Both widths went up by half (6 um and 12 um), which
gives 1.31 kOhm there.

## vctrl leakage reading

The first deck took the vctrl leakage as the mean vctrl current over one reference period in
the window state. It read 2 to 3 nA at every corner, ff_cold at -40 C included, so it was the
settling of the comparator nodes after each vctrl step, not leakage. A DC sweep with
`.nodeset` on the flag flops did not help, because at ff_cold the operating point fell back to
source stepping and lost the nodesets. The leakage is now read in a transient with the clocks
stopped, the flags cleared by a standby pulse, the preset open and v_preset at 0.85 V, with
every vctrl level held 300 ns before the reading.

With the dead-line counter the same DC sweep read 4.85 uA (leak_awake_max_na = 4853.64), yet
the deck passed, because it checks only under_q and over_q. The operating point had left the
counter flops at dead, which sources the recovery current. The deck now sets the counter clear and
the valid chains set in its nodeset, and reads the range trips at the last flag crossing of each
ramp, because an operating point with the valid chain half set gave an early vunder edge at 0.4 V.
With both changes the deck still fails on this reading, for the reason given in the next section.

## Thresholds and static figures with the second under flop

All runs below are from the schematic at tt on 21 December 2026, each also run on the netlist
without the second under flop where a figure is compared.

| run | command | with the flop | without |
|---|---|---|---|
| line bench's window sweep | `python3 -m kuntap.window thresholds --corner tt` | theta_under 0.8905, theta_over 1.1430 | 0.8905 and 1.1430 (the grid ratios they have always read) |
| the same deck, D/T in steps of 0.0002 | `line.window_deck` from a script outside the tree | vunder clear from 0.8900, vover set from 1.1418 | the same |
| block deck, 62.5 to 87.5 MHz, duty 40 to 60 % | `python3 -m kuntap.window deck window_thresholds --corner tt` | failures 0 in 180 runs, every spot from D/T 0.25 to 3.0 flagged as expected after mon0 edges 1 and 2, theta_under 0.8892 to 0.8908, theta_over 1.1409 to 1.1428 | not run |
| model bench's window deck alone | `blocks.window_tables` and `window_parameters` from a script | theta_under 0.893, theta_over 1.143, sink 5.056 uA, source 4.905 uA | 0.890, 1.143, 5.057 uA, 4.905 uA |

The extra flop loads the mon0 clock by one more gate, and the fine sweep shows that this moves
neither threshold by as much as 0.0002 of a period. The model deck's theta_under moved by one of
its 0.003 steps because its 0.890 point lies within 0.0002 of the threshold, inside what the deck's
200 ps time step resolves. Every ascending sweep reads the second under flop as settled, because a
ratio under the threshold always follows another one under it.

`python3 -m kuntap.window deck window_static --corner tt` ends with failures = 1, and it did the
same on the netlist without the flop (leak_awake_max_na = 4853.36 and 4853.64). A shortened copy of
the deck, which read the same figure, shows why. The awake leakage sweep (`dc vvc 0.3 1.4 0.05`)
lands at 0.55 V and 0.80 V in an operating point with under_q, slow_hold and source_on high, so
those two points carry the 4.85 uA source current and the flag check fails. At the other 21 points
the current is 2.5 pA or less and every flag is clear. ngspice fell back to gmin stepping at
exactly those two points and lost the nodesets there, so that reading needs latch states that the
solver cannot drop. The deck was left as it is. Its other checks pass, and the recovery currents
(sink 4.91 to 5.03 uA, source 4.84 to 4.85 uA), range trips (0.469 V and 1.277 V) and preset
resistance (759 Ohm at most) are the same on both netlists. The block's supply power in the window
rose from 142.2 to 144.5 uW, the clocking of the extra flop.

The block deck took 31 minutes. None of these decks was run at ss_hot or ff_cold.

## Whole loop at tt

`python3 -m kuntap.loop --corner tt --full` was started on 21 December 2026 with this window
generator and input buffer, but with the first line bias (band 3, trim 8, loop factor 0.222 from
the probe, segments of 56, 30 and 30 cycles). It was stopped after about an hour, before its end,
once the V-to-I line had replaced that bias, so its figures are not known. The loop bench's short
transistor run covers the merged blocks.

## Benches

| bench | command | shows | time, CI |
|---|---|---|---|
| standby exit, tt | `python3 -m kuntap.window standby` | flags and recovery current over six periods after standby, line in the window, short and dead | 5 to 7 min, outside CI |
| recovery under the preset, ss_hot | `python3 -m kuntap.window preset-recovery` | vctrl against v_preset over 40 cycles, preset closed and open | about 15 min, outside CI |
| preset time, ss_hot | `python3 -m kuntap.window preset-time --corner ss_hot --cycles 36` | kt_top from vctrl at 0 V through the preset | about 15 min, outside CI |
| dead line, loop closed | `python3 -m kuntap.window dead --corner tt --vstart 0 --cycles 20` | flag and vctrl slope of kt_top from a fixed vctrl | about 10 min a run, outside CI |
| thresholds | `python3 -m kuntap.window thresholds --corner tt` | the line bench's window sweep alone, theta_under and theta_over | about 15 min, outside CI |
| static, thresholds | `python3 -m kuntap.window deck window_static --corner tt` | recovery currents, range trips, leakage, preset switch | about 20 min with the machine loaded |
| lost reference pulse, loop at tt | `python3 -m kuntap.pdcp loop_drop --corner tt --band 3 --trim 8 --vstart 0.7865 --cycles 28 --drop 14` | errors, flags and comparator windows of kt_top with pulse 14 left out | about 7 min at the 33 ps step, outside CI |

Times were taken with eight or more other ngspice runs on the machine. The kuntap.window commands
exit with 1 on a failure. All but thresholds print failures = 0 when they pass, and thresholds
stops with the line bench's own error message when a flag is wrong.

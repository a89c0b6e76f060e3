# Delay line design notes

These are the faults we met while sizing kt_delay_cell, kt_vcdl_bias and kt_delay_line, with
their cause and the fix that went into the netlists. Figures are from the line_* decks at tt
unless a corner is named.

## Band span far too wide

With the binary MIM loads as the only load on each stage, code 7 was 5.7 times slower than
code 0 and the first step was about 1.5. The stage's own parasitics were too small to set a floor.
We added a fixed MIM on each stage node and shrank the unit, so the span is set by the ratio of
fixed to unit capacitance. It now sits near 2.6 with a first step of 1.22.

## Rising edges slower than falling edges

The pmos-starved edges were about 1.4 times slower than the nmos-starved ones. The switching pmos
in series with the starving pmos ate headroom, and the second stage, driven by a slow ramp, turns
its pmos on late because of the high pmos threshold. We widened the switching pmos to 23.3 um and
gave the pmos mirror a ratio a third larger than the nmos one (56/14 against 14/3.5). Rise and
fall now agree within about 5 % at every stage node.

## Tap spacing mismatch

With a 6 um starving nmos the spread of one cell's delay was 1.7 % (sigma, ten mismatch seeds),
which would break 5 % at 20 samples. Starving and switching devices and the loads were scaled up
by 2.33 at the same delay, which brought it to 1.3 % (twelve seeds, worst spacing 3.7 %) for
1.24 mW at the band 3 lock point. Longer starving devices
would do better at the same power, but the stages are kept at twice the minimum length.

## Restore stage too slow after the scale-up

The bigger cell input (about 75 fF of gate) slowed the output inverter and added 60 ps to every
cell. The output inverter was widened to 3.5/7 um and the first restore inverter to 1.2/2.4 um.
Note that this input load is also what kt_input_buffer sees on ref_buf.

## First edges after DC are slow

The bottom plate of an unselected band capacitor floats on its off switch. At DC it sits at 0 V
with the stage node high, so the first falling edge drives it below ground, forward-biases the
switch junction and drags the whole capacitor along. The first one or two edges are much slower
than the steady state, and at low vctrl their pulses shrink and vanish inside the line. Once the
line has run a couple of cycles the plates settle just above ground and the off load is only the
series junction. The benches measure the edge launched at the third reference rise. The same
start-up transient follows every standby exit.

## Pulse width measured on the wrong cycle

pulse_b of cell 4 falls with P3 itself, a buffer delay before mon3 crosses, so searching after
mon3 found the next cycle's pulse. The search now starts at the mon2 crossing.

## LVT starving device tried and dropped

A steep rise of the delay below 0.75 V looked like a threshold cliff, and an lvt starving nmos
was tried to move it. Most of that cliff was the start-up transient above. With two warm-up cycles
the standard nfet_01v8 gives a gain nearer 80 ns/V in the middle bands and better matching for
its width, so it was kept.

## Gain search lost the slow bands at ff_cold

The lock search in line_gain started every band at 0.78 V. At ff_cold, bands 6 and 7 are slower
than three reference periods there, so the first point had no P8 edge in the window and the band
was dropped. The search now steps its starting point up by 40 mV, up to three times, when the
first point has no edge.

## Line starved straight from vctrl

The first kt_vcdl_bias put vctrl on the gates of the cells' starving nmos and took vbp from an
nmos replica at vctrl. At lock those devices ran close to threshold, so the gain followed the
threshold and the subthreshold slope. For band 3 it was 66, 95 and 128 ns/V at ss_hot, tt and
ff_cold, at ff_cold band 3 went from 31.5 ns at 0.80 V to 7.8 ns at 0.90 V, and below about
0.75 V at tt no edge passed (DR-22). Because v_preset was a divider of vdd, the delay at v_preset
moved with the corner as well, and at ff_cold the slowest band could not acquire below 573 MHz.

vctrl now drives a V-to-I stage in kt_vcdl_bias. Two units of the starving nmos (14/0.3 um) sit
over 1.8 kOhm of high_po poly, about 0.1 V at the nominal 54 uA. The stage current runs through a
pmos diode that gives vbp (a mirror ratio of 5.33 into the cell's pmos), and a half copy runs
through an nmos diode that gives vbn (a ratio of 8 into the cell's nmos). vbn is the new gate
net of the cells' starving nmos. Rise and fall keep about the old ratio of pmos to nmos current:
in line_vcdl_bias_tt (schematic, 21 Dec 2026) the mirrored pmos current is 0.91, 0.99 and 1.05
times the nmos one at 0.7, 0.8 and 0.9 V, where the first bias gave 1.01 to 1.06. The bias branch
draws 41, 83 and 133 uA at those three points, where the first one drew 9, 37 and 89 uA, so the
starving current is now close to linear in vctrl. kt_bias sets v_preset with a replica of the stage at the same current density, fed from the
beta multiplier, so the starving current at v_preset is nearly the same at every corner (see the
bias notes). The bias branch draws about 80 uA at lock against 60 uA before.

## Too little degeneration brought the spread back

A second cut halved the resistor to 0.87 kOhm to raise the gain. In band 3 probe decks
(schematic, 21 Dec 2026, secants around the lock point) the gain rose to about 55, 85 and
above 100 ns/V at ss_hot, tt and ff_cold, the same spread as the first line, because the
stage's own 1/gm then set the slope and it follows the temperature. We went back to 1.8 kOhm and
left the spread to the pump trim. The results are in the next section.

## Line bench with the new bias

Line bench decks, schematic, 21 Dec 2026. At tt the whole bench ran. At ss_hot and ff_cold the
same band, gain and window decks were run by a script on the bench's own functions, without the
phase comparator's transfer, for lack of time. The window thresholds read 0.8905 and 1.1430 at all
three corners.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| v_preset | 0.7936 V | 0.7832 V | 0.8048 V | |
| lowest acquirable output | 401.1 MHz | 343.0 MHz | 425.7 MHz | at most 500 MHz |
| highest acquirable output | 1208.0 MHz | 1150.0 MHz | 772.3 MHz | at least 700 MHz |
| least band overlap | 19.1 % | 19.4 % | -54.8 % | at least 10 % |
| bands accepted at 75 MHz | 3, 4 | 3 | 4, 5 | |
| lock vctrl, K_dl | 0.786 V, 56.5 ns/V (band 3) | 0.788 V, 38.8 ns/V (band 3) | 0.808 V, 70.2 ns/V (band 4) | |
| other accepted band | 0.817 V, 48.8 ns/V (band 4) | | 0.829 V, 60.3 ns/V (band 5) | |

The gain at lock now spreads 38.8 to 70.2 ns/V over the corners (1.8 to 1), where the first line
spread 66 to 128 ns/V for band 3. Every band reaches 0.38 to 0.68 of its delay at v_preset at
1.2 V. Where the low point was counted, every band reaches 1.26 to 1.74 of its delay at v_preset
40 to 80 mV under it. At ff_cold the overlap row fails on the reading, not on the line. Bands 0 to 3
lost their first edge at 0.7248 V (next section), those points are not counted, and bands 0 to 2
then reach no further than v_preset, which leaves gaps between them. Read one period shorter, as
the steps of bands 4 to 6 suggest, those points give 389.6 MHz, 1293.3 MHz and 21.9 %. A band deck
with warm-up edges or a mid-line monitor would settle it.

## Range rows counted a line that passed no edge

Where no edge left cell 8 within the run, the line bench took the time it had watched as the
delay, and the range rows used that lower bound as if it were the delay at 0.5 V (DR-25). The
bench now marks a point as measured only when the third edge has left cell 8 and every later
edge pairs with its launch within a quarter period. kuntap.bands drops every point at or below
the highest unmeasured vctrl, so a band reaches only as far as the lowest vctrl from which the
line passes every edge. The band table now runs from 80 mV under v_preset (1.3 to 1.7 times the
delay there) to 1.2 V, and the bench prints, for each band, the fraction of its delay at v_preset
that it reaches at both ends.

## A lost first edge read as one period more

At ff_cold, 80 mV under v_preset (0.7248 V), bands 0 to 3 read 25.1, 28.0, 31.0 and 33.7 ns while
band 4 read 23.4 ns. Less one period the four readings (11.8 to 20.4 ns) continue the steps of the
bands above them. The first edge after DC had vanished inside the line (see "First edges after DC
are slow"), and the bench, which pairs P0 and P8 edges by count, paired every later edge with the
launch before it. The later pairs agree with each other, so the quarter-period check did not catch
it. A point whose delay exceeds that of the next higher vctrl by more than a period was first dropped,
which left gaps between bands 0 to 2 at ff_cold and an overlap of -54.8 %. Such a point now has
whole periods taken off until it lies within a period of its higher neighbour
(kuntap.bands.unwrap_lost_edges). The rule is coarse both ways. A lost edge at a point that does
not jump by a period is still not caught, and at ff_cold band 7 at 0.7248 V (31.9 ns against
18.3 ns at v_preset), which follows the steps of bands 4 to 6 and is most likely true, is cut to
18.6 ns. A point cut too far only shortens the band's reach, so the rows err on the safe side.
Pairing each P8 edge through mon2, mon4 and mon6, one quarter of the line at a time, would settle
it.

## Line bench too long

In the CI run the line bench took 22 to 41 minutes a corner. The window-threshold sweep was the
largest part: two decks of 62 and 66 reference cycles with steps of 0.0038 in D/T. Each part now
holds 38 cycles: three coarse points on each side that check the flags away from the threshold,
and 30 fine points in steps of 0.0015 across 8/9 or 8/7. The sweep fails when a flag changes
outside its fine points, so a threshold is never read at the coarse step. At tt it reads 0.8905
and 1.1430. The band decks hold three lines (80 mV under v_preset, v_preset and 1.2 V) over five
periods, and two more points 40 mV either side of v_preset run only for the bands that band
search would accept at 75 MHz. They give the line gain at the lock point, which the bench prints. The bench prints the wall time of every deck.

This is still far from 10 minutes a corner on this machine. At tt (21 Dec 2026, two decks side
by side, a whole-loop run and other users' simulations beside it, a load of about 10 on 8 cores)
the bench took 30.3 minutes. A band deck took 2.5 to 3.8 minutes, a window part 7.8 and 8.2, a
phase-comparator part 8.6 and 8.9, and a gain deck 1.4 and 1.5. The two phase-comparator parts
(84 and 78 cycles) now cost as much as the window sweep, and the eight band decks together cost
more than either. The band decks of that run still used four periods, so bands 5 to 7 counted
from v_preset only; the five-period decks came after it.
At ss_hot and ff_cold, with the five-period band decks and the same load, a band deck took about
4.3 and 5 to 8 minutes.

## Line bench in plain decks

The line bench now runs three plain decks of benches/line (line, window and pdcp), one ngspice at
a time, and Python only writes their stimulus tables and reads the results.

**One line, stepped.** Lines in one deck cost the sum of their time points (three lines took 116 s
against 20 s for one), so the band table is one run of one line. The schedule table steps the band
pins between read edges and steps vctrl as rel times v_preset plus abs, so that points can sit at
offsets from the v_preset of the kt_bias in the same deck. The first point reads the third edge
after the operating point, as before. A band change comes at least T/4 before the launch of the
edge that is read, and a vctrl change three periods before it, because the V-to-I stage's filter
needs that long: after a step from 1.2 V to 0.79 V in band 7 the edges read 15.0, 18.6, 19.68,
19.93 and 20.03 ns. The read edge must leave cell 8 before the next change. The schedule places the
changes from a bound on D for each point (a multiple of T for band 7, scaled down for the faster
codes), and a point whose edge outruns its bound is run again with the bound doubled. The maximum
step is 100 ps, which moves D by 16 to 35 ps of 21 ns against 33 ps and halves the time points.

**Edges followed through the line.** Each read edge is followed from mon0 through mon2, mon4 and
mon6 to mon8, and every quarter must take less than a period. A lost edge can no longer be paired
with a later launch, so the period unwrapping of kuntap.bands is gone. At ff_cold band 7 at 0.7248
V reads 32.4 ns with every quarter whole, where the old bench cut it to 18.6 ns (see "A lost first
edge read as one period more"). Band 7 then reaches 18.3/0.8905 = 20.6 ns, and the lowest output
falls from 425.9 to 389.1 MHz.

**History of the band pins.** D after a band change depends on the bands run before it, by up to
about 1 %, and reading later edges does not remove it (band 1 after band 0 read 9.284, 9.279 and
9.283 ns on three edges). This is longer than the bias filter, so we take it to be the floating
bottom plates of the unselected band capacitors (see "First edges after DC are slow"), whose level
follows the earlier swing. Against a line started from DC in the same band (third edge), band 1
read 0.4 % short after band 0 in ascending order, and band 0 read 0.9 % long after band 1 in
descending order, while band 7 agreed within 0.1 %. The bench steps the bands in ascending order.
The least overlap at tt, set by bands 0 and 1, reads 20.8 % against 19.1 % from DC decks.

**Window thresholds by search.** A threshold is still the first ratio on a grid 0.0015 apart
(0.8665 to 0.91 and 1.1205 to 1.165) at which its flag has changed. The first run reads the grid
ratios on either side of where the thresholds have sat at every corner so far (0.889 and 0.8905,
1.1415 and 1.1430), and 0.8, 1.02 and 1.25 T to check each flag well away from its threshold. If
a change is not found between its two ratios, later runs read the grid 1, 2, 4 and 8 steps further
out and then inside the bracket, until the change lies between grid neighbours. In the usual case
the search is one run of nine cycles, where the sweep took two decks of 38. kt_window_gen holds
616 transistors, so one of its cycles costs about three line periods. A step of 100 ps or 400 ps
gave the same thresholds as 33 ps at tt (0.8905 and 1.1430).

**Comparator in one run.** After a step in the error the pulse-control feedback needs a few
cycles. Up to 50 ps the charge of the first cycle is up to 5 % off, the second within 0.5 % and the
third within 0.1 % of the sixth (tt). From 100 ps up the charge swings by a few percent from cycle
to cycle at ff_cold, and a run that held those errors for six cycles read them within 2 % of the
third cycle, so every error is held for three cycles and the third read. After ten settling cycles
from the operating point the run holds 61 cycles, against two parts of 70. The step is 50 ps. At
100 ps the charges moved by up to 13 % (K_pd 36.1 uA and offset 10.2 ps at tt), and gear at 100 ps
gave K_pd 12 % high, while at 50 ps K_pd, offset and latency at tt (36.43 uA, 6.00 ps, 1.795 ns)
stay within 0.2 %, 0.7 ps and 0.015 ns of the 33 ps sweep in the last CI run.

**Figures and cost.** Line bench (`python3 -m kuntap.line`, KUNTAP_WORKERS=1), schematic,
21 Dec 2026, tt and ff_cold side by side with other users' simulations on the machine (a load of
7 to 9 on 8 cores). The last CI run is given for comparison.

| figure | tt | tt, last CI | ff_cold | ff_cold, last CI |
|---|---|---|---|---|
| theta_under, theta_over | 0.8905, 1.1430 | 0.8905, 1.1430 | 0.8905, 1.1430 | |
| lowest acquirable output | 356.8 MHz | 357.1 MHz | 389.1 MHz | 425.9 MHz |
| highest acquirable output | 1208.3 MHz | 1207.6 MHz | 1302.5 MHz | 1293.7 MHz |
| least band overlap | 20.8 % | 19.1 % | 21.3 % | 21.6 % |
| K_pd, offset | 36.43 uA, 6.00 ps | 36.5 uA, 6.7 ps | 75.37 uA, 4.29 ps | |
| latency | 1.795 ns | 1.78 ns | 1.553 ns | |
| lock vctrl, K_dl | 0.7854 V, 55.2 ns/V (band 3) | | 0.8075 V, 70.6 ns/V (band 4) | |

| run | tt, processor minutes | ff_cold, processor minutes |
|---|---|---|
| band table (68 periods) | 3.74 | 7.35 |
| gain points (15 periods) | 0.63 | 2.28 |
| window search (one run of 9 cycles) | 1.27 | 2.02 |
| comparator (61 cycles) | 2.47 | 3.58 |
| all | 8.11 | 15.23 |

Under `signoff sim signoff/kuntap.toml line --corner tt` (same day, schematic, the sign-off's own
header and netlist) the bench read 357.2 MHz, 1208.3 MHz and 19.9 %, the same thresholds and
comparator figures, and took 11.81 processor minutes (band table 5.29, comparator 4.21) at a
lower load, so the processor time of these runs is a rough figure only.

The old bench took 45 to 110 core-minutes a corner. These figures are still above the 5 minutes
that CI asks for, most of all at ff_cold, where every run takes about 1.5 to 3.5 times its tt time
(18106 time points in the band table against 15120, and more work a point). Under this load the
processor time of one run moved by 10 to 20 % between repeats. The loop bench's lock probe (five
vctrl values in band 3 at tt through line_delays) is now one run of 24 periods, 1.35 processor
minutes, and read 0.7859 V where the band table gives 0.7854 V.

**Block decks.** benches/blocks holds one deck a block that includes header.spice. `python3 -m
kuntap.window deck NAME --corner C` places the corner's header in build/run/blocks/NAME/C and runs
the deck there, in place of `cd benches/blocks && ngspice -b NAME_tt.sp`.

## Read edges that outran the schedule at ss_cold

The schedule's bounds on D (2 T for band 7, scaled down for the faster codes) were set on the
sign-off corners. At ss_cold, where the high resistors cut ib_pd and the starving current at
v_preset to about 0.7 of tt, the line is 1.5 to 1.7 times slower than at tt: band 0 reads
11.42 ns and band 7 33.29 ns at v_preset (2.5 T). In the model bench's two line decks bands 1 to 6
and the shape band 30 mV under v_preset left cell 8 after the next point's settings came in, and
band 0 and band 7, the last points of their decks, were still inside the line when the runs
ended. The reader took those two as edges lost in the line, and the bench stopped with "band 0: no
edge through the line at v_preset". Followed through mon2, mon4 and mon6 the band 0 edge took
2.88 ns a quarter, about 11.5 ns for the line, so the line was sound and the deck too short.

Two changes make the decks read such a line. An edge that has not left the line when the run
ends, and reached its last monitor less than a period before the end, is now marked late rather
than lost. The model bench runs late points again with the bound doubled, up to twice, as the
line bench already did. It does so only for points from 35 mV under v_preset up, which hold every
lock point. Further down a late point stays unmeasured and marks the line's dead region as
before, because at tt the point 80 mV under v_preset is late (19.71 ns, 19.75 ns when run again)
and counting it would move the committed parameter set. At tt (schematic, 23 December 2026) the
model bench's two line decks hold that one late point and no point cut by the run's end, and the
line bench's band table deck holds neither, so both read every point as before.

## Bias stage noise set the random jitter

The first V-to-I stage ran about 51 uA at lock through one pmos diode of 10.5 um, and half of that
current through one nmos diode of 1.75 um, so the twenty starving devices of each kind hung from
mirror ratios of 5.33 and 8. The flicker of those small devices reached every cell at once. The
model bench of the last clean-clone CI run estimated 9.13, 7.01 and 10.79 ps of random jitter at
tt, ss_hot and ff_cold, over the 8 ps limit, and nearly all of it came through vbp and vbn. We ran
`.noise` on the stage alone, with one cell's starving pmos and nmos as its load, and read each
device's share of the cell current's noise from 10 kHz to 40 MHz, weighted by a high-pass at
2.5 MHz in place of the loop. The nmos diode gave by far the most,
then the copy pmos, the pmos diode, the resistor and the input devices.

**Fix.** Flicker falls with gate area, and at a fixed current density the transfer to the cells
stays where it was. Every device of the stage is therefore repeated. The input side is eight times
the first stage (sixteen 14 um input units over eight resistor units, eight 10.5 um diode units),
and the vbn branch sixteen times (sixteen 5.25 um copy units into sixteen 1.75 um nmos diode
units), so that branch now carries the whole stage current. The nmos diode keeps its narrow units
because a 1.75 um device carries about a quarter more current per width than a 14 um one: two
14 um diodes in place of the sixteen narrow ones cut the cells' nmos current by 22 %. In DC sweeps
of the stage with one cell's starving pair as load (schematic, 21 Dec 2026) the starving currents
from 0.7 to 0.9 V agree with the first stage within 0.1 uA at tt, ss_hot and ff_cold. The stage
draws 893 uA at 0.8 V at tt against 83 uA, about 1.5 mW more.

**Wide diodes passed the white noise.** With the first rail capacitors (attempt A below) the bias
share fell only from 9.5 to 5.1 ps at tt. The diodes' larger transconductance had moved the rails'
pole up by about eight times, and the white noise of the stage, which the first stage's slow rails
had cut off, now reached the cells well above 100 MHz (at 1 GHz the bias part of the noise at s1 read
about fifty times that of the first stage) and was folded into the band at every reference
harmonic. Of the 5.1 ps, 4.5 ps lay between 10 and 37.5 MHz. Six 1.8 pF MIM units on
vbp and eight on vbn (attempt B, the design now in kt_vcdl_bias) bring the settling back to about
half that of the first stage. A smaller stage with more capacitance would cut the white share
alike, but not the flicker.

| attempt | rj at tt (bias stage) | rj at ff_cold (bias stage) | rj at ss_hot (bias stage) | K_dl tt, ff_cold, ss_hot |
|---|---|---|---|---|
| first stage | 9.77 ps (9.46 ps) | 9.86 ps (9.60 ps) | 6.82 ps (6.49 ps) | 56.2, 68.4, 36.6 ns/V |
| A: eight and sixteen times, first capacitors | 5.57 ps (5.07 ps) | 5.43 ps (4.96 ps) | | 56.2, 66.8 ns/V |
| B: as A, six and eight capacitor units | 3.75 ps (3.01 ps) | 4.06 ps (3.38 ps) | 3.15 ps (2.38 ps) | 56.2, 67.0, 37.8 ns/V |

These are model estimates from the schematic (21 Dec 2026), made with the functions of
kuntap.noise at a loop factor of 0.2, in band 3 at 0.7854 V (tt) and 0.788 V (ss_hot) and in band
4 at 0.8075 V (ff_cold), the lock points of the line bench. K_dl is the module's probe secant over
10 mV. The line cells' share stays at 2.1 to 2.2 ps at tt and ff_cold and 1.85 ps at ss_hot, and
the pump's at 0.66 to 0.93 ps. The loop factors 0.15 and 0.25 move every figure by less than
0.1 ps. The runs went through a script of our own because `python3 -m kuntap.noise` cannot
finish as written (see the noise notes).

The bias must not add a slow pole to the loop. We stepped vctrl by 10 mV from the lock point in a
one-line deck with the idle line in band 3 as the load and read the time to 90 % and 98 % of the
final change of each rail (schematic, 21 Dec 2026).

| rail, to 90 % and 98 % | tt | ss_hot | ff_cold |
|---|---|---|---|
| vbp, first stage | 20.8, 34.6 ns | 23.7, 38.6 ns | 16.8, 28.4 ns |
| vbn, first stage | 28.7, 41.9 ns | 32.8, 45.9 ns | 23.1, 34.8 ns |
| vbp, attempt A | 2.9, 5.0 ns | | |
| vbn, attempt A | 3.4, 5.4 ns | | |
| vbp, attempt B | 8.4, 14.3 ns | 10.2, 17.3 ns | 6.3, 10.8 ns |
| vbn, attempt B | 14.3, 21.4 ns | 17.7, 26.4 ns | 10.6, 15.8 ns |

The first stage needed two to three reference periods to settle, which is the three-period wait
before a read edge that the band table of the line bench keeps. Attempt B settles in about half
that time at every corner.

In the line bench under `signoff sim` (schematic, 21 Dec 2026) the new stage reads these.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| v_preset | 0.7936 V | 0.7834 V | 0.8051 V | |
| lowest acquirable output | 355.0 MHz | 339.7 MHz | 389.3 MHz | at most 500 MHz |
| highest acquirable output | 1198.4 MHz | 1143.2 MHz | 1294.2 MHz | at least 700 MHz |
| least band overlap | 21.5 % | 18.8 % | 22.7 % | at least 10 % |
| lock vctrl, K_dl | 0.7866 V, 57.2 ns/V (band 3) | 0.7889 V, 38.6 ns/V (band 3) | 0.8079 V, 71.7 ns/V (band 4) | |

Against the earlier runs of the bench (0.7854 V and 55.2 ns/V at tt, 0.788 V and 38.8 ns/V at
ss_hot, 0.8075 V and 70.6 ns/V at ff_cold) the gain at lock moved by +3.6, -0.5 and +1.6 %, so the
committed trim table still holds. Every row stays met.

The loop bench under `signoff sim` (schematic for the transistor figures, the model on the
committed parameter sets, 21 Dec 2026) read these. The lock probe gave K_dl at lock of 62.1 and
68.1 ns/V at tt and ff_cold, against about 63 and 70 ns/V with the first stage.

| figure | tt | ff_cold |
|---|---|---|
| band, trim, lock vctrl | 3, 8, 0.7861 V | 4, 1, 0.8080 V |
| locked | 1 | 1 |
| static_phase_error_ps | 0.24 | 0.92 |
| dj_pp_ps | 7.49 | 9.96 |
| power_mw | 4.579 | 5.063 |
| time constant after the step, transistors against model | 2.85 against 3.44 cycles | 4.45 against 3.46 cycles |
| tau_error_pct | 20.4 | 22.2 |

**Model agreement missed at tt and ff_cold.** At tt the error after the +0.5 % step fell by
about 0.70 a cycle (-78.7, -71.9, -52.4, -37.0, -23.1 and -10.5 ps) and the fit gave 2.85 cycles,
where the clean-clone CI run with the first stage fitted 3.60 against the model's 3.44. A decay of
0.70 a cycle is a loop factor near 0.30, over the 0.25 that the trim table aims at. At ff_cold the
fit gave 4.45 cycles against 4.34 in that CI run, so the faster rails did not speed the loop there.
Each fit rests on 13 errors with a few picoseconds of scatter (-31.0 and -30.9 ps in two
successive cycles at ff_cold). The model's sampled loop has no pole between vctrl and the cells,
so the first stage's rails, which took two to three periods, are the change that the model cannot
follow, but the cause has not been traced, and the parameter sets have not been measured again
with the new stage.

One more loop run at tt tried sixteen MIM units on each rail in place of six and eight, which
brings the settling back to that of the first stage (vbp 19.3 and 32.3 ns, vbn 29.8 and 42.8 ns to
90 % and 98 %, the vbn figures 2 to 4 % slower). Under `signoff sim` (schematic, 21 Dec 2026, run
from a copy of the tree) it read 3.12 against 3.44 cycles (tau_error_pct 10), locked, a static
error of 3.51 ps, dj_pp_ps 5.82 and 4.579 mW, with K_dl 56.8 ns/V in the lock probe. The noise
estimate with its `.noise` deck and the sensitivities of attempt B gave 3.19 ps at tt (bias stage
2.29 ps). So the rails' settling does move the loop's time constant at tt. This variant was not
taken, because its vbn rail is a little slower than the first stage's, and neither the line bench
nor ff_cold has been run with it.

## Line bench core time

CI's simulations must come to at most 200 core-minutes, and in the clean-clone CI run of commit
cc165f5 the line bench took 9.1, 8.8 and 13.4 of them at tt, ss_hot and ff_cold. Its decks are now
cheaper. No figure, tolerance or check was dropped, and no time step or step control changed.

| deck | cut | why it holds |
|---|---|---|
| band table | two runs side by side in place of one: the eight delays at v_preset on the default solver, and both ends of every band (80 mV under v_preset and 1.2 V) on KLU, beside the first window run | the first run is exactly the first 21.5 periods of the old one, so the delays at v_preset, and with them every acquisition figure, come out to the last digit |
| band ends | the bound 80 mV under v_preset is 2.8 periods for band 7 instead of 3.2, and the run takes 42.5 periods where these points took 47.0 | band 7 reads at most 2.43 periods there (ff_cold), under the 3.15 that the schedule allows; a late edge is still run again with twice its bound |
| gain, window | KLU | same matrices; the time points and Newton iterations move by under 0.3 % |
| comparator | the codes of all three references in one run: the 75 MHz code first, from the operating point as before, then each other code after its trim pins step half a period before its part and four cycles at zero error (`line.PD_RESETTLE`) | the 75 MHz code is read on the same cycles as before; after a step the pulse-control feedback is already up, and four cycles bring the zero-error charge within the spread of a settled run |
| comparator | the run ends 0.6 periods after the last P0 edge instead of 1.5 | the last cycle read ends half a period after that edge |
| comparator | KLU | as for gain and window |

The delays at v_preset keep the default solver because the band overlap is the gap between
neighbouring bands' delays at v_preset over the narrower band's span, so it moves about twenty times
as much as those delays do. On KLU the delay of band 1 at v_preset at ff_cold moved by 0.5 %, and
the least overlap went from 24.9 to 22.5 %. The overlap at ff_cold therefore carries a numerical
spread of several percent, and only a run that repeats the old one's first part holds it.

The figures below come from the CI run of cc165f5 (before) and from `python3 -m kuntap.line
--corner tt` and then `--corner ff_cold` with the change (after). Every vctrl that the bench prints
is unchanged. The largest change is +1.88 % at tt (K_dl of band 4) and -1.19 % at ff_cold (the
offset of the 62.5 MHz code). The flag `pd_monotonic` went from 0 to 1 at tt, where the charge at
-2000 ps is now 0.19 % larger in size than the one at -1500 ps, where it was 0.29 % smaller. It is
not a row, and the comparator notes ("Step control") show it flipping with the step control for the
same reason. The rows on the transfer, saturation hold and growth to saturation, keep their
verdicts.

| figure | tt before | tt after | change | ff_cold before | ff_cold after | change |
|---|---|---|---|---|---|---|
| v_preset (V) | 0.7936 | 0.7936 | 0 | 0.8051 | 0.8051 | 0 |
| band 0: D 80 mV under v_preset (ns) | 11.124 | 11.127 | +0.03 % | 11.774 | 11.751 | -0.20 % |
| band 0: D at v_preset (ns) | 7.627 | 7.627 | 0 | 7.101 | 7.101 | 0 |
| band 0: D at 1.2 V (ns) | 4.187 | 4.201 | +0.33 % | 3.230 | 3.226 | -0.12 % |
| band 1: D 80 mV under v_preset (ns) | 13.978 | 13.970 | -0.06 % | 14.659 | 14.621 | -0.26 % |
| band 1: D at v_preset (ns) | 9.396 | 9.396 | 0 | 8.614 | 8.614 | 0 |
| band 1: D at 1.2 V (ns) | 4.948 | 4.945 | -0.06 % | 3.758 | 3.731 | -0.72 % |
| band 2: D 80 mV under v_preset (ns) | 16.873 | 16.823 | -0.30 % | 17.700 | 17.644 | -0.32 % |
| band 2: D at v_preset (ns) | 11.120 | 11.120 | 0 | 10.228 | 10.228 | 0 |
| band 2: D at 1.2 V (ns) | 5.872 | 5.874 | +0.03 % | 4.397 | 4.409 | +0.27 % |
| band 3: D 80 mV under v_preset (ns) | 19.737 | 19.733 | -0.02 % | 20.560 | 20.517 | -0.21 % |
| band 3: D at v_preset (ns) | 12.943 | 12.943 | 0 | 11.817 | 11.817 | 0 |
| band 3: D at 1.2 V (ns) | 6.401 | 6.388 | -0.20 % | 4.817 | 4.804 | -0.27 % |
| band 4: D 80 mV under v_preset (ns) | 22.642 | 22.662 | +0.09 % | 23.639 | 23.639 | 0 |
| band 4: D at v_preset (ns) | 14.710 | 14.710 | 0 | 13.540 | 13.540 | 0 |
| band 4: D at 1.2 V (ns) | 7.156 | 7.158 | +0.03 % | 5.449 | 5.429 | -0.37 % |
| band 5: D 80 mV under v_preset (ns) | 25.524 | 25.549 | +0.10 % | 26.605 | 26.613 | +0.03 % |
| band 5: D at v_preset (ns) | 16.517 | 16.517 | 0 | 15.120 | 15.120 | 0 |
| band 5: D at 1.2 V (ns) | 7.901 | 7.926 | +0.32 % | 5.940 | 5.935 | -0.08 % |
| band 6: D 80 mV under v_preset (ns) | 28.399 | 28.394 | -0.02 % | 29.613 | 29.548 | -0.22 % |
| band 6: D at v_preset (ns) | 18.302 | 18.302 | 0 | 16.684 | 16.684 | 0 |
| band 6: D at 1.2 V (ns) | 8.688 | 8.680 | -0.09 % | 6.496 | 6.487 | -0.14 % |
| band 7: D 80 mV under v_preset (ns) | 31.260 | 31.214 | -0.15 % | 32.459 | 32.472 | +0.04 % |
| band 7: D at v_preset (ns) | 20.040 | 20.040 | 0 | 18.285 | 18.285 | 0 |
| band 7: D at 1.2 V (ns) | 9.396 | 9.410 | +0.15 % | 7.055 | 7.054 | -0.01 % |
| band 0: D at 1.2 V over D at v_preset | 0.549 | 0.551 | +0.36 % | 0.455 | 0.454 | -0.22 % |
| band 0: D 80 mV under v_preset over D at v_preset | 1.459 | 1.459 | 0 | 1.658 | 1.655 | -0.18 % |
| band 1: D at 1.2 V over D at v_preset | 0.527 | 0.526 | -0.19 % | 0.436 | 0.433 | -0.69 % |
| band 1: D 80 mV under v_preset over D at v_preset | 1.488 | 1.487 | -0.07 % | 1.702 | 1.697 | -0.29 % |
| band 2: D at 1.2 V over D at v_preset | 0.528 | 0.528 | 0 | 0.430 | 0.431 | +0.23 % |
| band 2: D 80 mV under v_preset over D at v_preset | 1.517 | 1.513 | -0.26 % | 1.731 | 1.725 | -0.35 % |
| band 3: D at 1.2 V over D at v_preset | 0.495 | 0.494 | -0.20 % | 0.408 | 0.407 | -0.25 % |
| band 3: D 80 mV under v_preset over D at v_preset | 1.525 | 1.525 | 0 | 1.740 | 1.736 | -0.23 % |
| band 4: D at 1.2 V over D at v_preset | 0.486 | 0.487 | +0.21 % | 0.402 | 0.401 | -0.25 % |
| band 4: D 80 mV under v_preset over D at v_preset | 1.539 | 1.541 | +0.13 % | 1.746 | 1.746 | 0 |
| band 5: D at 1.2 V over D at v_preset | 0.478 | 0.480 | +0.42 % | 0.393 | 0.392 | -0.25 % |
| band 5: D 80 mV under v_preset over D at v_preset | 1.545 | 1.547 | +0.13 % | 1.760 | 1.760 | 0 |
| band 6: D at 1.2 V over D at v_preset | 0.475 | 0.474 | -0.21 % | 0.389 | 0.389 | 0 |
| band 6: D 80 mV under v_preset over D at v_preset | 1.552 | 1.551 | -0.06 % | 1.775 | 1.771 | -0.23 % |
| band 7: D at 1.2 V over D at v_preset | 0.469 | 0.470 | +0.21 % | 0.386 | 0.386 | 0 |
| band 7: D 80 mV under v_preset over D at v_preset | 1.560 | 1.558 | -0.13 % | 1.775 | 1.776 | +0.06 % |
| band 0: lowest output acquired (MHz) | 934.1 | 934.1 | 0 | 1003.2 | 1003.2 | 0 |
| band 0: highest output acquired (MHz) | 1198.9 | 1198.9 | 0 | 1287.6 | 1287.6 | 0 |
| band 1: lowest output acquired (MHz) | 758.2 | 758.2 | 0 | 827.0 | 827.0 | 0 |
| band 1: highest output acquired (MHz) | 973.2 | 973.2 | 0 | 1061.5 | 1061.5 | 0 |
| band 2: lowest output acquired (MHz) | 640.6 | 640.6 | 0 | 696.5 | 696.5 | 0 |
| band 2: highest output acquired (MHz) | 822.3 | 822.3 | 0 | 894.0 | 894.0 | 0 |
| band 3: lowest output acquired (MHz) | 550.4 | 550.4 | 0 | 602.8 | 602.8 | 0 |
| band 3: highest output acquired (MHz) | 706.5 | 706.5 | 0 | 773.8 | 773.8 | 0 |
| band 4: lowest output acquired (MHz) | 484.3 | 484.3 | 0 | 526.2 | 526.2 | 0 |
| band 4: highest output acquired (MHz) | 621.6 | 621.6 | 0 | 675.3 | 675.3 | 0 |
| band 5: lowest output acquired (MHz) | 431.3 | 431.3 | 0 | 471.2 | 471.2 | 0 |
| band 5: highest output acquired (MHz) | 553.6 | 553.6 | 0 | 604.7 | 604.7 | 0 |
| band 6: lowest output acquired (MHz) | 389.2 | 389.2 | 0 | 427.0 | 427.0 | 0 |
| band 6: highest output acquired (MHz) | 499.6 | 499.6 | 0 | 548.1 | 548.1 | 0 |
| band 7: lowest output acquired (MHz) | 355.5 | 355.5 | 0 | 389.6 | 389.6 | 0 |
| band 7: highest output acquired (MHz) | 456.3 | 456.3 | 0 | 500.1 | 500.1 | 0 |
| `theta_under` | 0.8905 | 0.8905 | 0 | 0.8905 | 0.8905 | 0 |
| `theta_over` | 1.1430 | 1.1430 | 0 | 1.1430 | 1.1430 | 0 |
| `fout_min_mhz` | 355.5 | 355.5 | 0 | 389.6 | 389.6 | 0 |
| `fout_max_mhz` | 1198.9 | 1198.9 | 0 | 1287.6 | 1287.6 | 0 |
| `band_overlap_min_pct` | 18.2 | 18.2 | 0 | 24.9 | 24.9 | 0 |
| first band accepted at 75 MHz: lock vctrl (V) | 0.7865 | 0.7866 | +0.01 % | 0.8080 | 0.8080 | 0 |
| first band accepted at 75 MHz: K_dl at lock (ns/V) | 57.2 | 57.8 | +1.05 % | 71.0 | 70.6 | -0.56 % |
| second band accepted at 75 MHz: lock vctrl (V) | 0.8187 | 0.8184 | -0.04 % | 0.8298 | 0.8300 | +0.02 % |
| second band accepted at 75 MHz: K_dl at lock (ns/V) | 47.8 | 48.7 | +1.88 % | 63.0 | 62.3 | -1.11 % |
| band search at 62.5 MHz: band, count, code | 4, 43, 4 | 4, 43, 4 | 0 | 5, 34, 1 | 5, 34, 1 | 0 |
| band search at 75 MHz: band, count, code | 3, 55, 7 | 3, 55, 7 | 0 | 4, 44, 4 | 4, 44, 4 | 0 |
| band search at 87.5 MHz: band, count, code | 3, 74, 10 | 3, 74, 10 | 0 | 3, 52, 7 | 3, 52, 7 | 0 |
| `pd_band` | 3 | 3 | 0 | 4 | 4 | 0 |
| code at 62.5 MHz: K_pd (uA) | 35.33 | 35.23 | -0.28 % | 29.54 | 29.25 | -0.98 % |
| code at 62.5 MHz: offset (ps) | +6.49 | +6.40 | -1.39 % | +8.39 | +8.29 | -1.19 % |
| code at 62.5 MHz: least charge beyond saturation (%) | 99.8 | 100.0 | +0.20 % | 99.7 | 99.8 | +0.10 % |
| code at 62.5 MHz: grows to saturation | 1 | 1 | 0 | 1 | 1 | 0 |
| code at 62.5 MHz: charge at -2000 ps (fC) | -10.62 | -10.60 | +0.19 % | -7.20 | -7.16 | +0.56 % |
| code at 62.5 MHz: charge at -1500 ps (fC) | -10.59 | -10.54 | +0.47 % | -7.21 | -7.18 | +0.42 % |
| code at 62.5 MHz: charge at +1500 ps (fC) | +10.47 | +10.41 | -0.57 % | +6.66 | +6.63 | -0.45 % |
| code at 62.5 MHz: charge at +2000 ps (fC) | +10.45 | +10.43 | -0.19 % | +6.66 | +6.62 | -0.60 % |
| code at 75 MHz: K_pd (uA) | 42.90 | 42.95 | +0.12 % | 37.42 | 37.42 | 0 |
| code at 75 MHz: offset (ps) | +5.47 | +5.47 | 0 | +6.54 | +6.55 | +0.15 % |
| code at 75 MHz: least charge beyond saturation (%) | 99.7 | 100.0 | +0.30 % | 99.7 | 99.6 | -0.10 % |
| code at 75 MHz: grows to saturation | 1 | 1 | 0 | 1 | 1 | 0 |
| code at 75 MHz: charge at -2000 ps (fC) | -13.26 | -13.34 | -0.60 % | -9.92 | -9.91 | +0.10 % |
| code at 75 MHz: charge at -1500 ps (fC) | -13.30 | -13.31 | -0.08 % | -9.95 | -9.95 | 0 |
| code at 75 MHz: charge at +1500 ps (fC) | +13.04 | +13.04 | 0 | +9.14 | +9.14 | 0 |
| code at 75 MHz: charge at +2000 ps (fC) | +13.05 | +13.07 | +0.15 % | +9.13 | +9.13 | 0 |
| code at 87.5 MHz: K_pd (uA) | 58.21 | 58.29 | +0.14 % | 44.76 | 44.61 | -0.34 % |
| code at 87.5 MHz: offset (ps) | +4.90 | +4.90 | 0 | +5.45 | +5.47 | +0.37 % |
| code at 87.5 MHz: least charge beyond saturation (%) | 100.0 | 99.8 | -0.20 % | 100.0 | 100.0 | 0 |
| code at 87.5 MHz: grows to saturation | 1 | 1 | 0 | 1 | 1 | 0 |
| code at 87.5 MHz: charge at -2000 ps (fC) | -17.32 | -17.32 | 0 | -12.39 | -12.43 | -0.32 % |
| code at 87.5 MHz: charge at -1500 ps (fC) | -17.32 | -17.31 | +0.06 % | -12.39 | -12.35 | +0.32 % |
| code at 87.5 MHz: charge at +1500 ps (fC) | +17.97 | +17.99 | +0.11 % | +11.28 | +11.24 | -0.35 % |
| code at 87.5 MHz: charge at +2000 ps (fC) | +18.00 | +17.95 | -0.28 % | +11.36 | +11.33 | -0.26 % |
| `pd_trim` | 7 | 7 | 0 | 4 | 4 | 0 |
| `pd_vctrl_v` | 0.787 | 0.787 | 0 | 0.808 | 0.808 | 0 |
| pdcp: Q at -2000 ps (fC) | -13.265 | -13.338 | -0.55 % | -9.924 | -9.908 | +0.16 % |
| pdcp: Q at -1500 ps (fC) | -13.304 | -13.313 | -0.07 % | -9.950 | -9.950 | 0 |
| pdcp: Q at -1000 ps (fC) | -13.060 | -13.052 | +0.06 % | -9.870 | -9.870 | 0 |
| pdcp: Q at -750 ps (fC) | -12.693 | -12.672 | +0.17 % | -9.689 | -9.693 | -0.04 % |
| pdcp: Q at -500 ps (fC) | -11.853 | -11.868 | -0.13 % | -9.219 | -9.219 | 0 |
| pdcp: Q at -250 ps (fC) | -9.170 | -9.174 | -0.04 % | -7.455 | -7.455 | 0 |
| pdcp: Q at -100 ps (fC) | -4.661 | -4.646 | +0.32 % | -3.696 | -3.696 | 0 |
| pdcp: Q at -50 ps (fC) | -2.416 | -2.418 | -0.08 % | -2.148 | -2.148 | 0 |
| pdcp: Q at -25 ps (fC) | -1.297 | -1.301 | -0.31 % | -1.150 | -1.150 | 0 |
| pdcp: Q at -10 ps (fC) | -0.651 | -0.651 | 0 | -0.609 | -0.609 | 0 |
| pdcp: Q at +0 ps (fC) | -0.235 | -0.235 | 0 | -0.245 | -0.245 | 0 |
| pdcp: Q at +10 ps (fC) | +0.183 | +0.186 | +1.64 % | +0.124 | +0.123 | -0.81 % |
| pdcp: Q at +25 ps (fC) | +0.801 | +0.802 | +0.12 % | +0.637 | +0.637 | 0 |
| pdcp: Q at +50 ps (fC) | +1.903 | +1.903 | 0 | +1.640 | +1.640 | 0 |
| pdcp: Q at +100 ps (fC) | +4.515 | +4.547 | +0.71 % | +4.099 | +4.099 | 0 |
| pdcp: Q at +250 ps (fC) | +8.971 | +8.984 | +0.14 % | +6.856 | +6.856 | 0 |
| pdcp: Q at +500 ps (fC) | +11.616 | +11.561 | -0.47 % | +8.520 | +8.520 | 0 |
| pdcp: Q at +750 ps (fC) | +12.500 | +12.486 | -0.11 % | +8.929 | +8.930 | +0.01 % |
| pdcp: Q at +1000 ps (fC) | +12.809 | +12.810 | +0.01 % | +9.076 | +9.076 | 0 |
| pdcp: Q at +1500 ps (fC) | +13.041 | +13.043 | +0.02 % | +9.139 | +9.139 | 0 |
| pdcp: Q at +2000 ps (fC) | +13.051 | +13.069 | +0.14 % | +9.127 | +9.127 | 0 |
| `pd_kpd_ua` | 42.90 | 42.95 | +0.12 % | 37.42 | 37.42 | 0 |
| `pd_offset_ps` | 5.47 | 5.47 | 0 | 6.54 | 6.55 | +0.15 % |
| `pd_linear_ps` | 100 | 100 | 0 | 100 | 100 | 0 |
| `pd_qsat_fc` | 13.051 | 13.069 | +0.14 % | 9.127 | 9.127 | 0 |
| `pd_qsat_over_kpd_ps` | 304 | 304 | 0 | 244 | 244 | 0 |
| `pd_monotonic` | 0 | 1 | flag, 0 to 1 | 0 | 0 | 0 |
| `pd_saturation_hold_pct` | 99.7 | 99.8 | +0.10 % | 99.7 | 99.6 | -0.10 % |
| `pd_grows_to_saturation` | 1 | 1 | 0 | 1 | 1 | 0 |
| `pd_latency_ns` | 1.741 | 1.740 | -0.06 % | 1.321 | 1.321 | 0 |

The core time below is in core-minutes. The CI run shared the machine with CI's other simulations,
so its column is not comparable with the others. For the side-by-side columns the decks that both
benches had written were run again, those without the change one after another in one stream and
those with it in another, two such pairs at once, so that every pair saw the same load. The two
pairs are given as run 1 / run 2. The bench runs with the change are the runs of the figure table.

| deck, tt | CI run | side by side, before | side by side, after | bench run, after |
|---|---|---|---|---|
| band table (after: delays at v_preset only) | 2.06 | 1.88 / 1.94 | 0.61 / 0.60 | 0.77 |
| band ends | | | 1.03 / 1.02 | 1.14 |
| gain | 0.39 | 0.35 / 0.34 | 0.31 / 0.32 | 0.35 |
| window0 | 0.51 | 0.54 / 0.47 | 0.39 / 0.39 | 0.60 |
| comparator, code 4 (62.5 MHz) | 2.06 | 1.85 / 2.00 | | |
| comparator, code 7 (75 MHz) | 1.92 | 1.89 / 1.80 | | |
| comparator, code 10 (87.5 MHz) | 2.16 | 1.88 / 1.99 | | |
| comparator, codes 7, 4 and 10 | | | 4.27 / 4.20 | 3.92 |
| all | 9.1 | 8.39 / 8.54 | 6.61 / 6.53 | 6.8 |

| deck, ff_cold | CI run | side by side, before | side by side, after | bench run, after |
|---|---|---|---|---|
| band table (after: delays at v_preset only) | 4.70 | 3.82 / 3.90 | 1.37 / 1.28 | 1.37 |
| band ends | | | 2.07 / 2.05 | 2.10 |
| gain | 1.46 | 1.08 / 1.09 | 0.92 / 0.94 | 0.99 |
| window0 | 0.88 | 0.84 / 1.03 | 0.57 / 0.63 | 0.98 |
| comparator, code 1 (62.5 MHz) | 2.07 | 1.86 / 1.81 | | |
| comparator, code 4 (75 MHz) | 2.14 | 1.96 / 1.89 | | |
| comparator, code 7 (87.5 MHz) | 2.17 | 1.81 / 1.95 | | |
| comparator, codes 4, 1 and 7 | | | 4.35 / 4.28 | 5.02 |
| all | 13.4 | 11.37 / 11.67 | 9.28 / 9.18 | 10.5 |

Side by side the change takes 21 and 23 % less core time at tt and 18 and 21 % less at ff_cold.
The runs take 7 and 5 % fewer Newton iterations (443 407 against 475 825 at tt, 604 740 against
639 219 at ff_cold, from ngspice's `rusage`), and KLU does the rest. Alone, the bench took 5.4 and
8.1 minutes of wall time at tt and ff_cold with the change and 4.9 and 8.3 without it. The
comparator codes now run one after another, while the two band table runs go side by side with the
window run.

The runs were of the schematic. They ran on 24 December 2026 on the working tree of commit c41e6f8
with this change. The runs without it ran on a copy of commit c4ec8bd. Both hold the line bench's
inputs of cc165f5 (the cells, benches/line, the corner headers, the parameter sets and every module
that the bench imports), apart from the simulator slot handling in kuntap.spice. The copy printed the
same figures as the CI run at both corners. A run with the change at ss_hot (`python3 -m kuntap.line
--corner ss_hot`, alone) gave every figure within 0.62 % of the CI run except the offsets of the
two codes that now follow another code's sweep, +0.24 ps (+3.5 %) at code 9 and +0.20 ps (+4.6 %)
at code 14. Against the 10 ps limit of the comparator's offset row that is 2.4 % and 2.0 %. There
the zero-error charge settles about 0.2 ps further from zero after a sweep than after the operating
point, and in the CI run it wandered between -0.299 and -0.340 fC over the seven cycles up to the
zero-error read of code 9. `python3 -m pytest -q tests` passes.

Some cuts failed the 3 % test. KLU on the delays at v_preset moved the least overlap at ff_cold from
24.9 to 22.5 %, and shorter bounds at v_preset and 80 mV under it, in one run, moved it to 23.8 %.
Six settling cycles instead of ten at the head of the comparator run moved the offset of code 4 at
tt by +4.2 %, and at ss_hot the comparator reaches its gain only from about the tenth cycle after
power-up (comparator notes). Two cycles after each trim step instead of four moved the offsets of
the later codes by up to 3.9 %. One cycle per error, in a monotonic order, read charges up to 17 %
off. A window step of 200 or 400 ps gave the same flags at ff_cold but only 5 % fewer Newton
iterations, so it was not taken.

## Open points

At ss_hot the gain at lock is lower than at the other corners. There the switching devices in
series with the starving devices are slow, so a smaller part of the delay follows the starving
current. Wider switching devices would lift it, at the cost of input load and power. They have not
been tried.

The whole loop at tt with the new line (loop bench, band 3, trim 8, started at 0.7968 V with
--vstart, schematic, 21 Dec 2026) settled from -575 ps to about +6 ps in the start segment and
read locked there, with a static error of 6.2 ps and 3.1 ps of wander. In both step segments it
reached the step within about 12 cycles and then crept by 5 to 10 ps over the next ten, so the
wander (6.0 and 10.7 ps) failed the 5 ps of the lock definition and the run reads unlocked. The
error fell by about 0.81 a cycle after the start slew and 0.85 after the +0.5 % step, a loop factor
of 0.15 to 0.19 at trim 8. Power in lock was 3.15 mW against 3.34 mW with the first line. The
slow creep has not been traced. The bias mirrors were first thought to settle within about a
cycle, but the step deck in "Bias stage noise set the random jitter" shows that the first stage's
rails took two to three periods, so they remain a suspect for that run.

The loop bench's own line probe reads the line at 0.8, 0.9 and 1.0 V and asks for the start
delay (T - 650 ps) between them. With the new line band 3 locks at about 0.786 V at tt, so the
probe refuses it. The run above therefore took its start vctrl from the line bench's band table.

**Curve decks out of memory.** The tuning-curve decks hold ten lines of ten cells each, and one such
ngspice run takes about 4 GB whether or not only the monitors are saved. With the three corners
swept side by side, two decks each, beside other simulations, the kernel killed several runs for
memory, and the bench reported them as "ngspice exit -9". `make curves` now sweeps one corner at a
time, and a bench drops its queued decks once one has failed.

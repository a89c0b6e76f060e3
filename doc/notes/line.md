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

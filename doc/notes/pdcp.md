# kt_pdcp: design failures met and fixed

**A subcircuit parameter named `ln`.** The first netlist gave the inverter helper length parameters
`ln` and `lp`, and every instance failed with "Expression err: ln", because `ln` is ngspice's
natural logarithm. The parameters are now `lenn` and `lenp`.

**Multi-finger devices and mixed widths.** A trim group written as one pfet_01v8 with `nf=8`
stopped the run with "Fatal: Drout is negative" in the kit's bin for that width. Wider single
devices are no way out either: at l=0.25 the drain current per micron of width falls by a factor
of two from w=0.5 to w=8 because of the binning and the narrow-width effect. Every ratioed device
in the block is therefore a repeated instance of one unit size.

**Trim array in the signal mirror.** The first pump scaled the comparator currents through a
ratio mirror of 55 minimum PMOS units. At 10 uA those units sat in weak inversion on about 100 fF
of gate. The mirror took nanoseconds to relax after each window, and its tail reached the up and
down outputs at different drain voltages, so the offset was -25 ps. The trim now sets the length of
the comparison window instead, through the current of a starved ramp taken from a DC ratio
mirror. The signal mirrors are a few units each.

**Ramp delays twice as long as estimated.** The starved ramps first took 1.3 ns where 0.7 ns was
intended, because the kit MIM of w=l=3 is about 45 fF rather than the 18 fF guessed from
2 fF/um2, and the switched ramp sources pulled the ib_pd pin down by 60 mV. The ramps now use the
1 um by 1 um MIM and take their current from a bias diode of their own with a decoupling
capacitor.

**Common-mode charge through unequal paths.** With both comparator branches carrying the set
current during the window, the up path (one PMOS mirror) and the down path (PMOS then NMOS
mirror) passed about 5 fC of common-mode charge each cycle at slightly different gains, and the
offset was -33 ps. A PMOS source of about 0.7 I_set now feeds each comparator drain, so the pump
mirrors carry only the part of the current above that, and the offset fell to about 5 ps.

**Replica integrating longer than the later integrator.** The replica's steering was first driven
by NOR(P0', P8') and an inverter. The rising and falling delays of those gates differ, so the
replica peak sat 16 mV above the later integrator's. Every integrator now steers through a series
pair of PMOS switches, driven by P0' and P8' for the replica and by one pulse twice for IntU and
IntD, so all three see the same gates.

**Short windows at the low trim codes.** With the window ramp at about 0.3 ns and a 3:2 pump
mirror, the lowest codes gave almost no charge, because the fixed gate delays at both window edges
were a large part of so short a window. The window now carries the gain (about 0.6 ns at mid
trim) through 1:1 pump mirrors, and the trim ratio is (17 + trim)/(37 - trim), which spans
-42 % to +62 % of the window in steps under 7.5 %. The charge still does not follow the window in
proportion, for the reasons in the next two notes.

**A trim bench that alternated the sign of the error.** Alternating +25 ps and -25 ps from one
cycle to the next gave half the gain of steady errors. The feedback had not settled in five cycles,
and the pump mirrors relax slowly after each window, so each measured cycle carried part of the
previous one. The trim bench now holds the error steady in each run, and the transfer bench
measures cycles 8 and 9. The feedback capacitor went from 16 um to 12 um square so that the loop
settles in about five cycles.

**Integrator reset inside the window.** The NAND that raises reset_int switched one gate ahead of
the window's NOR and inverter, so the integrators started to discharge 80 ps before the comparator
currents were steered away. Two inverters now follow the NAND.

**Idle leakage through the down path at ss_hot.** Between windows the PMOS mirror gates are still
relaxing, and at 125 C the outputs leak tens of nA. The down path's PMOS output drove the NMOS
sink diode at 0.45 V while the up output faced vctrl at 0.85 V. Drain-induced barrier lowering
then gave a net -50 nA into vctrl all cycle, and the offset was 10.6 ps. The pump mirrors are now
l=0.5 (PMOS) and l=1 (NMOS sink), and the subtraction is 0.8 I_set. The ss_hot offset fell to
about 6 ps.

**Charge that does not scale with the window.** At tt the window grows by 1.58 from code 0 to
code 8 while the charge grows by only 1.29. Two causes were found. The peak clamp, sized to carry
20 uA at the knee, leaks about 1 uA at the set point, so every peak droops by about 20 mV in
0.4 ns. Outside the window the 0.8 I_set source pulls both comparator drains up to about 1.5 V,
and the drain of the later comparator has not come down when the window opens, so the charge
shared into the pump mirrors depends on e but not on the window length. Switching the
subtraction with the window and parking both drains on a shared diode restores the scaling
(charge ratio 1.69 for a window ratio of 1.58). It also raises the common-mode charge in the
pump mirrors, and the ss_hot offset goes to 16 ps, so that change is not in the netlist.

**No charge for the first 22 cycles at ss_hot.** The transfer sweep was first split into four
decks that run side by side, each settling for 12 cycles at zero error. At ss_hot the first two
error points of every deck gave only the idle charge, and the comparator began to answer about 22
to 25 cycles after power-up, whatever the sign or size of the error. The cause is the
pulse-control feedback node. While the block is enabled it has no DC path, so its starting level
is whatever the operating point or the last standby left there. At ss_hot the operating point put
it at 0.19 V (0.9 V at tt), where the single integrator control device is off, so all three
integrators stayed near 0 V and neither the comparator nor the replica carried current. The set
current then raised the node by about 22 mV a cycle until the replica began to answer in cycle
23. A standby exit has the same start, because the preset ties the node to the bias pin, which
standby pulls to ground. The integrator current now comes from four bias units, three on the bias
pin and one under the feedback, into a bias diode of four units, so each integrator still mirrors
1:2. From any feedback level the integrators carry at least three quarters of their current, and
the comparator answers from the first cycle. The feedback capacitor went from 12 um to 6 um square
so that the feedback loop keeps its gain. The feedback still has to slew from where it starts, at
about 50 mV a cycle on the set current. At ss_hot the charge is 58 % of its final value in the
first cycle after power-up and within 10 % from the eleventh. After a standby exit the bias pin
is back in four cycles, the charge is 74 % to 90 % of its final value from then on, and within
10 % from the fifteenth cycle (start bench below). So the comparator now answers at once, but it
reaches its full gain later than the few cycles asked for.

**Set pulses too short for a loaded latch.** The rising-edge set pulses were five gate delays
wide. Once the stale half-pair detector also loaded the latch outputs, the pulse at ss_hot pulled
P0' only to 0.75 V, the latch never flipped, and no pair was ever compared. The delay chains now
have six inverters, so the pulses are seven gate delays wide, and the detector reads the hold
nodes rather than P0' and P8'.

**Stale half-pair after a lost reference pulse (DR-20).** The pulse latches used to wait for the
second edge however late it came. A lost pulse left P8 latched, and the next P0 paired with it a
whole period late. A NOR of the two hold nodes and of the overlap now marks one latch set alone.
That signal starts a starved ramp (the 6.5 um square MIM on the sequencer's ramp bias), and when
the ramp trips it clears both latches through the latch reset and resets the three integrators,
so no window opens for the stale pair and the integrators start the next pair from zero. The
ramp trips at about 3 ns at tt, above T/7 at 62.5 MHz (2.3 ns), the largest error that pwin
passes as a pair.

**A faster window that did not shorten the latency.** To bring the latency under 1.5 ns we tried
a window ramp with eight sources in place of four and a 2:3 pump mirror, so that a shorter window
would keep K_pd. K_pd rose to 52.5 uA at tt, but the window fell only from about 0.56 ns to
0.53 ns and the latency rose from 1.78 to 1.84 ns. Two effects set the timing. The ramp node is
kicked about 0.3 V above vdd when its start edge arrives, and recovering from that costs about
0.2 ns whatever the ramp current. The pump mirror gates also move slowly (mirror_up falls from
1.02 V to 0.55 V across the window and takes about 0.4 ns to return), so about half of the
charge at +100 ps reaches vctrl after the window has closed. That change is not in the netlist.
A shorter latency needs a pump mirror with a standing current, or a window that opens before the
reset delay ends, and both move the offset, so they were left for a later pass.

**Comparator gain that fell at ss_hot.** At trim 8 K_pd was 36.5 uA at tt and 25.8 uA at ss_hot,
although the bias unit is 8 % larger at ss_hot. Three things move the wrong way there. The reset
delay, a ramp and about eight gates, is 22 % longer, so the integrator slope that the replica sets
falls by 14 %. The comparator's g_m at its set current falls by 15 %, because the mobility drops
at 125 C and the beta multiplier's current follows 1/R. The window, a ramp on a mirror of that
same current, grew by only 6 %. With the line's gain also low at ss_hot, no single trim code
could serve tt and ss_hot in band 3. The window ramp now discharges small MIMs through a high_po
resistor and its switch, and the trim switches capacitance in steps of one 1 um square MIM (seven fixed,
up to fifteen switched). That RC time is 1.43 times longer at ss_hot than at tt, so K_pd at trim 8
is 0.83 of its old value at tt and 1.11 at ss_hot. The window is no longer (17 + trim)/(37 - trim)
of a nominal; its ramp goes as 7 + trim, 262 to 548 ps at tt. The loop-factor notes have the
figures.

**A 2:4 pump mirror added latency.** To raise K_pd we first doubled the pump mirror outputs on
two diode units. The four output gates slowed mirror_up and mirror_down, and the latency at
ss_hot went from 2.00 to 2.16 ns. One diode unit into two outputs gives the same gain on three
gate units, and the latency is 2.00 ns at ss_hot and 1.65 ns at tt.

## Figures

All figures below are from the schematic, simulated with ngspice on this machine on 21 December
2026 from the netlist before the RC window and the 1:2 pump mirrors, whose figures are in the
loop-factor notes. The transfer is the line bench's own (pdcp_jobs and
pdcp_transfer in kuntap/line.py), run for several trim codes by `python3 -m kuntap.pdcp transfer
--corner CORNER --trim 4 --trim 8 --trim 12`. The latency is now counted from the later edge at
the block's mon8 pin rather than from the start of the bench source's ramp, which is 16 ps
earlier at tt and 31 ps earlier at ss_hot. The vctrl of the tt rows is the lock vctrl of the tt
loop run below. The lock vctrl of ss_hot and ff_cold was not measured in this pass, so those rows
hold vctrl at 0.85 V, and none of the rows uses a trim code from the band-indexed table, which is
not written yet.

| corner | trim | vctrl (V) | K_pd (uA) | offset (ps) | linear (ps) | Qsat / K_pd (ps) | latency (ns) | monotonic |
|---|---|---|---|---|---|---|---|---|
| tt | 4 | 0.837 | 30.3 | +10.8 | 250 | 444 | 1.68 | yes |
| tt | 8 | 0.837 | 36.5 | +8.9 | 250 | 462 | 1.78 | yes |
| tt | 12 | 0.837 | 44.4 | +7.3 | 250 | 460 | 1.88 | yes |
| ss_hot | 4 | 0.85 | 21.1 | +20.4 | 250 | 473 | 1.93 | yes |
| ss_hot | 8 | 0.85 | 25.9 | +16.7 | 250 | 493 | 2.00 | yes |
| ss_hot | 12 | 0.85 | 31.2 | +13.9 | 250 | 512 | 2.10 | yes |
| ff_cold | 4 | 0.85 | 52.1 | +5.8 | 100 | 299 | 1.46 | no |
| ff_cold | 8 | 0.85 | 59.9 | +4.9 | 100 | 322 | 1.53 | yes |
| ff_cold | 12 | 0.85 | 74.2 | +3.9 | 100 | 292 | 1.63 | no |

Against the last CI run at trim 8 (K_pd 40.2, 26.4 and 67.9 uA, offset 9.7, 17.8 and 5.2 ps), the
offset moved little, K_pd fell by about a tenth at tt and ff_cold, and the saturated charge over
K_pd at ff_cold rose from 269 to 322 ps. The zero-error charge is -0.32 fC at tt, -0.43 fC at
ss_hot and -0.30 fC at ff_cold at every trim code, so the offset falls as the trim raises K_pd.
At ss_hot only trim 12 brings it under its 18 ps budget with margin, and trim 4 is over it at
20.4 ps. At tt every code is near the 10 ps budget and trim 4 is over it. The ff_cold transfer at
trims 4 and 12 is not monotonic at its end, because the charge at +2000 ps is 0.4 % and 2.6 %
below that at +1000 ps. Qsat / K_pd stays above 250 ps everywhere. The latency is met only at
ff_cold trim 4 (1.46 ns). It is 1.53 to 1.63 ns at the other ff_cold codes, 1.68 to 1.88 ns at tt
and 1.93 to 2.10 ns at ss_hot, against 1.5 ns, so that item is still open (see the note on the
faster window above). Each part of the transfer took 4 to 6 minutes with up to eleven other
simulations on the machine, against the 3 minutes asked at tt. Each part now settles for 16
cycles at zero error instead of 30, which covers the ss_hot start below.

The start bench (`python3 -m kuntap.pdcp start --corner CORNER --error 100`, with `--standby 8`
for a standby exit after eight cycles with the block and kt_bias in standby) gives the charge of
every cycle at +100 ps, trim 8 and vctrl 0.85 V.

| run | first cycle with charge | charge then, of final | within 10 % from cycle |
|---|---|---|---|
| ss_hot, power-up | 1 | 58 % | 11 |
| ss_hot, standby exit | 4 (bias restarting) | 74 % to 90 % | 15 |
| tt, power-up | 1 | 37 % | 4 |
| tt, standby exit | 2 (bias restarting) | 40 % to 95 % | 12 |
| ff_cold, power-up | 1 | 24 % | 5 |

At power-up the first cycle also carries the settling of the operating point, and at a standby
exit the cycle in which the bias returns gives a kick (+10.1 fC and then -2.6 fC at tt, +8.6 fC at
ss_hot) that is not an error signal. The ff_cold run starts with the feedback at 0.95 V, above
its set point, and undershoots to 0.49 V before settling. A standby exit at ff_cold was not run.
The requirement that the comparator give its full charge within a few cycles is met at tt and
ff_cold after power-up, and not at ss_hot or after a standby exit, where it takes 11 to 15 cycles.

The stale half-pair clear was taken on the block alone by `python3 -m kuntap.pdcp drop --corner
CORNER --error 100`, which removes P0 at cycle 10 and P8 at cycle 11 from a steady +100 ps error.
The clear fired once for each half-pair at every corner, 2.9 to 3.0 ns after the lone edge at tt,
3.1 to 3.2 ns at ss_hot and 2.6 to 2.7 ns at ff_cold. No window opened for either lone edge. The
two cycles gave -1.5 and -0.5 fC at tt (steady +4.0 fC), and the next pair gave +6.0 fC, half a
steady charge more than usual, before the block returned to its steady charge. At ff_cold the
clear comes only 0.6 ns after the +2000 ps point of the transfer, which may be why the charge
there falls slightly below that at +1000 ps.

The whole loop at tt (`python3 -m kuntap.loop --corner tt`, band 3, trim 8, 56.5 minutes) locked in
all three segments with this comparator: locked 1, start_error_ps 1701.19, static_phase_error_ps
7.65, dj_pp_ps 16.75, power 3.40 mW, lock vctrl 0.8365 to 0.8371 V.

The lost pulse in the whole loop is run by `python3 -m kuntap.pdcp loop_drop --corner tt --band 3
--trim 8 --vstart 0.7865 --cycles 28 --drop 14 --maxstep 16.5`, with reference pulse 14 left out
and a largest step of 16.5 ps (the bench's default is 33 ps). vctrl starts at the lock point of
band 3 that the loop bench's probe gives on the V-to-I line (0.7865 V, K_dl 60.2 ns/V). With both
halves of the DR-20 fix in (schematic, 21 December 2026), the stale clear fired in cycles 14 and 15
(and once in cycle 0, at start-up), no comparator window opened in cycles 14 to 16, because pwin
closes on the lone under sample after the long period, and the window generator raised no flag.
vctrl moved by 0.1 mV at most. The error was -1.7 ps over the four pairs before the drop and +7.2
ps at most after it (cycle 17), so it never left 10 ps, and it settled near +4 ps.

The same command on the netlist before the window generator's second under flop, the same day,
raised vunder in cycle 15 and vctrl fell 4.6 mV. The error then reached +234 ps in cycle 17 and was
still +12 ps at the last pair (cycle 26), so it had not come back within 10 ps after twelve cycles.
On the first line bias (K_dl near 95 ns/V) the same fault had given +337 ps. The run without the
flop also raised vunder in cycle 0, from the flops' operating point, and so was still 10 ps from
lock when the pulse was dropped.

At 8.25 ps the run with the fix gave the same flags and windows and +7.0 ps at most after the drop
(1.8 % less), and at the bench's default of 33 ps +7.5 ps (4 % more). The run before the fix gave
+236 ps at 33 ps (1 % more). The runs with the fix took about 7, 10 and 18 minutes at 33, 16.5 and
8.25 ps, with other simulations on the machine.

## Fault: the transfer moves with the simulator's time step

At ff_cold, trim 1 and vctrl 0.808 V, the block deck of the line bench (`line.pdcp_deck`) was run
three times on 21 December 2026 (schematic, kit start-up settings) with the errors that the
transistor loop saw after its period step in a loop bench run at ff_cold under `signoff sim` on the
wider V-to-I stage, the same day, before the parameter sets were measured again, first each for one
cycle as in the loop, then each held for three cycles as the model's block run does. Only the
largest time step changed between the runs. Charge a cycle, one cycle and held:

| error | 50 ps step | 33 ps step | 10 ps step | in that loop run (33 ps), from vctrl |
|---|---|---|---|---|
| -70.4 ps | -3.00, -3.10 fC | -3.89, -4.01 fC | -3.45, -3.56 fC | -3.26 fC |
| -47.4 ps | -2.30, -2.42 fC | -2.63, -2.62 fC | -2.50, -2.48 fC | -2.19 fC |
| -31.0 ps | -1.41, -1.30 fC | -1.57, -1.50 fC | -1.76, -1.74 fC | -1.69 fC |
| -17.5 ps | -0.54, -0.60 fC | -0.78, -0.81 fC | -1.11, -1.09 fC | -0.90 fC |
| -12.8 ps | -0.98, -0.93 fC | -0.90, -0.86 fC | -0.92, -0.91 fC | |
| -6.3 ps | -0.48, -0.47 fC | -0.44, -0.43 fC | -0.61, -0.60 fC | |

The one-cycle and held charges agree within a few percent, so the comparator carries no memory
from one cycle to the next that matters to the model. The transfer itself does move with the step.
At 50 and 33 ps it is not even monotonic (-12.8 ps gives more charge than -17.5 ps), while at 10 ps
it is smooth at about 44 uA. The comparator turns the time between two edges into charge, and with
edges of 50 to 100 ps and a step of 33 to 50 ps the place of each edge on the time grid sets a
part of the result. Both the model's block run (50 ps) and the transistor loop (33 ps) carry this
error, so the model agreement row compares two numerically different comparators. A convergence
run at 10 and 5 ps, and a cheaper block run (one cycle an error, a short settle, since the memory
is small), are the next steps. The 10 ps run took about 14 minutes for 56 cycles with the CI run
beside it.

## Time step for the comparator's block run

The convergence run asked for above was made on 21 December 2026 (commit 968ae9a, schematic, kit
start-up settings, a CI run on the machine beside it). A script outside the tree ran
`line.pdcp_deck` with the same schedule as before (ten cycles at zero error, the loop's errors one
cycle each, six at zero, then each error held for three cycles, 56 cycles in all) and changed only
the largest time step. At ff_cold (trim 1, vctrl 0.808 V) the errors were those of the earlier
runs. At tt (trim 8, vctrl 0.786 V) they were -81.2, -73.6, -52.2, -38.0, -18.8, -10.1, -8.0, -4.3,
-1.1 and +0.4 ps. The 50, 33 and 10 ps columns at ff_cold are the runs of the section above,
whose core time was not recorded. Held charge a cycle, in fC:

| error at ff_cold | 50 ps | 33 ps | 20 ps | 10 ps | 5 ps |
|---|---|---|---|---|---|
| -70.4 ps | -3.09 | -4.01 | -3.42 | -3.56 | -3.57 |
| -58.5 ps | -3.28 | -3.64 | -3.10 | -2.99 | -3.02 |
| -47.4 ps | -2.42 | -2.62 | -2.40 | -2.48 | -2.50 |
| -31.0 ps | -1.30 | -1.50 | -1.68 | -1.74 | -1.74 |
| -17.5 ps | -0.60 | -0.81 | -1.05 | -1.09 | -1.12 |
| -12.8 ps | -0.93 | -0.86 | -0.93 | -0.91 | -0.91 |
| -6.3 ps | -0.47 | -0.43 | -0.70 | -0.60 | -0.61 |
| -2.9 ps | -0.38 | -0.37 | -0.42 | -0.47 | -0.46 |
| -0.7 ps | -0.32 | -0.33 | -0.35 | -0.36 | -0.36 |

| error at tt | 50 ps | 20 ps | 10 ps | 5 ps |
|---|---|---|---|---|
| -81.2 ps | -5.50 | -5.48 | -5.29 | -5.27 |
| -73.6 ps | -4.80 | -4.85 | -4.81 | -4.79 |
| -52.2 ps | -3.44 | -3.44 | -3.46 | -3.44 |
| -38.0 ps | -2.37 | -2.61 | -2.54 | -2.56 |
| -18.8 ps | -1.63 | -1.25 | -1.39 | -1.40 |
| -10.1 ps | -0.75 | -0.72 | -0.85 | -0.87 |
| -8.0 ps | -0.92 | -0.88 | -0.75 | -0.75 |
| -4.3 ps | -0.46 | -0.65 | -0.55 | -0.53 |
| -1.1 ps | -0.31 | -0.39 | -0.34 | -0.34 |
| +0.4 ps | -0.20 | -0.26 | -0.25 | -0.25 |

The deviation below is taken from the 5 ps run over all twenty charges (one-cycle and held). The
slope is a straight line through the held charges within 31.5 ps of zero error, on the one side
that the sequence covers, so it stands in for K_pd but is not the model's fit.

| figure | ff_cold 50 ps | 33 ps | 20 ps | 10 ps | 5 ps | tt 50 ps | 20 ps | 10 ps | 5 ps |
|---|---|---|---|---|---|---|---|---|---|
| worst deviation | 52 % | 32 % | 15 % | 3.2 % | | 23 % | 23 % | 2.7 % | |
| rms deviation | 22 % | 18 % | 6.3 % | 1.5 % | | 11 % | 12 % | 1.2 % | |
| slope (uA) | 31.3 | 39.8 | 42.3 | 45.1 | 45.6 | 72.9 | 48.5 | 58.8 | 59.4 |
| charge falls with error everywhere | no | no | yes | yes | yes | no | no | yes | yes |
| time points | 17 248 | 24 644 | 39 279 | 76 964 | 152 502 | 16 936 | 39 296 | 77 007 | 152 572 |
| core minutes | | | 5.3 | | 14.1 | 2.3 | 5.0 | 9.1 | 14.4 |

To check the 5 ps reference, the one-cycle part alone (22 cycles) was run at ff_cold with a 2.5 ps
step. Its charges lie within 0.3 % of the 5 ps ones (slope 45.9 uA, 12.1 core minutes). So the
charge settles to within 2 % at every point at 5 ps, and in rms and in the slope (1 %) at 10 ps,
where the worst single points are 2.7 % and 3.2 % off. At 20 ps and above the transfer is off by
6 to 22 % rms and by up to half at single points, and the 50 ps slope is 31 % low at ff_cold and
23 % high at tt. The number of time points goes as the inverse of the largest step in every run, and
the core time grows a little more slowly.

Runs at ff_cold tried to get the same accuracy from ngspice's own controls at a coarse step.

| option at 50 ps | worst deviation | rms deviation | slope (uA) | time points | core minutes |
|---|---|---|---|---|---|
| none (trap) | 52 % | 22 % | 31.3 | 17 248 | |
| reltol=1e-4 | 10 % | 4.4 % | 45.2 | 23 577 | 3.9 |
| trtol=1 | 6.7 % | 3.3 % | 44.3 | 21 944 | 3.6 |
| method=gear | 41 % | 20 % | 51.5 | 18 430 | 2.9 |

A tighter reltol or trtol lets the truncation-error control place more points on the edges, and
both bring the transfer back in order with 27 to 37 % more time points than the plain run, but
neither reaches 2 %. Gear gives a smooth transfer, but it is 20 % rms off with 13 % more slope, so
it does not help at this step. With trtol=1 at a 20 ps step the transfer was 5.7 % rms and 17 %
at worst off (-0.72 against -0.61 fC at -6.3 ps), at 4.4 core minutes, about as far off as the
plain 20 ps run.

We recommend a 10 ps step for the model's block run (`line.PD_STEP`), or 5 ps where every point
must be within 2 %. The model bench runs two comparator decks of 43 cycles a corner. From the
times above (taken with the CI run beside them, so on the high side) that is about 14
core-minutes a corner at 10 ps and 22 at 5 ps, against 3.5 at 50 ps, and half of each in wall time
with the two decks side by side. The loop bench's own step is in the loop notes.

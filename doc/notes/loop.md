# Closed-loop bench: design failures met

**Wrong edge pairing from an arbitrary start.** The first behavioural loop used a flip-flop phase
detector that was armed all the time. From a start with P8 650 ps early, the first P0 edge set its
flip-flop and waited for the P8 edge of the same launch, so the detector read the whole line delay D
as the error instead of D - T, drove vctrl to its upper end and stayed there. The pairing persists
once taken. The pulse generator is now armed only while pwin is high (pwin rises on a falling edge
of mon0) and is held cleared while pwin is low, so P8 of launch k-1 pairs with P0 of launch k. The
start named in the design review (Second review, R2-2) was run on the whole transistor loop with
`python3 -m kuntap.loop --corner tt --full --start-ratio 0.859 --cycles 68` on the night of 21 to 22
December 2026 (schematic of commit 25d7362, whose window generator is that of 0834de0). It starts
from an empty line 9T/64 short, with the preset open, the pump enabled, band 3 and trim 8, at vctrl
0.8252 V, which is the line probe's 11.880 ns at 0.8151 V and 11.252 ns at 0.8301 V interpolated on
log D. The first compared pair (cycle 2) read -1888 ps. vunder was then high in cycles 2 to 5, the
recovery current took vctrl down by 4.7 mV a cycle over cycles 2 to 4, and from cycle 6 the
comparator pulled the error in at about 60 ps a cycle from -1295 ps. vover never rose. All 63
compared pairs were of the right edges, no latch was cleared as a stale half-pair, and the error
stayed within 10 ps from cycle 33 to the end of the run (cycle 67). Over the last eight cycles the
mean error was +4.51 ps and the wander 5.60 ps. The run took 18.4 minutes (15.5 s of one core a
cycle, with the half-step run and three or four other simulations on the machine). Repeated with
`--maxstep 16.5e-12` (25.3 minutes), the run again paired every one of its 62 compared pairs right,
but vunder stayed high for one more cycle, the comparator started from -1070 ps at the same 60 ps a
cycle, and the error settled from cycle 29. The mean error moved by 1.5 % to +4.58 ps and is
converged. The wander fell to 0.11 ps, so most of the 5.6 ps at 33 ps is numerical. Neither the
wander nor the settling cycle, which moved by four cycles with the extra cycle of vunder, is
converged. The same command on 22 December 2026, on the window generator with its second under
flop (commit b44e62b, the flop started cleared), again compared 62 pairs with none wrong and no
stale half-pair. vunder rose one cycle later (cycles 3 to 6), the comparator started from
-1293 ps, and the error stayed within 10 ps from cycle 34. Over the last eight cycles the mean
error was +4.87 ps and the wander 1.22 ps. It took 23.1 minutes (19.7 s of one core a cycle).

**Operating point of the empty-line deck.** From the operating point alone, at 0.82 V, the window
generator came up with valid_q and over_q high, so vover and the recovery source ran from t = 0 and
pushed vctrl the wrong way. With only the flops' outputs set by `.ic`, the pwin flop, whose slave is
open while mon0 is low, took its master's stale one and raised pwin 0.13 ns into the run. The first
P0 edge then set its latch alone, and the stale half-pair detector cleared it after 2.9 ns, so even
that start paired right. benches/loop/empty.sp now sets every cleared flop's master and slave as a
standby clear leaves them, and the bench fails unless every line output sits within 10 % of a rail
at t = 0 and the reference, both flags and pwin stay low until the first reference edge. These `.ic`
lines name the window generator's internal nodes, so they must follow it when it changes.

**Start delay taken from the first edge.** The first line probe took the delay of the first edge
through a line that the operating point left empty. That edge is slower than the steady ones, so
the start error came out a nanosecond off. The probe now takes the third edge. It still reads
shorter errors than the loop itself sees at the same vctrl, because vbp settles over about 100 ns
behind its decoupling capacitor, so the start error in the loop is larger than the probe's target.
The start error is therefore measured in the loop run, at the first pair that the comparator acts
on (pwin high).

**Probe points where the line passes no edge.** The line is built for vctrl from about 0.75 V up,
and at 0.45 to 0.7 V its starving devices are so weak that no edge leaves cell 8 within four
periods. The probe now uses 0.8, 0.9 and 1.0 V, and the line bench takes a line that passes no
edge at 0.5 V as longer than the time it was watched, a lower bound on D.

**Run time.** A ten-cycle run of the whole loop at typical took 280 s of one core with other
simulations on the machine (trap, 33 ps maximum step); a relative tolerance of 3e-3 cut it to
240 s and a 100 ps maximum step did not help, because the local truncation error sets the step at
the many edges of the line and the combiner. The full run of 100 reference cycles therefore takes
about 45 minutes a corner.

**Time-outs in the first whole sign-off run.** With 40 minutes for the line bench and 60 for the
loop, signoff stopped the ff_cold loop and all three line runs, the latter in the phase-comparator
sweep, which steps at 10 ps over 122 cycles. The time-outs are now 100 and 110 minutes, and the
sweep runs only with `make pdcp`.

**Run time on a slower machine.** On a 2.0 GHz machine the loop costs 15, 19 and 24 s of one core
a reference cycle at ss_hot, tt and ff_cold with three runs side by side, after about 40 s of
subcircuit expansion (ngspice's `rusage`: 500 to 600 time points and about 4.6 Newton iterations
a point, three quarters of the time in device evaluation). Ten-cycle runs with five to seven
simulations on the machine took 326, 299 and 414 s at tt, ss_hot and ff_cold. At ff_cold, 116
cycles would have set the time of the whole CI run, so each segment is now only as long as its
error needs to settle to 1 ps at the loop factor that the probe's line gain gives with the design
K_pd and C_loop, plus the 16-cycle lock window, and never longer than before (56, 30 and 30
cycles). That keeps 56, 30 and 30 at tt and ss_hot and gives 40, 23 and 23 at ff_cold, where
the gain near the lock point is about 186 ns/V.

**Dirty start of the short transistor run.** From the operating point the window generator's
flops sit in whatever state the solver finds. In the last CI run at ff_cold vover rose in the first
cycle, before any edge had left the line, and the recovery source moved vctrl from 0.8077 V to
0.8178 V over the first two cycles. The error at the step was then -354 ps, well past the comparator's linear range of
100 ps at ff_cold, so the loop slewed and the fitted time constant came out at 5.19 cycles against
the model's 3.12. At tt the error was still falling from +161 ps when the period stepped, and no
decay could be fitted. The comparator's feedback node adds a third transient, because pwin is low
at the operating point, which presets the node to the bias pin, and it then has to slew to its
working level. None of these is in the model, which starts from lock.

The deck now sets the window generator's flops as a clear leaves them (valid and window flops low),
with the dead-line counter empty and the line taken as alive (revived high, slow_hold low), by
`.ic` lines in benches/loop/short.sp. The bench also holds pump_en low for the first four cycles,
as the controller does before lock wait. The comparator runs through that hold, because pwin rises
in the second cycle, so its feedback has settled before the pump acts. The circuit is unchanged.

We tried this first at ff_cold with the CI run's lock point (band 4, vctrl 0.8077 V), the pump off
for eight cycles and switched on at the step, on 21 December (schematic, run folder
build/run/loop_diag/ff_cold). No flag rose in the hold and vctrl stayed at 0.80770 V. The
comparator feedback went from 0.784 V (the bias pin) to between 0.750 and 0.761 V from the fourth
cycle on, and the open-loop error was +19 to +29 ps over cycles 4 to 7.

**Pump switched on at the step.** In that run the pump's first window moved vctrl up by 0.25 mV
for an early P8, about 4 fC of the wrong sign, and the error went from -41 ps to -53 ps over two
cycles before it decayed. The fitted time constant was 6.96 cycles against the model's 3.1. The
pump now comes on in the middle of the fifth cycle and runs closed for three cycles before the
step, so that its turn-on transient has decayed when the period steps. The fit now starts at the
first pair that closes a stepped period (the pair at the step's own edge still closes an
unstepped one) and leaves out that first pair, as the model's fit does.

**Vover for one cycle in the hold.** The first edge through the empty line is about 1.9 ns slow
(the first pair reads +1874 ps at tt), so the first valid sample at tt still finds it early in the
line and raises vover for one cycle (18.2 to 31.5 ns). vctrl moved by 0.04 mV over the open hold,
about 2 ps of error, so we left it. At ff_cold no flag rose in the hold.

### Bench runs with the clean start

`python3 -m kuntap.loop --corner C` on 21 December 2026 (schematic for the transistor figures,
the model on the committed parameter set for the settling), with six to eight other simulations
on the 8-core machine (load average about 8).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, trim, probed lock vctrl | 3, 8, 0.7858 V | 3, 8, 0.7875 V | 4, 8, 0.8077 V |
| cycles: hold (open, closed), after the step | 4 + 3, 21 | 4 + 3, 54 | 4 + 3, 14 |
| open-loop error before the pump comes on | +1.1 ps | +2.4 ps | +12.9 ps |
| comparator feedback at pump on, over the step | 0.7472 V, 0.7467 V | 0.7137 V, 0.7019 V | 0.7611 V, 0.7548 V |
| first errors after the step | -69.8, -68.3, -63.2, -55.4 ps | -59.9, -61.0, -59.4, -56.0 ps | -73.1, -73.2, -57.3, -39.7 ps |
| time constant, transistors against model | 7.32 against 6.44 cycles | 16.13 against 17.32 cycles | 3.45 against 3.11 cycles |
| tau_error_pct | 12.0 | 7.4 | 9.9 |
| static_phase_error_ps | 3.51 | 7.44 | 6.94 |
| dj_pp_ps | 33.84 | 24.82 | 47.26 |
| power_mw | 3.254 | 3.168 | 3.551 |
| locked | 1 | 1 | 1 |
| core time: lock probe, short run | 244 s, 887 s | 218 s, 1603 s | 499 s, 837 s |
| short run: time points, Newton iterations | 12 316, 64 618 | 25 644, 118 284 | 10 299, 68 819 |
| short run: parsing and subcircuit expansion | 95 s | 90 s | 89 s |

At ss_hot the comparator feedback was still 12 mV above its working level when the pump came on
and reached it two cycles later. vover rose for one cycle in the hold there too (18.6 to 31.9 ns),
and vctrl moved by 0.09 mV before the pump came on.

In the last CI run the time constants were 0.26 (no decay fitted) against 6.44 cycles at tt,
18.3 against 17.3 at ss_hot and 5.19 against 3.12 at ff_cold. The short run now costs 30 s (tt),
26 s (ss_hot) and 39 s (ff_cold) of one core a reference cycle on this loaded machine, two to
three times the 10 to 17 s seen earlier with four to eight runs side by side, so the core times
above are well over the targets of 8 minutes at tt and ff_cold and 15 at ss_hot. At 12 s a cycle
and 25 s to load, the 28 cycles at tt would take 6.0 minutes, the 61 at ss_hot 12.6 and the 21 at
ff_cold 4.6, before the lock probe. We did not measure the bench on an idle machine.

## Time constant after the step

The model_agreement row compares the time constant of the error's decay after the +0.5 % period
step. On the transistor side it is fitted to the pair errors of the stepped cycles with the
three-term least-squares fit e[k] = final + amplitude * r^k, leaving out the first stepped pair,
whose edge was already in the line when the charge for it arrived.

With the comparator's block runs at 5 ps, the parameter sets measured again at that step and the
loop at 16.5 ps, the clean-clone CI run of commit 76ed1c8 (22 December 2026) read 3.04 against 3.11
cycles at tt (2.2 %), 5.04 against 5.34 at ss_hot (5.8 %) and 3.41 against 3.92 at ff_cold
(15.0 %), so the row is met at every corner. The paragraphs below were written at the coarse
steps, 50 ps for the block runs and 33 ps for the loop, where the row missed by up to 40 %.

**Model run on a different stimulus.** The model's figure used to come from a run of its own,
settled for 200 cycles at its lock point and then stepped, with the same fit over the same number of
pairs. The transistor run instead holds the pump off for four cycles and runs closed for three
before the step. The model now runs exactly the short run's segments from its own lock point (pump
off, closed, stepped), and its errors at the stepped cycles go through the same fit. We chose this
because it needs no argument that two different runs are alike. The quantity is the same on both
sides (the model's T - D is the transistors' pair error with the sign turned), and so are the cycles
and the fit. On the data of the last clean-clone CI run (signoff, 21 December, schematic) the change
moves the model by 0.05 cycles at most:

| corner | transistors | model from a settled lock (old) | model on the short run's stimulus (new) |
|---|---|---|---|
| tt | 3.60 cycles | 3.44 cycles, 4.6 % | 3.40 cycles, 5.4 % |
| ss_hot | 5.29 cycles | 5.61 cycles, 6.1 % | 5.57 cycles, 5.4 % |
| ff_cold | 4.34 cycles | 3.46 cycles, 20.2 % | 3.41 cycles, 21.3 % |

**The fit stays as it was.** We also tried other fits on both sides of the same CI data. These were
leaving out two or three stepped pairs, and a log-linear fit with the final value fixed at the mean
of the last six cycles. Leaving out three pairs moves the transistors' time constant down by 15 to
22 % and the model's up by 4 to 27 % (at ff_cold, leaving out two pairs gives 3.69 against 3.75
cycles and leaving out three gives 3.69 against 4.33). The reason is that the two responses do not
have the same shape, so where a single exponential is laid over them decides the figure. Choosing
the start of the fit from these traces would tune the figure rather than measure the loop, so both
sides keep the fit and the start they had. The fit is also sensitive to the few picoseconds of
ripple on the tail. With 2 ps rms of noise added to the CI run's ff_cold errors, the transistors'
time constant spreads over 3.89 to 4.79 cycles (5 % to 95 %, 200 draws with a fixed seed).

**The transistor loop has a dead cycle.** In the CI run at ff_cold the charge for the first stepped
pair moved vctrl by -0.25 mV, about 17 ps of delay at 70 ns/V, but the next pair changed only from
-78.5 to -74.5 ps, and most of the correction (13 ps) showed one pair later. The same happens when
the pump comes on. Its turn-on charge steps vctrl by +0.33 mV at ff_cold and +0.41 mV at tt, about
six times the move that the same error gives after the step, and that step reaches the errors over
two pairs (-13 and -11 ps at ff_cold). Once the decay has started, the transistors' error falls to
0.71 to 0.73 of itself a cycle at ff_cold (about 3 cycles). The model's starts to fall at once, by
0.83 in the first cycle and 0.74 over the next two, and then more slowly, by 0.81 once it is within
about 30 ps of its final value. That slowdown follows the measured comparator curve, which is about
half as steep within 25 ps of zero (0.038 fC/ps at trim 1) as from 25 to 50 ps. The first-cycle dead
time lengthens the transistors' fitted time constant and the faster decay after it shortens it, so
the balance between the two depends on the corner and the fit window.

To see where the lag sits, we repeated the outside-signoff ff_cold run below with v(xtop.vbp) and
v(xtop.vbn) added to the saves (a copy of its run folder, outside the tree, 21 December, schematic).
Its pair errors repeat that run's to 0.1 ps. Averaged over each reference cycle, vbp and vbn follow
vctrl with gains of -0.64 and +0.52 once settled. While vctrl falls after the step, vbp trails its
settled value by about 0.8 of a cycle (10 ns) and vbn by about 1.3 cycles (17 ns), read as the gap
over the slope of vctrl in cycles 9 to 12. In the first stepped cycle vctrl had fallen by 0.27 mV
but vbp had moved by only a third of what it settles to. We tried the effect on a linear stand-in of
the loop (a = 0.177, share 6/8, a first-order lag between vctrl and the line bias). A lag of 0.8
cycles lengthens the fitted time constant by 6 % and one of 1.3 cycles by 25 %, and both give the
slow first cycle seen on the transistors.

To follow the transistors, the model would need the delay between a vctrl change and the delay of
the edges that see it. In the run above that is the bias generator's vbp and vbn settling behind the
ten cells that load them, and perhaps where in the cycle the pump pulse falls. The model's cell-0
share is a fixed 6/8 and no block bench measures this lag, so we left the model as it is. A bench
that steps vctrl on kt_vcdl_bias with the line as its load and reads the delay of successive edges
would give the number. The pump's turn-on charge only matters for the bench's hold.

**Signoff's simulator settings.** signoff's .spiceinit sets ngbehavior=hsa (and ng_nomodcheck), and
under it the kit's option scale is applied to model parameters as well as instances (ngspice says so
in the log). The line then reads differently. We ran the present bench at ff_cold on 21 December,
once as `signoff sim signoff/kuntap.toml loop --corner ff_cold` and once as `python3 -m kuntap.loop
--corner ff_cold`, side by side on the same commit (schematic, with two to four other simulations on
the machine).

| figure | under signoff | outside signoff |
|---|---|---|
| band, trim, probed lock vctrl | 4, 1, 0.8078 V | 4, 1, 0.8079 V |
| K_dl from the probe | 70.1 ns/V | 73.6 ns/V |
| open-loop error before the pump comes on | +3.0 ps | -2.5 ps |
| comparator feedback at pump on, over the step | 0.8017 V, 0.8034 V | 0.7997 V, 0.8022 V |
| errors after the step (ps) | -78.5 -74.5 -61.2 -43.0 -29.2 -19.9 -15.5 -4.3 2.0 3.2 6.7 7.3 6.4 | -79.1 -76.2 -61.9 -46.2 -27.0 -20.7 -11.1 -2.0 2.6 1.7 3.5 7.4 2.8 |
| time constant, transistors against model | 4.34 against 3.41 cycles | 3.78 against 3.41 cycles |
| tau_error_pct | 21.3 | 9.7 |
| static_phase_error_ps | 3.55 | 2.65 |
| dj_pp_ps | 44.95 | 40.77 |
| power_mw | 3.539 | 3.538 |
| locked, start_error_ps | 1, 650.00 | 1, 650.00 |
| core time: lock probe, short run | 186 s, 1349 s | 125 s, 962 s |
| short run: Newton iterations, rejected points, device load time | 69 049, 2073, 810 s | 68 459, 2070, 609 s |
| run_minutes | 25.7 | 18.2 |

The run under signoff repeats the CI run's transistor figures to the last digit. The two settings
give a line gain 5 % apart, which alone moves the loop's time constant by about 5 %, and errors up
to 4.4 ps apart a pair, most of it on the tail. The fit turns these into 4.34 against 3.78 cycles
(15 %). The model is the same in both, because it runs on the committed parameter set. That set was
measured outside signoff, so under signoff the model and the transistors are simulated with
different ngspice settings. The model bench holds a set measured afresh under signoff to 10 % of the
committed one, but the loop bench uses the committed set. The hsa run also spends a third more time
loading devices for the same number of iterations.

**Bench time.** The lock point and the line gain are read from the two probe points either side of
the period. At every corner of the CI run these were the middle point and one neighbour, and the
point at +30 mV was never used, so it is gone. The first point, 30 mV below the estimate, stays. Its
delay is read while the line bias is still coming up from the operating point and sits 60 to 180 ps
off a quadratic through the other four, so it must not be one of the two points read. The hold (four
cycles open, three closed) and the step segment (at least 14 cycles) keep their lengths. The
comparator's feedback is still 8 mV from its working level at the end of the open hold at ss_hot,
the pump's turn-on transient has not died out when the period steps, and the static error and the
jitter are read over the last six cycles of the step segment, so a shorter run would move those
figures.

With no other loop run beside it, `signoff sim signoff/kuntap.toml loop --corner tt` took 17.8
minutes on 21 December (schematic, three or four other simulations on the machine). Of that, the
lock probe took 81 s of core time and the short run 973 s for 21 cycles. Every figure matched the CI
run's (band 3, trim 8, lock vctrl 0.7858 V, locked 1, start_error_ps 650.00, static_phase_error_ps
4.66, dj_pp_ps 35.89, power_mw 3.234), and tau_error_pct read 5.4 (3.60 against 3.40 cycles).
`signoff sim signoff/kuntap.toml loop --corner ss_hot` took 18.3 minutes the same day (lock probe 62
s, short run 1031 s for 26 cycles, with one of our own diagnostic runs beside it for most of the
time). Its figures also matched the CI run's (band 3, trim 8, lock vctrl 0.7887 V, locked 1,
start_error_ps 650.00, static_phase_error_ps 2.36, dj_pp_ps 21.88, power_mw 3.144), and
tau_error_pct read 5.4 (5.29 against 5.57 cycles). Run again alone that evening, `signoff sim
signoff/kuntap.toml loop --corner ff_cold` took 25.6 minutes (lock probe 164 s, short run 1364 s for
21 cycles, two or three other simulations on the machine) and printed the same figures as the run
above, so ff_cold is still over the 20 minutes we aim for. Under signoff's settings the ff_cold
short run costs about 65 s of core time a reference cycle, and in the side-by-side pair above it
cost 64 s under signoff against 46 s outside. Most of the time is the short run's device evaluation,
which the number of cycles and the simulator settings set.

**How much of a vctrl change the next edge sees.** The model splits each cycle's delay between the
vctrl before and after the pump's charge with a fixed share of 6/8. On 21 December 2026 the open
line of the line bench (one line with kt_vcdl_bias of the wider stage, band 4, ff_cold, 100 ps step)
was held at 0.808 V and vctrl stepped by -2 mV over 1 ns, centred 1.25 ns after the launch of one
edge, which is where the comparator delivers its charge at that corner. That edge saw 0.61 of the
final delay change (158 ps), the next one 0.93, and the third all of it. So the share is nearer 0.6
than 0.75 at ff_cold, and a small part of the change reaches only the second edge. In the model on
the present parameter sets, a share of 0.6 shortens the fitted time constant from 3.23 to 3.06
cycles at ff_cold, away from the transistors' 4.04, so the share alone does not explain the miss
there. The comparator transfer's dependence on the time step (pdcp notes) is the larger effect.
This measurement is not part of any bench yet.

**Time step of the short run.** The short run was repeated at ff_cold on 21 December 2026 with
`python3 -m kuntap.loop --corner ff_cold --maxstep 20e-12` (commit 968ae9a, schematic, outside
signoff with the kit's start-up settings, a CI run on the machine beside it). The option reaches
the short run, where it sets the largest step of its transient through the stimulus file. The lock
probe keeps its own step and read the same lock point as before (band 4, trim 1, 0.8082 V, K_dl
67.8 ns/V). The 33 ps column is the ff_cold loop bench of that day's CI run, under signoff. Both runs use
the kit's start-up settings, and their lock probes agree, so we take the step as the only
difference.

| | 33 ps (CI) | 20 ps |
|---|---|---|
| errors after the step (ps) | -73.6 -68.8 -52.8 -41.3 -24.4 -23.9 -11.3 -6.2 0.0 1.8 -1.8 2.5 5.4 | -74.3 -66.4 -50.6 -39.0 -27.1 -17.0 -11.7 -5.9 -3.1 -0.5 1.3 2.3 3.4 |
| time constant, transistors against model | 4.04 against 3.23 cycles | 3.86 against 3.23 cycles |
| tau_error_pct | 20.1 | 16.3 |
| static_phase_error_ps | 0.29 | 0.41 |
| dj_pp_ps | 11.10 | 7.93 |
| power_mw | 5.065 | 5.062 |
| accepted and rejected time points | 10 282, 2031 | 14 501, 218 |
| Newton iterations | 68 687 | 68 442 |
| core time: lock probe, short run | 199 s, 1361 s | 186 s, 1435 s |

At 33 ps the errors stall for a cycle (-24.4, -23.9 ps) and change sign twice on the tail, while at
20 ps they fall smoothly. This fits the comparator's charge moving with the time grid (pdcp notes). The transistors' time constant moves by 4.5 %, so the loop's own step explains only
a small part of the ff_cold miss, and 3.86 against 3.23 cycles is still 16 % apart. The jitter
falls from 11.1 to 7.9 ps, so part of the peak-to-peak figure at 33 ps is numerical.

At 20 ps ngspice keeps about 690 points a cycle, which is set by the largest step, but it rejects
a tenth as many points, and the Newton iterations are the same. So the finer step cost the same
core time at ff_cold, about 24 core-minutes for the short run of 21 cycles plus 3 for the lock
probe. At tt the step check below found 16.5 ps a third dearer than 33 ps. Neither step is the end
point, because the comparator's block run is still 6 to 12 % rms off at 20 ps (pdcp notes).

## Static error after a step and a step back

**Static error read on the tail of the step.** The short run used to step the period once by
+0.5 % and take the static error as the mean of the last six pair errors. At ff_cold (tau 4 to 5
cycles, 14 cycles after the step) the step still left -3 to -9 ps there, which cancelled most of
the comparator's +5.7 ps offset, so the row read 0.3 to 0.9 ps. The short run now steps back to
the nominal period for as many cycles again, each step lasting the longer of 14 cycles and three
of the model's time constants. The two records are averaged cycle by cycle, counted from each
step, so that what is left of the two equal and opposite steps cancels, and the static error is
the mean of that average over its last six cycles. The average must wander by under the lock
definition's 5 ps over those cycles, or the bench reports `locked = 0` and says why. The jitter
is read over the last six cycles of each step segment and the larger taken, and the power is the
supply current's integral over both step segments. The time constant of the model agreement row
is still the fit of the +0.5 % step. The bench also prints the fit of the step back, the tail mean
and the fitted asymptote of each record, for the transistors and for the model on the same
stimulus.

**Band from the committed parameter set.** The bench used to take its band from the model's band
search on the committed parameter set, which need not be the band that its own line gives. It now
runs one line deck of the eight bands at v_preset first and takes the band by the controller's
search on those delays, with the window thresholds of the committed set. It fails unless that is
the band of the controller's own sequence on the model (`kuntap.calibration.cold_start`), and it
takes the trim that the sequence's calibration gives. The model's runs of the bench use the same
band and trim. At tt the probe read
v_preset 0.7936 V and band 3 at 12.943 ns (band 2 11.120 ns, band 4 14.710 ns), band 3 again by
the model, and trim 8. The deck costs about 0.6 core-minutes.

### Time step of the loop bench at tt

`python3 -m kuntap.loop --corner tt` and the same with `--maxstep 16.5e-12` (its own run folder,
build/run/loop_16.5ps) were run side by side on 22 December 2026, on the netlist of commit 1b56c6e
(schematic, the model on the committed tt parameter set). The comparator and the parameter sets
are being changed in parallel, so these figures belong to that netlist. Both runs probed the same
band and lock point (band 3, trim 8, 0.7859 V, K_dl 63.4 ns/V), with two to seven other
simulations on the machine.

| figure | 33 ps | 16.5 ps | change | 8.25 ps |
|---|---|---|---|---|
| static_phase_error_ps (two steps averaged) | 3.63 | 4.51 | +0.88 ps, 1.5 % of the 60 ps limit, 24 % of itself | 4.44 |
| wander of the averaged record, last 6 cycles | 2.02 ps | 0.37 ps | | 0.39 ps |
| dj_pp_ps | 14.50 | 12.11 | -16 % | 11.92 |
| power_mw | 4.589 | 4.585 | -0.1 % | 4.583 |
| time constant after the step (model 3.44 cycles) | 2.75 cycles | 3.01 cycles | +9.5 % | 2.98 cycles |
| time constant after the step back (model 3.23 cycles) | 2.99 cycles | 3.05 cycles | +2.0 % | 2.99 cycles |
| tau_error_pct | 24.8 | 14.1 | | 3.9 (model 3.10, new sets) |
| step: tail mean, fitted asymptote | 1.67 ps, 4.48 ps | 2.23 ps, 6.01 ps | | 2.18 ps, 5.77 ps |
| step back: tail mean, fitted asymptote | 6.84 ps, 2.80 ps | 7.97 ps, 3.47 ps | | 7.84 ps, 3.58 ps |
| errors after the step (ps) | -76.2 -64.3 -48.4 -26.8 -20.5 -10.5 -6.4 -3.7 -0.3 -0.0 1.0 1.6 3.9 3.8 | -74.5 -65.8 -48.2 -32.6 -21.0 -12.5 -7.1 -3.2 -0.6 1.2 2.3 3.0 3.5 3.9 | | -71.8 -63.7 -46.7 -31.4 -19.9 -11.9 -6.6 -3.0 -0.5 1.1 2.2 3.0 3.5 3.8 |
| errors after the step back (ps) | 72.9 66.1 42.9 36.1 27.2 14.5 18.5 13.3 5.8 6.5 7.4 4.3 3.8 | 70.6 64.1 49.3 35.9 26.4 19.4 14.6 11.7 9.7 8.0 6.9 6.1 5.4 | | 70.5 63.9 49.1 35.6 25.9 19.1 14.4 11.4 9.3 7.7 6.9 6.2 5.6 |
| locked | 1 | 1 | | 1 |
| short run: accepted and rejected time points | 15 355, 1 396 | 28 885, 0 | | |
| core minutes: short run, whole bench | 11.1, 12.2 | 14.9, 16.0 | +31 % | 36.7, 37.8 |

Halving the step moves the static error by 0.88 ps, within 3 % of the 60 ps limit, but by 24 % of
itself, and it moves the jitter by 16 % and the time constant after the step by 9.5 %. So the 33 ps
figures are not converged, and the preset-start run below uses 16.5 ps. The bench then ran once
more at 8.25 ps (`--maxstep 8.25e-12`, the same netlist apart from the stale-pair ramp of kt_pdcp,
which acts only on a lone edge, and the parameter sets measured again at the comparator's 5 ps
step, which set the model's column and the segment lengths, 14 cycles either way). Against
16.5 ps it moved the static error by 0.07 ps (1.6 %), the jitter by 1.6 %, the time constants by
1.0 and 2.0 % and the power by 0.04 %, so 16.5 ps is converged and is now the bench's default
step. The 8.25 ps run cost 37.8 core-minutes with up to fourteen simulations on the machine.

At 33 ps the step-back record jumps
(14.5, 18.5, 13.3 ps) and the averaged record wanders by 2 ps, while at 16.5 ps both records
fall smoothly. The tails show why the old reading was low. Over the last six cycles the +0.5 %
record at 16.5 ps still sits about 2.3 ps under the averaged 4.5 ps and the step-back record about
3.5 ps over it. The fitted asymptotes (6.01 and 3.47 ps) spread as far apart as the tails, so the
fit is no better a reading of the static error. The average does not cancel the tails exactly
where the comparator's transfer bends near zero. On the model's records of the same stimulus it
reads 5.22 ps (wander 0.70 ps) against the 5.80 ps that the model settles to in 200 cycles.

### Truncation-error control on the short run at tt

The comparator decks now let ngspice's truncation-error control (trtol 0.3) take the step up to 50
ps between edges (Simulator settings, "Fault: CI past its bench time-outs on a slower machine").
The same control was tried on the loop bench's short run on 23 December 2026, on the schematic
netlist of commit 697848a, which commit b300a3b leaves as it is. The runs were `python3 -m
kuntap.loop --corner tt` with `--maxstep 50e-12 --trtol 0.3`, `--maxstep 50e-12 --trtol 0.15`,
`--maxstep 33e-12 --trtol 0.3`, `--maxstep 50e-12 --trtol 1.5`, `--maxstep 50e-12 --trtol 3` and
`--maxstep 8.25e-12`, each in its own run folder (build/run/loop_50ps_trtol0.3 and so on).
`--trtol` writes `.options trtol` into the run's stimulus and keeps method=trap. The 16.5 ps column
is the bench's default run of the same day and netlist. Every run probed band 3, trim 7 and the
lock point 0.7858 V. Other simulations shared the 8-core machine throughout (two to nine whenever
it was looked at), but a Newton iteration took 7.2 to 8.3 ms of one core in every run, so the
core-minutes compare.

| figure | 16.5 ps | 8.25 ps | 50 ps, trtol 0.3 | 50 ps, trtol 0.15 | 33 ps, trtol 0.3 | 50 ps, trtol 1.5 | 50 ps, trtol 3 |
|---|---|---|---|---|---|---|---|
| static_phase_error_ps | 4.94 | 4.76 | 4.69 | 4.73 | 4.67 | 4.20 | 4.23 |
| wander of the averaged record | 0.83 ps | 0.78 ps | 0.82 ps | 0.83 ps | 0.80 ps | 1.85 ps | 2.12 ps |
| dj_pp_ps | 18.53 | 18.20 | 18.14 | 18.07 | 18.11 | 19.41 | 17.53 |
| power_mw | 4.588 | 4.587 | 4.587 | 4.586 | 4.587 | 4.589 | 4.591 |
| time constant after the step (model 4.13) | 4.15 | 4.11 | 4.12 | 4.12 | 4.14 | 4.18 | 4.33 |
| time constant after the step back (model 4.02) | 4.23 | 4.22 | 4.14 | 4.22 | 4.17 | 4.11 | 3.88 |
| tau_error_pct | 0.5 | 0.5 | 0.3 | 0.3 | 0.3 | 1.1 | 4.5 |
| step: tail mean, asymptote (ps) | -1.43, 6.94 | -1.54, 6.64 | -1.56, 6.73 | -1.50, 6.76 | -1.64, 6.73 | -2.58, 5.95 | -2.48, 6.26 |
| step back: tail mean, asymptote (ps) | 13.36, 4.20 | 13.10, 3.95 | 12.99, 4.08 | 13.00, 3.83 | 13.03, 4.04 | 13.09, 4.14 | 13.03, 5.23 |
| largest move of one cycle of either record from 16.5 ps | | 0.5 ps | 1.5 ps | 1.1 ps | 1.5 ps | 2.3 ps | 4.2 ps |
| locked, right-sign corrections | 1, 11 of 11 | 1, 10 of 10 | 1, 11 of 11 | 1, 10 of 10 | 1, 10 of 10 | 1, 10 of 10 | 1, 10 of 10 |
| median step | 16.5 ps | 8.3 ps | 8.2 ps | 6.3 ps | 8.2 ps | 15.9 ps | 21.9 ps |
| accepted and rejected time points | 28 885, 0 | 57 343, 0 | 50 797, 21 855 | 66 133, 28 810 | 50 824, 21 611 | 26 302, 11 459 | 19 043, 7 231 |
| Newton iterations of the short run | 118 120 | 199 229 | 255 377 | 318 762 | 254 234 | 152 800 | 115 593 |
| core minutes: short run, whole bench | 14.5, 15.6 | 24.0, 25.1 | 33.0, 33.9 | 41.1, 41.9 | 34.1, 35.0 | 18.4, 19.6 | 14.3, 15.6 |

| run | errors after the +0.5 % step (ps) | errors after the step back (ps) |
|---|---|---|
| 16.5 ps | -70.9 -67.0 -53.7 -40.4 -29.6 -21.4 -14.9 -10.1 -6.7 -3.8 -1.7 0.0 1.3 2.2 | 69.4 66.3 55.5 44.1 35.3 28.4 23.2 19.1 15.9 13.5 11.9 10.5 9.3 |
| 8.25 ps | -71.3 -67.1 -53.9 -40.6 -29.6 -21.3 -14.9 -10.3 -6.6 -3.9 -1.8 -0.1 1.1 2.0 | 69.3 66.2 55.2 44.0 35.0 28.1 22.7 18.8 15.8 13.3 11.6 10.2 9.0 |
| 50 ps, trtol 0.3 | -72.4 -67.8 -54.0 -41.0 -29.8 -21.7 -15.1 -10.3 -6.7 -3.9 -1.8 -0.1 1.2 2.0 | 69.5 66.8 55.2 44.1 35.0 28.1 22.4 18.7 15.4 13.2 11.6 10.0 9.0 |
| 50 ps, trtol 0.15 | -72.0 -67.5 -54.1 -40.8 -29.9 -21.4 -15.1 -10.2 -6.5 -3.8 -1.7 -0.1 1.2 2.0 | 69.5 66.2 55.4 43.9 35.0 28.1 22.7 18.7 15.5 13.2 11.5 10.1 9.0 |
| 33 ps, trtol 0.3 | -72.4 -67.5 -53.9 -41.0 -29.9 -21.6 -15.2 -10.3 -6.9 -4.2 -1.8 -0.1 1.1 2.0 | 69.3 66.7 55.3 44.2 34.8 28.2 22.5 18.8 15.5 13.2 11.6 10.1 9.0 |
| 50 ps, trtol 1.5 | -72.4 -69.2 -53.0 -41.8 -31.3 -22.4 -16.7 -11.0 -8.6 -4.8 -2.8 -1.3 0.4 1.7 | 69.5 67.0 55.4 42.8 35.6 26.5 22.3 19.6 15.6 15.3 9.6 10.3 8.2 |
| 50 ps, trtol 3 | -75.1 -66.4 -53.5 -39.1 -30.8 -24.3 -16.5 -11.5 -7.7 -3.3 -3.4 -2.8 1.3 1.0 | 68.6 66.5 54.8 45.6 32.4 27.7 21.0 17.6 16.2 12.5 12.3 10.6 9.0 |

The loop has no quiet stretch for the control to stride over. The line, the edge combiner and the
lanes switch somewhere in every part of the cycle, so at trtol 0.3 the median step was 8.2 ps and
only 3 % of the run went at steps over 33 ps, and 33 ps and 50 ps as the largest step gave the same
run. ngspice also rejected 30 % of the points it tried, and each of those costs Newton iterations.
trtol 0.3 therefore cost 2.3 times the fixed 16.5 ps step, and trtol 0.15 2.8 times. trtol 0.3
holds every bench figure within 2 % of trtol 0.15, so it is converged, but it is dearer. The looser
settings are no cheaper either. trtol 3 cost the same as 16.5 ps and trtol 1.5 a quarter more, and
both lowered the static error by 15 % and more than doubled the wander of the averaged record.
Their static errors agree within 1 %, but their jitter differs by 10 % and the time constant after
the step back by 6 %, so they fail the halved-trtol check. No setting of the control tried here is
both cheaper than the fixed 16.5 ps step and converged, and the bench keeps 16.5 ps with no trtol.

The three fine runs agree with each other. 8.25 ps, trtol 0.3 and trtol 0.15 put the static error
at 4.69 to 4.76 ps and every other bench figure within 2 % of one another. Against 8.25 ps the 16.5
ps run reads the static error 0.18 ps (3.6 %) high, while its jitter moves by 1.8 %, its time
constants by 1.0 and 0.2 % and its power by 0.02 %. The fitted asymptotes move by up to 9 % between
any two of the fine runs and 16.5 ps, and they are a loose reading anyway, as above. By the 3 %
rule the static error at 16.5 ps is thus not converged on this netlist, although the move is 0.3 %
of the 60 ps limit. On the netlist of 22 December the same halving moved it by 1.6 % (above). The
cheapest converged setting found is the fixed 8.25 ps step, at 24.0 core-minutes for the short run
against 33.0 for trtol 0.3, because it needs no rejected points and fewer iterations. The default
was not moved to 8.25 ps here, and ff_cold and ss_hot were not run again, neither with trtol nor at
8.25 ps. The preset-start and empty-line runs take the same `--trtol` but were not tried with it.
The bench keeps 16.5 ps for now, because 8.25 ps would take the short run from 14.5 to 24
core-minutes a corner and the bench past half its time-out on a slower machine. The open point
stands in `signoff/pending` (loop-step).


### The short run as two decks side by side

The short run is the longest deck of the sign-off, 17 to 19 minutes of one core, and CI waits for
it. It was split into two decks that run side by side: a step deck (the hold at the nominal period
and the +0.5 % step, one cycle longer so that it reads the same fourteen errors) and a step-back
deck (the hold at the stepped period, from that period's lock point read on the same lock probe,
and the step back). The split is kept on the branch `split-step` (commit 2608f36) and was run once,
`python3 -m kuntap.loop --corner tt` on 24 December 2026, on the schematic netlist of commit
cc165f5, with the model and line benches running beside it. The column before is the clean-clone
CI run of commit 4412e95, the same netlist.

| figure | one deck (CI, 4412e95) | two decks | change |
|---|---|---|---|
| errors after the step | -70.9 ... 2.2 ps | the same to 0.1 ps | none |
| errors after the step back (ps) | 69.4 66.3 55.5 44.1 35.3 28.4 23.2 19.1 15.9 13.5 11.9 10.5 9.3 | 60.4 57.5 48.2 39.1 31.1 25.5 20.8 17.1 14.5 12.6 11.0 9.9 9.0 | |
| static_phase_error_ps | 4.94 | 4.44 | -10 % |
| wander of the averaged record | 0.83 ps | 1.63 ps | |
| dj_pp_ps | 18.53 | 16.65 | -10 % |
| power_mw | 4.588 | 4.588 | 0 % |
| time constant after the step (model 4.13) | 4.15 | 4.15 | 0 % |
| time constant after the step back | 4.23 | 4.29 | +1.4 % |
| bench wall time | 19.7 min | 12.9 min | -35 % |
| core minutes | 18.3 | 24.4 | +33 % |

The step-back deck starts from a different state. In one deck the step back begins where the step
record ends, 2.2 ps, after fourteen closed cycles. In its own deck it begins three closed cycles
after a hold whose open-loop error was 29.3 ps, and the loop sits at about -6 ps there, so the
record starts 9 ps lower and its tail and the averaged static error move by 10 %. The two decks
also hold twice and so simulate 43 cycles against 35. The split therefore fails both the 3 % rule
and CI's core budget, and the bench keeps one short deck. Its wall time is cut instead by the KLU
solver, by running the band and lock probes side by side and by keeping the bench's simulator slots
between its decks (below).

### KLU on the loop decks

ngspice solves the circuit's matrix with its own sparse solver unless a deck asks for KLU. On the
short deck, 8 367 equations, the sparse solver's factoring took a quarter of the run. The loop
decks (short, full and empty) now set `.options klu`. The bench ran with it on 24 December 2026,
`python3 -m kuntap.loop --corner tt` and `--corner ff_cold` side by side, on the schematic netlist
of commit c4ec8bd with other benches running beside them. The column before is the clean-clone
CI run of commit 4412e95, the same netlist and decks apart from the solver.

| figure | tt, sparse | tt, KLU | ff_cold, sparse | ff_cold, KLU |
|---|---|---|---|---|
| static_phase_error_ps | 4.94 | 4.93 | 6.06 | 6.06 |
| dj_pp_ps | 18.53 | 18.51 | 18.16 | 18.16 |
| power_mw | 4.588 | 4.589 | 5.066 | 5.066 |
| time constants after the step and the step back (cycles) | 4.15, 4.23 | 4.15, 4.23 | 3.27, 3.37 | 3.27, 3.37 |
| tau_error_pct | 0.5 | 0.5 | 7.6 | 7.6 |
| largest change of one error of either record | | 0.1 ps | | 0 |
| core minutes of the short deck | 16.94 | 11.66 | 18.83 | 11.72 |
| bench wall time | 19.7 min | 12.6 min | 28.7 min | 13.1 min |

Every figure stays within 0.2 % of the sparse solver's, and the short deck takes 31 to 38 % less
core time. Over the first six cycles of the tt deck the two solvers put every monitor and lane edge
within 0.002 ps of each other.

### Slots kept between the bench's decks

In the clean-clone CI run of commit 4412e95 the loop bench at ff_cold spent 28.7 minutes for 21.4
minutes of simulation. Every deck queued for a slot on its own, and the model and line benches'
decks held all seven slots at the start and again whenever the bench came back between decks.
The bench now takes two slots as it starts (`kuntap.spice.held_slots`), runs the band probe and the
lock probe side by side on them (the lock probe at the band of the controller's sequence on the
model, which the band probe must confirm or the bench stops), gives one slot back and runs the
short deck on the other. The decks are the same as before, so every figure is the same.

## Whole loop from a preset start at tt

`python3 -m kuntap.loop --corner tt --preset-start --cycles 80 --maxstep 16.5e-12` runs kt_top in
the empty-line deck (benches/loop/empty.sp, with the window generator's flops as a clear leaves
them) from vctrl at 0 V by `.ic`. The preset pin is high and the pump enable low for the first
0.4 us (30 reference cycles), then the preset opens and the pump enable rises 0.1 ns later. Band
and trim come from the same line probe and search as the loop bench (band 3, trim 8 at tt). The
run of 22 December 2026 (schematic, netlist of commit 1b56c6e, 16.5 ps because the step check
above moved the 33 ps figures) passed every start check. Its length came from a 10-cycle timing
run (`--timing 10`, 22.0 s of one core a cycle inside the preset) and from the -400 ps that the
preset left at tt in earlier runs, and the first attempt settled within it, so no second run was
made. It took 42.3 core-minutes (31.2 s a cycle, at a load average of 5 to 13 on the 8-core
machine), 65 738 time points and none rejected.

The preset brought vctrl to 0.78 V by the end of cycle 9 (135 ns) and to v_preset (0.7936 V) by cycle
22. vover was high in cycles 2 to 10, while the line was still slow. pwin opened in cycle 11,
and the comparator compared pairs from cycle 12 on with the pump still off. All 68 compared pairs
were of the right edges, with no stale half-pair, and no flag rose after cycle 10. The errors of
every compared pair, P8 late positive, were as follows.

| cycles | errors (ps) |
|---|---|
| 12 to 19 (pump off) | 58.5 -103.6 -206.7 -274.3 -317.7 -347.2 -366.2 -378.6 |
| 20 to 29 (pump off) | -386.8 -392.4 -396.2 -398.7 -400.2 -401.3 -402.2 -402.6 -403.0 -403.4 |
| 30 to 39 | -403.2 -383.9 -335.1 -278.1 -223.5 -174.0 -129.7 -92.9 -63.9 -42.3 |
| 40 to 49 | -26.9 -16.5 -9.4 -4.7 -2.0 0.2 1.7 2.6 3.4 3.8 |
| 50 to 59 | 4.0 4.3 4.4 4.3 4.5 4.5 4.4 4.5 4.5 4.4 |
| 60 to 69 | 4.6 4.6 4.4 4.6 4.6 4.5 4.6 4.6 4.5 4.6 |
| 70 to 79 | 4.6 4.5 4.6 4.6 4.5 4.6 4.9 3.8 4.9 4.9 |

The preset left -403 ps. The pump came on in cycle 29 and the first pair it acted on is that of
cycle 30. The error stayed within 10 ps from cycle 42 and first held 16 pairs in a row within
5 ps of wander over cycles 45 to 60. Over the last sixteen pairs the mean was +4.55 ps and the
wander 1.11 ps, nearly all of it in cycles 76 to 79. vctrl settled at 0.7863 V,
7 mV under v_preset and 0.4 mV over the loop bench's probed lock point.

| static error at tt (schematic) | value |
|---|---|
| whole loop from a preset start, last sixteen pairs, 16.5 ps | +4.55 ps, wander 1.11 ps |
| loop bench, two steps averaged, 16.5 ps | 4.51 ps, wander 0.37 ps |
| loop bench, two steps averaged, 33 ps | 3.63 ps, wander 2.02 ps |

At the same 16.5 ps step the loop bench's static error agrees with the whole loop's to 0.04 ps.
The preset-start run was not repeated at 33 ps or at 8.25 ps, so its own convergence in time step
is not shown. The figure above, doc/lock_transient.png, is drawn from this run's folder
(build/run/loop_preset_16.5ps/tt) by `python3 -m kuntap.plots`.

## The loop at the ends of the reference range

Before the trim calibration the controller gave trim 8 wherever it landed, and the whole loop at
62.5 MHz and ff_cold (band 5, a = 0.52 on the model) overshot a +0.5 % period step by 7 % and the
step back by 10 %. At 87.5 MHz and ss_hot (band 2, a = 0.12) the error decayed by about 14 % a
cycle. `make loop-reference CORNER=C REFERENCE=HZ` runs the loop bench's two-run form at another
reference, with the band and trim that the controller's sequence, calibration included, gives
there on the committed parameter set. Both ends were run side by side on 23 December 2026
(schematic, commit 837a92e, 16.5 ps, two to eight other simulations on the machine):
`python3 -m kuntap.loop --corner ff_cold --reference 62.5e6` and `--corner ss_hot --reference
87.5e6`. In both the line's own probe took the model's band.

| figure | 62.5 MHz, ff_cold | 87.5 MHz, ss_hot |
|---|---|---|
| band, count, trim | 5, 34, 1 | 2, 98, 14 |
| loop factor (model) | 0.231 | 0.161 |
| lock vctrl, K_dl from the lock probe | 0.7947 V, 89.1 ns/V | 0.7902 V, 34.2 ns/V |
| open-loop error before the pump comes on | +56.0 ps | -5.9 ps (vover in the hold) |
| errors after the +0.5 % step (ps) | -78.0 -69.9 -53.0 -35.5 -23.7 -15.3 -8.8 -3.0 -0.0 1.5 2.8 4.2 5.4 6.3 | -78.7 -73.8 -63.1 -51.4 -40.5 -31.5 -24.2 -18.4 -13.7 -10.0 -7.3 -5.0 -3.1 -1.7 -0.6 |
| errors after the step back (ps) | 86.8 79.4 60.6 45.0 34.2 28.2 22.4 18.6 15.7 14.3 13.1 12.1 9.4 | 57.4 56.4 50.0 41.9 34.5 28.4 23.3 19.3 16.0 13.6 11.6 10.0 8.9 7.8 |
| model on the same stimulus, after the step (ps) | -75.6 -66.0 -47.9 -32.2 -20.3 -11.9 -5.9 -1.7 1.3 3.4 4.9 6.0 6.8 7.3 | -55.8 -52.6 -44.1 -35.3 -27.7 -21.3 -16.2 -12.1 -8.8 -6.2 -4.1 -2.5 -1.1 -0.1 0.8 |
| time constant after the step, model and transistors | 3.20, 3.34 cycles (3.9 %) | 5.15, 5.29 cycles (2.5 %) |
| time constant after the step back, model and transistors | 2.81, 3.02 cycles | 5.29, 5.59 cycles |
| static error (two steps averaged), wander | +7.83 ps, 0.71 ps | +2.26 ps, 1.88 ps |
| correction of the right sign | 10 of 10 cycles | 11 of 11 cycles |
| deterministic jitter, power | 20.0 ps pp, 4.58 mW | 14.8 ps pp, 4.82 mW |
| flags over the steps, locked | none, 1 | none, 1 |
| core minutes, whole bench | 18.4 | 11.8 |

Neither record overshoots. Every record approaches its final value from one side, and the largest
move past the static error is none at either end. The time constants agree with the model's within
4 %, against the 20 % that the model agreement row asks at 75 MHz. The calibrated trim brought the
loop factor at 62.5 MHz and ff_cold from 0.52 to 0.231, and the first closed cycles now take about
10 % of the error where they used to overshoot. At 87.5 MHz and ss_hot the first cycle after the
step still moves the error by only 6 % of the step on transistors, as the rails' lag gives, and
the model carries that lag too. There the first transistor error (-78.7 ps) is larger than the
model's (-55.8 ps), which starts from its own lock. The pairs read from the run's folder show why:
the open loop sat at -5 to -11 ps over the hold (vover rose from 16.4 to 27.8 ns, at start-up),
and in the two closed cycles before the step the error went from -7.4 to -11.4 and -20.7 ps, away
from the +2.3 ps where the loop settles, so the step began 20 ps early. At ff_cold the same two
cycles took the open loop's +55.7 ps to +33.3 and +8.6 ps. The two
runs were not repeated at 8.25 ps, and the bench's convergence in time step stands on the tt
figures above.

# Closed-loop bench: design failures met

**Wrong edge pairing from an arbitrary start.** The first behavioural loop used a flip-flop phase
detector that was armed all the time. From a start with P8 650 ps early, the first P0 edge set its
flip-flop and waited for the P8 edge of the same launch, so the detector read the whole line
delay D as the error instead of D - T, drove vctrl to its upper end and stayed there. The pairing
persists once taken. The pulse generator must only arm in the middle of the cycle, after the
window generator's pwin rises (which happens on a falling edge of mon0), and stay cleared while
pwin is low. The stand-in now arms on the falling edge of mon0 and the behavioural loop locks.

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

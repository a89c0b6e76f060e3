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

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

# Edge combiner and output buffer: design failures

## Lane duty cycle at 44 %

The first sizing made every gate of the tree roughly symmetric on its own, and the lanes came out
at 44 % duty from 49.8 % pulses. The leading edge of each pulse runs through single pull-ups and a
single pull-down that drive the heavy NOR2 pull-up stacks, so its edges were slow and the path took
92 ps longer than the trailing path. We now size the leading-path devices strong and the stacks
light enough that the two paths match in total, not gate by gate. clk600 now sits within 0.3 % of
the pulse duty at tt.

## Pulse path skew under mismatch

With a first level of 1.5 um pull-ups and 0.6 um stacks, ten mismatch samples at tt gave a spread
of pulse-to-lane0 delays of 3.4 to 11.4 ps, too close to the 20 ps budget. The devices that differ
between pulses are mostly in the first level and the NOR2 gates, so we widened those and the output
NAND2. The spread is now 2.4 to 6.7 ps over the same ten seeds, for about 0.05 mW more.

## Bench read rise and fall times as zero

The bench took the worst lane with `vecmax(a & b)`, but `&` in the ngspice control language is a
logical and, not a concatenation, so the figure read 0 without any meas failing. The bench now
compares with `if` and keeps the larger value.

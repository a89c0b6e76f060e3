# Power by block in lock

In lock the macro draws about 4.6 mW at 75 MHz, and three fifths of it goes to the delay line and
its V-to-I stage (kt_vcdl_bias). The stage alone draws about a third of the macro, more than the ten
delay cells, because its devices were repeated eight times over to cut their flicker noise (line
notes, "Bias stage noise set the random jitter").
The lane drivers take about a sixth, and the comparator and pump, the bias, the window generator,
the combiner and the receiver share the rest.

## Bench

`python3 -m kuntap.power --corner tt` (or `make power CORNER=tt`) runs the loop bench's short-run
surroundings: the reference through a kit clock buffer with 100 ps edges, the control pins through
1 kOhm, one sky130_fd_sc_hd__clkbuf_4 plus 50 fF on each lane, 20 fF on each tap and the window
generator's flops started as a clear leaves them. The script writes a bench copy of kt_top into
the run folder (macro_blocks.spice, subcircuit kt_top_blocks) in which every block's vdd is renamed
to a supply of its own, from vdd_bias to vdd_pdcp. The copy is made from analog/kt_top.spice on
every run, and the script fails if a block is missing or if any other element of kt_top is still
on vdd. The bench's clock buffers draw from vddb, which the macro's total leaves out.

Band and trim are those of the controller's sequence on the corner's committed parameter set
(`kuntap.calibration.cold_start`), and vctrl starts at the lock point of the loop bench's lock
probe (`kuntap.loop.lock_point`). As in the loop bench, the pump stays off for four and a half cycles
while the bias and the comparator's feedback come up. The run lasts ten
reference cycles at 16.5 ps at most, and each supply's current is integrated over the last four
whole cycles. The reading counts only if every lane edge and compared pair is there, neither flag
rises, every pair error is under 100 ps and the macro's power of any read cycle lies within 1 % of
their mean. The sum of the blocks must also lie within 3 % of the loop bench's power_mw at the same
corner. The loop bench integrates over its two step segments, one at a period 0.5 % longer, so a
few tenths of a percent apart is expected. A corner costs 5 to 7 core-minutes, most of it in the
ten-cycle deck.

## Results

The runs below were made on 24 December 2026 at commit 8c7012d with uncommitted changes. Their
netlists in analog/ are those of commit 1b06102, whose clean-clone CI run gives the loop bench's
figures. All figures are schematic.

| block | subcircuit | tt (mW) | share | ss_hot (mW) | share | ff_cold (mW) | share |
|---|---|---|---|---|---|---|---|
| bias | kt_bias | 0.268 | 5.8 % | 0.266 | 5.8 % | 0.284 | 5.6 % |
| receiver | kt_input_buffer | 0.022 | 0.5 % | 0.021 | 0.5 % | 0.024 | 0.5 % |
| V-to-I stage | kt_vcdl_bias | 1.490 | 32.4 % | 1.575 | 34.3 % | 1.691 | 33.3 % |
| line, taps included | kt_delay_line | 1.250 | 27.2 % | 1.243 | 27.1 % | 1.398 | 27.5 % |
| edge combiner | kt_edge_combiner | 0.156 | 3.4 % | 0.147 | 3.2 % | 0.168 | 3.3 % |
| output buffer and lanes | kt_output_buffer | 0.813 | 17.7 % | 0.746 | 16.3 % | 0.883 | 17.4 % |
| window generator | kt_window_gen | 0.143 | 3.1 % | 0.136 | 3.0 % | 0.155 | 3.0 % |
| comparator and pump | kt_pdcp | 0.460 | 10.0 % | 0.453 | 9.9 % | 0.477 | 9.4 % |
| macro, sum | kt_top | 4.601 | 100 % | 4.587 | 100 % | 5.079 | 100 % |
| loop bench power_mw (CI, 1b06102) | | 4.588 | | 4.57 | | 5.066 | |
| sum against the loop bench | | +0.29 % | | +0.37 % | | +0.25 % | |
| bench drivers on vddb (not the macro) | | 0.122 | | 0.112 | | 0.135 | |
| band, trim, lock vctrl | | 3, 7, 0.7858 V | | 3, 12, 0.7888 V | | 4, 4, 0.8081 V | |

The tap buffers sit inside each delay cell on the line's supply, so the taps cannot be read apart
from the line on this netlist. The 20 fF tap loads alone take 0.04 mW at tt (eight times C·V²·f).
The macro's power moved by under 0.1 % between read cycles at every corner. At ss_hot the pair
errors still read -25 to -34 ps over the read cycles, because the loop's time constant there is
about 4.6 cycles and the open hold leaves an error that has not closed yet. vctrl moves by about
1 mV over those cycles, which does not show in the power.

## Against the budget

The architecture's power budget (Budgets at 75 MHz) has five rows. The receiver is counted with
the line here, since it feeds cell 0, and kt_vcdl_bias is shown on its own because no row names it.

| budget row | budget (mW) | blocks | tt (mW) | ss_hot (mW) | ff_cold (mW) |
|---|---|---|---|---|---|
| line and taps | 1.5 + 0.2 | kt_delay_line, kt_input_buffer | 1.272 | 1.264 | 1.422 |
| V-to-I stage | none | kt_vcdl_bias | 1.490 | 1.575 | 1.691 |
| combiner | 0.5 | kt_edge_combiner | 0.156 | 0.147 | 0.168 |
| output buffer and lanes | 2.0 | kt_output_buffer | 0.813 | 0.746 | 0.883 |
| comparator, pump, bias, v_preset and window | 1.5 | kt_pdcp, kt_bias, kt_window_gen | 0.871 | 0.855 | 0.915 |
| total | 5.7 | | 4.601 | 4.587 | 5.079 |

Every named row is met with room, and the total stays under 5.7 mW at every corner. The V-to-I
stage is the one block with no budget, and at 1.5 to 1.7 mW it is the largest. If it is counted in
the line's row, that row reads 2.8 to 3.1 mW against 1.7, and the total stays under the budget
only because the lanes leave 1.1 to 1.3 mW of theirs unused.

## Convergence

A transient figure counts once halving the time step moves it by under 3 %. The tt run was
repeated with `python3 -m kuntap.power --corner tt --maxstep 8.25e-12` (run folder
build/run/power_8.25ps).

| block | 16.5 ps (mW) | 8.25 ps (mW) | change |
|---|---|---|---|
| bias | 0.2682 | 0.2682 | 0 % |
| receiver | 0.0223 | 0.0223 | 0 % |
| V-to-I stage | 1.4897 | 1.4897 | 0 % |
| line | 1.2498 | 1.2495 | -0.02 % |
| edge combiner | 0.1563 | 0.1561 | -0.13 % |
| output buffer and lanes | 0.8125 | 0.8115 | -0.12 % |
| window generator | 0.1427 | 0.1423 | -0.28 % |
| comparator and pump | 0.4599 | 0.4601 | +0.04 % |
| sum | 4.6014 | 4.5997 | -0.04 % |
| bench drivers | 0.1222 | 0.1221 | -0.08 % |
| core minutes, lock probe and ten-cycle deck | 0.7, 5.2 | 0.8, 8.3 | |

Every block moves by under 0.3 %, so 16.5 ps is converged for power. ss_hot and ff_cold ran at
16.5 ps only.

## Failure met

**Run read as ending before its last cycle.** The first tt run failed its check that the transient
reaches the end of the last reference cycle. The loop stimulus writes the stop time to seven
digits, so the last time point fell a few femtoseconds short of the cycle's end as computed in
Python. The check now allows 1 ps, which is far under one time step and leaves the integral
unchanged.

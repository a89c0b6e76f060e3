# Taps bench

The eight taps (tap0 to tap7) are the buffered outputs of cells 0 to 7, so in lock each adjacent
spacing is one cell's delay and the spacing from tap7 to the next cycle's tap0 is cell 8's. The
tap_spacing row holds the worst of those eight spacings to within 5 % of T/8 (1.667 ns at 75 MHz)
in each of twenty fixed-seed mismatch samples at tt, before trim. `python3 -m kuntap.taps`
measures one sample, and signoff runs it once for each sample with that sample's header and
netlist. The architecture's budget (kuntap architecture, Budgets at 75 MHz) gives the row 3 % at
twenty samples, and the worst sample now reads 2.56 %.

## The deck

The bench builds the line as kt_top does and holds vctrl with a source, so the comparator, the
pump and the loop capacitor are left out and only their loads stay.

| part | in the deck |
|---|---|
| reference | a PWL source with 100 ps edges through a sky130_fd_sc_hd__clkbuf_2, as the line bench drives it |
| receiver, bias, line | kt_input_buffer, kt_vcdl_bias and kt_delay_line, cell 9 and its dummies included |
| band pins | the band that the controller's sequence takes on the committed parameter set of the corner (band 3 at tt) |
| vctrl | an ideal source, moved by the search between runs |
| tap outputs | 20 fF each |
| pulse outputs | 5 fF of route and the gates of one combiner input each, copied from the line's own dummy on cell 0 |
| monitor outputs | 3 fF for each receiving inverter, so 6 fF on mon0 and mon8 (window generator and comparator) and 3 fF on the others |
| ref_buf | 5 fF of route |

The trim code of the controller's sequence (7 at tt) is printed but does not enter, because it
sets only the comparator. We first ran the real kt_edge_combiner on the pulse outputs. It cost
about 40 % more time (24.2 s against 17.5 s for the same two runs of seed 1, side by side) and
its spacings lay within 0.6 ps of those with the gate loads, while 7 fF and 9 fF capacitors gave
the same spacings as the gates to 0.02 ps.

The reference starts high, falls at 0.2 ns and rises 4 ns later for the first time, then runs at 75
MHz with a 50 % duty cycle. A first rising edge from the operating point drives the floating plates
of the unselected band capacitors below ground (Delay line design notes, First edges after DC are
slow). From a low start the delay at fixed vctrl fell by 4 ps from cycle 2 to cycle 40 while the
plate voltages crept up. From the high start the b2 plate of cell 3's first stage swings between
-0.05 and 1.89 V from the first edge, and the spacings of cycles 2 and 3 agree within 0.3 ps in
every sample. The delay still drifts by about 0.1 ps a cycle at fixed vctrl (2.8 ps over 28
cycles), which in lock the loop takes up with vctrl, and the spacings moved by no more than 0.65 ps
over those cycles.

## Finding the lock point

The loop settles where the delay from mon0 to mon8 (rising edges, at half the supply) is one
reference period. One ngspice run does the search, with `alter` on the vctrl source between
transients, which keeps the sample's mismatch.

1. A short run at a 50 ps step, at the model's lock vctrl for the band (0.7868 V at tt), reads
   the delay of cycle 1. The model's gain in log D (4.38 /V at tt) gives the next vctrl.
2. A long run at the bench's 20 ps step reads cycles 2 and 3.
3. If their mean delay lies more than 20 ps from T, up to two more long runs follow, each at the
   secant of the two long runs before it.

Python then reads every run again from its waveforms. Each rising edge is followed from its
reference launch through tap0 to tap7 and on to mon8, and the next cycle's tap0 closes the wrap
spacing. The bench fails on a missing vector or edge, on a last run more than 20 ps from T, and on
cycles whose spacings differ by more than 2 ps. The spacings of each cycle are then moved to D = T
by scaling the tap offsets from tap0 by T/D, and the figure is the largest |spacing - T/8| of
the mean of the two cycles, in % of T/8. Falling edges are not read.

The scaling was checked at a 10 ps step on seed 1 with vctrl held at four values, which left the
delay 19 ps under, 0.1 ps under, 19 ps over and 48 ps over one period. Once scaled, every spacing
of the four runs agreed within 0.12 ps. In the twenty samples the long run landed between 0.4 ps
under and 12.7 ps over T, so no sample needed a third run.

## Results

`signoff sim signoff/kuntap.toml taps --samples 20` on the schematic, at commit 621a550 with
uncommitted changes (the bench's own files among them). The later commit 07eb9c2 changes no file
that the bench reads. The figures of each sample:

| sample | error (%) | worst spacing | vctrl at lock (V) | last run from T (ps) |
|---|---|---|---|---|
| 1 | 2.554 | tap5 - tap4 | 0.78584 | +3.0 |
| 2 | 2.436 | tap3 - tap2 | 0.79099 | +4.8 |
| 3 | 1.098 | tap1 - tap0 | 0.78419 | -0.1 |
| 4 | 2.560 | tap5 - tap4 | 0.78882 | +5.5 |
| 5 | 1.462 | tap6 - tap5 | 0.78542 | +1.0 |
| 6 | 2.169 | tap7 - tap6 | 0.78178 | +2.5 |
| 7 | 1.521 | tap2 - tap1 | 0.79178 | +4.7 |
| 8 | 2.028 | tap5 - tap4 | 0.78768 | +10.1 |
| 9 | 1.023 | tap0 (next) - tap7 | 0.78722 | +6.0 |
| 10 | 1.952 | tap3 - tap2 | 0.78731 | +1.9 |
| 11 | 2.255 | tap3 - tap2 | 0.79108 | +10.4 |
| 12 | 0.848 | tap2 - tap1 | 0.78959 | +3.8 |
| 13 | 1.677 | tap5 - tap4 | 0.78811 | +5.5 |
| 14 | 1.553 | tap5 - tap4 | 0.78585 | +2.0 |
| 15 | 1.757 | tap7 - tap6 | 0.78570 | +1.0 |
| 16 | 1.792 | tap1 - tap0 | 0.78673 | +3.6 |
| 17 | 0.894 | tap3 - tap2 | 0.78644 | -0.2 |
| 18 | 1.328 | tap3 - tap2 | 0.78774 | +7.1 |
| 19 | 1.603 | tap1 - tap0 | 0.78816 | -0.4 |
| 20 | 2.270 | tap0 (next) - tap7 | 0.78847 | +12.7 |

The worst sample is sample 4 at 2.56 %, where tap5 - tap4 is 42.7 ps long. The figures spread
from 0.85 to 2.56 % with a mean of 1.74 % and a standard deviation of 0.54 %. Every spacing but
tap4 - tap3 is the worst in at least one sample, most often tap3 - tap2 and tap5 - tap4 (five
samples each). The wrap spacing, which carries cell 8, is the worst in samples 9 and 20 only. The
lock vctrl spreads from 0.7818 to 0.7918 V around the nominal 0.7866 V. Without mismatch
(`signoff sim signoff/kuntap.toml taps --corner tt --samples 0`) the figure is 0.149 %, with
tap1 - tap0 2.5 ps short.

## Step and cost

The long runs take a 20 ps step. On seed 1 the figure was 2.554 % at 20 ps and 2.535 % at 10 ps
(`--step 10e-12`, same header and netlist), a change of 0.7 %. At 20 ps a spacing sits up to
0.75 ps from the 10 ps value, and that offset changes with where the edges fall among the time
steps, so the four held-vctrl runs above scattered by up to 1.45 ps at 20 ps against 0.12 ps at
10 ps. An offset of 0.75 ps is 1.8 % of the worst sample's 42.7 ps. The short run's step moves
only where the long run lands.

A sample simulates 34 ns at 50 ps and 61 ns at 20 ps in one ngspice run. The twenty samples of the
run above took 7.2 core-minutes in all, 21.5 s a sample on average and 30 s at most, on an 8-core
AMD EPYC with other benches running beside them.

## Planted fault

The fault line_dummy_from_p7 feeds cell 9, the load-balance dummy, from P7 in place of P8. P8 then
drives no cell input and P7 drives two. This is the load imbalance of DR-8 (Design review of the
kuntap plan) the other way round. Without mismatch it puts the wrap spacing at -5.05 % and tap7 -
tap6 at +3.74 %. On a copy of the tree with the patch applied, `signoff sim signoff/kuntap.toml
taps --samples 20` read 3.14 to 7.33 %, with 11 of the twenty samples over 5 % and the worst,
sample 20, at -7.33 % on the wrap spacing. The wrap spacing was the worst in 17 samples and tap7 -
tap6 in the other three. The fault costs about 8 core-minutes a CI run, since a fault reruns all
twenty samples of its row.

## Not run

The bench ran at tt only, as the row asks. It was not run at ss_hot or ff_cold, nor within a whole
`signoff run`, and the fault was run through `signoff sim` on the copy, not as a [[fault]] entry.
The combiner comparison was made on seed 1 only.

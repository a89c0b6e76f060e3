# Random jitter and phase noise of the lane clock

ngspice has no periodic noise analysis, and its devices make no noise in a transient. The random
jitter of the lane clock is therefore a model estimate, put together from three kinds of simulation
of the schematic: charge kicks that give each node's impulse sensitivity, `.noise` runs that give
each node's current noise at the bias point of the lane's rising edge, and the sampled loop that
shapes both. The jitter of a noiseless transient is never reported as random jitter.
`python3 -m kuntap.noise --corner X` runs the whole estimate at one corner and prints `rj_rms_ps`,
and with `--plot` it also draws the phase noise by source into `doc/phase_noise.png`. The model
bench runs the same estimate at its own lock point, loop factor and line gain, and
`python3 -m kuntap.plots` draws its densities. The probe, kick and pump decks are plain decks in
`benches/noise/`, with the kicks, the clocks and the operating point written beside them as tables.

## How the estimate is formed

**Impulse sensitivity.** One transient holds two identical open lines at the lock vctrl, each with
its receiver, kt_vcdl_bias, combiner and output buffer. The first line takes small charge kicks
(triangles of 20 ps or 10 ps), each on one node at its own phase of the cycle, and the second stays
quiet. Cells 4 to 7 take 28 kicks of 2 fC between them, each cell one kick a cycle, on the starved
stage nodes s1 and s2 (10 each) and on the restore nodes s2b and out (4 each). The shift of each
cell is its own tap's shift less that of the tap before it. The taps and lane 0 drive bench RC
meters (300 ps and 100 ps), so that each crossing is read on a smooth ramp. The lane path takes 18
kicks of 1 fC on lane edges that start at P0 to P2, ahead of every kicked cell: the pulse NAND,
first-level gate and NOR of pulse 2 (2 each) and the output NAND and the four buffer stages (3, 3,
2, 2 and 2), read on lane 0. The 46 kicks fall in seven cycles after three warm ones. The
sensitivity h(t) of a node is the shift over the charge, and between
kicks it is taken as piecewise linear, closed to zero one kick spacing beyond the first and last
kick.

**Device noise.** In a `.noise` deck each kicked node is held at half supply by a sensing source,
with its neighbours held so that the devices that drive it are in the state of the lane's rising
edge (the starving NMOS and its switch for s1, the starving PMOS and its switch for s2, and so on).
The current in the sensing source gives the node's noise current density from 1 kHz to 20 GHz,
flicker included. The deck holds two lines. In the first, vbp comes from kt_vcdl_bias. In the
second, vbp is held by an ideal source at the first line's operating point, so its noise is the
cells' own, and the difference is the bias stage's noise, which is common to every cell. The default
sparse solver is used, because KLU breaks `.noise`.

**Pump.** A transient of kt_pdcp at trim 8 with vctrl held at the lock level runs 22 cycles at zero
error and then 3 at +50 ps. The last cycle at zero error gives the comparison window, the
integration time, the integrators' peak level and the pulse-control feedback level, and the change
of charge between the last cycles of the two parts gives K_pd. A `.noise` deck then forces the
sequencer's nodes into the window state, with both integrators at the peak and the feedback at its
level, and reads three densities: the pump's output current into vctrl during the window, the same
output while idle, and the integrating current of IntU. The integrators' shared bias is held by an
ideal source in that deck, because its noise reaches IntU and IntD alike and cancels in the
comparison. An AC run of the same deck gives the comparator's transconductance onto vctrl (G) and
the integrator capacitance C_int. It also measures C_loop on a kit MIM of kt_top's size, so the run
can print the K_pd that the given loop factor would need.

**Once a cycle.** Each source becomes a sequence with one value a reference cycle, the delay shift
of one edge or the charge of one cycle. Its one-sided density is

    S(f) = sum over k of S_i(|f - k f_ref|) |K(f - k f_ref)|^2

where S_i is the `.noise` density and K is the transform of h(t) for a node, or of the window for
the pump, so white noise folds in from every alias and flicker stays where it is. The pump's charge
sequence adds the integrators' peaks, each with kT/C_int of reset noise and its integrated current
noise, times G and the window length.

**Lane clock and loop.** Lane edge k (k = 0 to 7) is started by P_k, so cell 0 moves all eight
edges, cell j moves 8 - j of them, and cell 8 moves none. Below f_ref/2 we take the lane clock's
density as that of the mean of the eight edges of one reference cycle. This is exact for noise that
is independent from edge to edge and for noise common to all eight. The loop compares P8 with the
next P0 and corrects the delay from P0 to P8 by x each cycle, x/8 in each of cells 0 to 8, with H =
a/(z - 1 + a) and z = exp(j 2 pi f / f_ref). The mean edge takes c = 36/64 of x, and the densities
on the lane clock are these.

| source | density on the lane clock |
|---|---|
| line cells (each cell's own noise S_c) | S_c (abs(1 - c H (1 - z))^2 + sum over j = 1 to 8 of abs((8 - j)/8 - c H)^2) |
| bias stage (per-cell delay S_y, common to all cells) | S_y abs(4.5 - c H (9 - z))^2 |
| pump (charge a cycle S_q) | S_q abs(c H / K_pd)^2 |
| combiner and output buffer | sum over nodes of S, with the kernel summed over the edges that the node carries |

The bias stage's term falls to zero at low offsets, which is the loop's high-pass on the line's
whole delay. The line cells' term does not, because the loop corrects only the sum of the
independent cells between P0 and P8, not how it is shared among the edges. The rms jitter is the
square root of the density integrated from 10 kHz to 37.5 MHz, and the phase noise of the 600 MHz
clock is L(f) = 10 log10((2 pi 600 MHz)^2 S(f) / 2). The tests check this integral on a flat phase
noise and the loop's high-pass on a flat input against their closed forms.

## Assumptions

- The reference clock and the receiver are noiseless, and no supply or substrate noise is counted.
- Only the rising lane edges are estimated.
- Every cell has the sensitivity measured on cells 4 to 7, and every edge of a shared gate has the
  sensitivity measured on pulses 1 and 3. The first-level gates, NOR gates and pulse NANDs of the
  other pulses are taken to match those of pulse 2.
- A node's noise density is taken at half supply with its driving devices fully on, and applied over
  the whole kicked span. Before and after the slew the real devices carry less current, so this errs
  high.
- The bias stage's noise reaches every cell at the same moment, and its shares through s1 and s2 are
  added in amplitude. Both err high.
- The pump's window density comes from a DC state with the sequencer's nodes forced, and the pump
  mirrors' settling after the window is ignored. The integrators' own current sources are
  independent of each other.
- The loop is the first-order sampled loop at the given loop factor. The comparator's latency and
  the edge in flight are ignored.
- The pump's charge becomes a phase error through the K_pd measured at trim 8. A trim that lengthens
  the window scales the charge noise and K_pd alike, so the trim that sets the loop factor is not
  modelled.
- vctrl takes no noise other than the pump's. The window generator and its preset switch are not in
  the deck.
- The kit's noise models are taken as given. Its BSIM flicker parameters set most of the result.

## Figures

All figures are model estimates from the schematic, made on 21 December 2026 by
`python3 -m kuntap.noise --corner X --vctrl V` with band 3 and a loop factor of 0.2 (the trimmed
target). V is the lock point that the module's open-line search (the same command without `--vctrl`)
found that day, where the line's delay is within 1 % of 13.33 ns. Band 3 is the band of the loop
bench at every corner. The band that the controller would choose at ff_cold (DR-23) was not run.

| figure | tt | ss_hot | ff_cold | budget |
|---|---|---|---|---|
| lock vctrl | 0.8374 V | 0.8500 V | 0.8295 V | |
| line gain K_dl at lock | 88.9 ns/V | 62.4 ns/V | 116.8 ns/V | |
| K_pd at trim 8 | 39.1 uA | 24.8 uA | 58.2 uA | |
| one cell's own delay noise | 1.18 ps | 1.05 ps | 1.39 ps | |
| line cells | 2.19 ps | 1.97 ps | 2.55 ps | 5 ps |
| pump and vctrl | 3.30 ps | 3.00 ps | 3.13 ps | 2 ps |
| of which the pump | 0.77 ps | 1.05 ps | 0.60 ps | |
| of which kt_vcdl_bias | 3.21 ps | 2.81 ps | 3.07 ps | |
| combiner and output buffer | 0.068 ps | 0.095 ps | 0.057 ps | 2 ps |
| random jitter, a = 0.2 | 3.968 ps | 3.594 ps | 4.035 ps | 8 ps (limit), 5.7 ps (budget) |
| random jitter, a = 0.15 and 0.25 | 3.967, 3.985 ps | 3.569, 3.632 ps | 4.032, 4.052 ps | |
| random jitter at trim 8's loop factor | 0.217: 3.972 ps | 0.086: 3.574 ps | 0.477: 4.241 ps | |

All rms figures are integrated from 10 kHz to 37.5 MHz. Every corner meets the specification's 8 ps.
The worst is ff_cold at 4.035 ps, or 4.241 ps at the loop factor of 0.48 that trim 8 gives there.
The pump and vctrl share is over its 2 ps budget at every corner, and almost all of it is
kt_vcdl_bias. That stage sets vbp for twenty starving PMOS devices from small devices (a 3.5 by
0.3 um replica and a 10.5 by 0.3 um diode) through a mirror ratio of 5.3, so its flicker reaches
every cell at once. The loop removes it below its bandwidth, but from about 0.4 MHz up it is the
largest term on the lane clock at tt, with its peak near 3 MHz (below). The V-to-I stage that
replaces this bias will need a run of its own. The cells' own noise falls as flicker up to about
1 MHz and is flat above, and the pump's own share stays near 1 ps.

The runs took 7.7, 7.5 and 10.5 minutes with two ngspice side by side and six to ten other ngspice
runs on the machine, over the 5 minutes a corner that the estimate was meant to fit. The kick
transient (14 cycles of two lines with their combiners) takes most of it. The lock search adds one
minute a probe, one probe at ss_hot and three at tt and ff_cold.

## Estimate in the model bench

The model bench runs the estimate at the band, lock vctrl and loop factor that its own figures
give, with the line gain of its line curve. It runs no pump transient of its own. The pump's
window, integration time, levels and K_pd come from the trim 8 part of the bench's comparator
deck, at its zero-error read and its +50 ps read, with vctrl held at 0.79 V rather than at the
lock vctrl (model notes, simulator time cut). The run below is older and used the pump transient
of this module. From the schematic, `python3 -m kuntap.model` with `KUNTAP_WORKERS=1` on
21 December 2026 (46 kicks):

| figure | tt | ss_hot |
|---|---|---|
| band, loop factor a | 3, 0.130 | 3, 0.053 |
| lock vctrl | 0.786 V | 0.788 V |
| line cells | 2.09 ps | 1.87 ps |
| pump and vctrl | 8.55 ps | 7.32 ps |
| combiner and output buffer | 0.08 ps | 0.09 ps |
| rj_rms_ps | 8.805 ps | 7.557 ps |

tt is over the 8 ps limit and ss_hot under it, and the pump and vctrl term sets nearly all of both.
The figure moves by several percent with how finely the sensitivity is sampled. At tt the last CI
run gave 8.48 ps with 65 kicks (14 on s1 and s2), a run with 42 kicks (8 on s1 and s2) gave 9.28
ps, and the 46 kicks that the bench now uses give 8.81 ps.

![Phase noise of the lane clock by source at tt, model bench on the schematic, 21 December 2026](../phase_noise.png)

## Faults met while building the estimate

**Edges read between coarse time points.** The first kick run read each shift from the monitor
edges. At the 33 ps maximum step a monitor edge has only two or three points on its ramp, so a
crossing interpolated linearly moved by a few picoseconds with its place on the time grid, and the
sensitivities scattered by up to 40 %. The shifts are now read on bench RC meters on the taps and
lane 0, with a cubic through the four points around each crossing.

**Pump read before it had settled.** The first pump transient ran 12 cycles. At ss_hot the
comparator gives no charge for about 22 cycles after power-up, so the integrators' peak read
-0.02 V, the pump's gain came out as zero and so did its noise, without any error. The run now
fails when either peak is below 0.25 V or the two differ by more than 50 mV. The transient ran 32
cycles until the bench had to fit its time; with the comparator as it is now, the feedback at
ss_hot settles to 1 mV by cycle 20, so it runs 22.

**Lane kicks moved a kicked cell.** With the kicks on the gates of pulse 4, which cell 4's pulse
NAND drives, the sensitivities of cells 4 and 5 read up to 30 % apart. A kick there reaches cell 4
through the NAND's gate capacitance while cell 4 switches. The lane path is now kicked only on edges
that start at P0 to P2. A run at tt with the cell kicks alone agreed with it within about 10 % at
each kick.

**Neighbouring cells share a kick.** Even with the cells kicked alone, the sensitivities of
neighbouring cells kicked in the same cycle still differ by up to about 40 % at some phases, one
high and the other low, while their sum stays smooth. We take this to be a kick that reaches the
next cell through the shared bias node, which was not checked on its own. The sum over a cycle is
kept, and the scatter can only raise the integral of h^2. At tt a three-point smoothing of the
samples lowers that integral by 10 % on s1 and 13 % on s2, which bounds the effect.

**Pulse NANDs counted 64 times.** The first figures folded a node that carries one lane edge a cycle
without the 1/8 of its share in the mean edge, so the eight pulse NANDs counted 64 times over and
the combiner and output buffer read 0.17 to 0.40 ps. The lane-path kernel is now one function, and a
test checks that eight one-edge nodes and one eight-edge node give the same white jitter.

**An estimate that moves with a fraction of a millivolt.** At ff_cold two model bench runs whose
lock vctrl differed by 0.17 mV (0.807010 and 0.807181 V, from a 0.09 % change in band 4's delay at
v_preset) gave 10.79 and 10.15 ps. The pump transient and the `.noise` spectra agreed to four
digits, and the whole difference came from the kick transient: with the sensitivities of one run
and the spectra of the other the figure follows the sensitivities. The line's own part moved from
1.24 to 1.15 ps and the bias stage, which is folded with the s1 and s2 sensitivities and weighted
by 4.5 in amplitude, from 10.53 to 9.90 ps. So the kick transient's result scatters by about 6 %
with the place of the edges on its time grid, which is as large as the 5 % that a change to the
bench may move the figure. We kept the kick deck's step, warm cycles and kick count as they are
for that reason. With two warm cycles in place of three the probe's delay moved by 87 ps from the
second cycle to the third (13.224 and 13.311 ns at tt), so the line is not settled by the second.

## Estimate with the wider V-to-I stage

kt_vcdl_bias is now eight times its first size on the input side and sixteen times on the vbn
branch, with six and eight MIM units on its rails (the line notes give the design, its attempts
and its settling). These figures are model estimates from the schematic, made on 21 December 2026
with the functions of kuntap.noise at a loop factor of 0.2, in band 3 at 0.7854 V (tt) and
0.788 V (ss_hot) and in band 4 at 0.8075 V (ff_cold), the lock points of the line bench. The
first stage was run the same way for comparison.

| figure | tt, first stage | tt | ss_hot, first stage | ss_hot | ff_cold, first stage | ff_cold |
|---|---|---|---|---|---|---|
| line gain K_dl at lock | 56.2 ns/V | 56.2 ns/V | 36.6 ns/V | 37.8 ns/V | 68.4 ns/V | 67.0 ns/V |
| line cells | 2.29 ps | 2.08 ps | 1.89 ps | 1.85 ps | 2.15 ps | 2.15 ps |
| pump and vctrl | 9.49 ps | 3.12 ps | 6.56 ps | 2.55 ps | 9.62 ps | 3.44 ps |
| of which kt_vcdl_bias | 9.46 ps | 3.01 ps | 6.49 ps | 2.38 ps | 9.60 ps | 3.38 ps |
| of which the pump | 0.79 ps | 0.79 ps | 0.93 ps | 0.93 ps | 0.66 ps | 0.66 ps |
| combiner and output buffer | 0.08 ps | 0.06 ps | 0.09 ps | 0.08 ps | 0.06 ps | 0.06 ps |
| random jitter, a = 0.2 | 9.77 ps | 3.75 ps | 6.82 ps | 3.15 ps | 9.86 ps | 4.06 ps |
| random jitter, a = 0.15 and 0.25 | 9.78, 9.78 ps | 3.69, 3.81 ps | 6.82, 6.85 ps | 3.09, 3.23 ps | 9.86, 9.89 ps | 4.01, 4.12 ps |

The worst corner is now ff_cold at 4.12 ps with a = 0.25, against the 8 ps limit. The bias stage
is still the largest source at every corner, and most of what is left of it lies between 10 and
37.5 MHz, well above the loop's bandwidth (2.52 of the 3.12 ps of pump and vctrl at tt, 2.84 of
3.44 ps at ff_cold). The model bench has not been run with the new stage, so
its own estimate (9.13, 7.01 and 10.79 ps in the last clean-clone CI run) is still that of the
first stage.

The probe deck always writes probe.dat, while the module's main reads probe_step.dat after the
step probe of `--vctrl` (and probe0.dat and so on in its lock search), so `python3 -m kuntap.noise`
cannot finish as written. A script of ours that took the same steps stopped there on the missing
file. These runs therefore went through a short script that calls probe_deck, read_probe and
random_jitter of the module in the same order and reads probe.dat after each probe. The module
itself was not run.

# Standby entry order

kt_top has one standby pin. The controller drops pump_en and waits three reference periods before
it raises standby, and the order after that is built into the analog blocks:

1. The receiver (kt_input_buffer) gates the reference on the standby edge, so ref_buf goes low
   and no new edge enters the line.
2. The edges already in the line run out of it with the bias still on. kt_vcdl_bias holds vbp and
   vbn for the RC time of a delay node before it cuts them.
3. The bias is then cut (run low, vbp to vdd, vbn to ground), with every starved node at a rail.

Leaving standby is not delayed. The bias restarts on the falling edge of standby as it did before.
kt_bias is left as it was, because none of its outputs feeds a starved node that standby leaves
free: the comparator's ramps precharge, its integrators reset and the window generator's range
comparators are clamped by standby itself.

## Delay in kt_vcdl_bias

| device | size | role |
|---|---|---|
| Xhp | pfet 2/0.15 | recharges hold in 7 to 20 ns when standby falls |
| Xhn | nfet 1/0.15 | discharge switch, small against the resistor |
| Xhr | res_high_po_0p35, l=55 (about 50 kOhm) | sets the delay with Xhc |
| Xhc | cap_mim_m3_1, 25 x 25 um (about 1.25 pF) | delay capacitor |
| Xlp, Xln | 0.84 and 0.42 / 0.5 | inverter on hold (late), long to limit the crowbar current on the slow ramp |
| Xrp1, Xrp2, Xrn1, Xrn2 | 1.2 / 0.15 | run = NAND(standby, late) |
| Xcp, Xcn | 0.84 and 0.42 / 0.15 | cut = not run, drives the vbn pull-down |

run drives the run switch and the vbp pull-up as before, and cut has replaced standby on the vbn
pull-down. Because standby alone takes run high through Xrp1, the exit does not wait for hold. The
circuit draws no current while standby is static: the block's own deck at tt reads 1.1 nA in
standby against 0.4 nA before. The delay from standby to late alone is 92 ns at
tt, 69 ns at ff_cold, 72 ns at ff_hot, 71 ns at ss_rc_low, 116 ns at ss_hot and 130 ns at ss_cold
(schematic, a trial deck of the delay alone, 21 December 2026). The shortest is 44 % above the
48 ns that three periods at 62.5 MHz need.

## The fault before the change

The standby entry bench (below) entered standby at four phases of a running reference with the
line locked, on the netlists before the change. At every phase and at every corner run, starved
nodes of the line were left between 0.3 and 1.5 V, and they were still there 1 us later with no
sign of moving. vbn fell under a tenth of its level 25 to 50 ns after the standby edge, while an
edge needs about a period to run out of the line and slows as the bias decays. The nodes found
were mostly the first starved stage (s1) of cells spread along the line, for example at tt and
T/4 cell 1 s2 at 0.58 V, cell 2 s1 at 0.97 V and cell 4 s1 at 1.39 V. Cell 9, the dummy, was
caught at ff_cold.

How much current a frozen node costs depends on the corner. At ff_cold the unstarved restore and
pulse inverters behind the frozen nodes drew up to 56 uA more than the settled standby current,
above the 50 uA standby row on their own. At ss_cold the same kind of nodes sat at 1.15 to 1.50 V
where the slow pmos barely conducts, so the current settled while the nodes stayed mid-rail, and
leakage at -40 C is expected to take far longer than the bench's 1.2 us to move them.

Supply current of the macro 1.2 us after entry (uA), against the settled standby current of a
copy entered with its line idle, and the starved or restore nodes read between 0.3 and 1.5 V
1 us after entry:

| corner | settled | 0 | T/4 | T/2 | 3T/4 | nodes mid-rail at 0, T/4, T/2, 3T/4 | bias cut | restart |
|---|---|---|---|---|---|---|---|---|
| tt | 1.01 | 1.29 | 17.65 | 12.11 | 12.22 | 1, 3, 3, 2 | 40.6 ns | 61.6 ns |
| ff_cold | 0.52 | 28.63 | 27.34 | 51.06 | 56.67 | 3, 4, 4, 2 | 25.5 ns | 51.9 ns |
| ss_cold | 0.01 | 0.00 | 0.02 | 0.02 | 0.02 | 1, 4, 2, 2 | 49.4 ns | 61.3 ns |

The same nodes were mid-rail 100 ns after entry (one fewer at ss_cold and T/4). Bias cut is the
time from standby at half supply to vbn under a tenth of its running level, restart the time from
standby falling to vbn and vdd - vbp back within 1 % of their running levels, both on the macro
whose line was idle. Runs of 21 and 22 December 2026 (schematic), `python3 -m kuntap.standby entry
--corner C --label before` at commit 33c7aeb for tt and ff_cold and 45c35d2 for ss_cold.

## After the change

With the delay in kt_vcdl_bias no node of any phase was between 0.3 and 1.5 V at either read, at
tt, ff_cold and ss_cold, and the supply current of every phase came back within 2 uA of the
settled value once the bias was cut. The bias now stays on for 97 to 187 ns after the standby
edge, during which the macro still draws the line's bias (about 0.85 mA at tt) with the line
drained.

| corner | settled | 0, T/4, T/2, 3T/4 at 1.2 us | nodes mid-rail | within 2 uA after | bias cut | restart |
|---|---|---|---|---|---|---|
| tt | 1.31 | 1.22 each | 0 | 133 ns | 135.1 ns | 69.0 ns |
| ff_cold | 0.52 | 0.59 each | 0 | 93 ns | 96.6 ns | 51.8 ns |
| ss_cold | 0.05 | 0.00 each | 0 | 173 ns | 186.6 ns | 61.4 ns |

Entry now takes 97 ns at ff_cold, twice the 48 ns the drain needs, and exit is unchanged at
ff_cold and ss_cold (51.8 against 51.9 ns, 61.4 against 61.3 ns). At tt the restart read 69.0 ns
against 61.6 ns and the idle-line copy settled at 1.31 against 1.01 uA. That cause was not traced.
vbn came back to a level 12 mV lower than in the run before the change, so vctrl at the exit was
not the same in the two runs. Both figures stay far inside the 300 ns of the relock budget and the
20 uA of analog standby leakage. The line's own bias deck (line_vcdl_bias at tt) gives the same
vbp, vbn, bias current and mirrored starving currents from 0.5 to 1.2 V to five digits before and
after the change. The line bench was not run.

Runs of 22 December 2026 (schematic), `python3 -m kuntap.standby entry --corner C --label after`
at commit c450a7a.

## Bench

`benches/blocks/standby_entry.sp` holds five copies of kt_top, each on its own supply, with the
loop bench's surroundings: the reference through a kit clock buffer (sky130_fd_sc_hd__clkbuf_2)
with 100 ps edges at its input, the control pins through 1 kOhm, the lane and tap loads. vctrl
starts at the lock point of the band that the controller accepts (from the committed parameter
set, or from a probe of the line for a corner without one, ss_cold), and pump_en and preset stay
low. Four copies enter standby at 0, T/4, T/2 and 3T/4 after the fifth reference rise. The fifth
copy gets no reference, enters with the first and leaves standby 600 ns later, which gives the
settled standby current (its line was idle) and the bias delays at entry and exit. A copy started
in standby from an operating point does not serve as the settled value, because the operating
point leaves every floating node where its leakage balances: at tt that drew 6.4 uA against
1.0 uA.

The reference stops 300 ns after the last entry. In standby it only toggles the gated first
stages of the receiver and the window generator (under 0.01 uA at tt), and while it runs ngspice
cannot take the long steps that make a microsecond of standby affordable. The script reads every
starved and restore node of the ten cells (s1, s2, s1b, s2b, the output and the monitor output)
100 ns and 1 us after entry, and the supply current as a mean over each reference period up to
1.2 us after entry. A phase fails on any node between 0.3 and 1.5 V, on a current not back within
2 uA of the settled value by 1.2 us, and on a bias cut under 48 ns; the bench fails on a restart
over 300 ns.

```
python3 -m kuntap.standby entry --corner tt
python3 -m kuntap.standby entry --corner ff_cold --label after
python3 -m kuntap.standby entry --corner tt --label before --reread
```

It runs outside CI. A run takes about 30 minutes at tt and ss_cold and 45 at ff_cold on one core,
and ngspice holds 6 to 7 GB. The largest time step is 500 ps (`--maxstep`), and the steps are
otherwise set by ngspice's truncation-error control, as in the loop bench. At tt the merged
netlist (commit 2f9b614, with the window generator's second under flop) was run on 22 December
2026 at 500 ps and at half that, 250 ps (`--label full_step` and `--maxstep 250e-12 --label
half_step`). Both read no mid-rail node at any phase, the same settled current (1.31 uA), the same
current 1.2 us after entry (1.22 uA at every phase), bias cut (135.1 ns), settling (133.3 ns) and
peak period current within 0.2 % (2166.1 against 2168.9 uA at T/4), and a restart of 68.8 against
68.7 ns, so the figures at tt are converged. The half-step run was not made at ff_cold or
ss_cold.

## CI bench with the controller

`python3 -m kuntap.standby bench` is the standby bench that CI runs at tt. It gives the row's
figure, current_ua, from the controller's own gate-level netlist simulated with kt_top, so the
standby edge, its place in the reference period and the controller's standby current all come
from the synthesised logic rather than from bench sources.

The netlist is the stock flow's synthesis of the controller (`python3 flow/run.py --synth-only
DIR`, run into the bench's own folder). kuntap/netlist.py turns it into a subcircuit of kit cells.
Each cell takes its port order from its `.subckt` line in the kit's cell file, VPWR and VPB go to
the subcircuit's vdd, VGND and VNB to its vss, and a bus bit such as band[2] becomes the node
band_2. The converter stops on an unknown cell, an unconnected input, a net that is used but never
driven and a constant other than 0 or 1. Only the cell types used are copied into the run folder.
At tt the netlist held 783 instances of 81 cell types.

### Decks

| deck | contents | span |
|---|---|---|
| standby_controller | the controller and one kt_top (copy 0) on the product's connection: the controller is clocked by copy 0's ref_in, drives its band, trim, preset, pump_en, cal and standby pins, and takes its vunder and vover | reset to 300 ns after entry |
| standby_phases, four runs | one kt_top each, its pins driven by the controller's pin voltages as the controller deck recorded them; copies 1 to 3 take the reference 1/4, 1/2 and 3/4 of a period later than copy 0 | 0 to 1.22 us after entry |
| standby_relock | one kt_top leaving standby, its pins driven on the controller's cycle counts | 31 reference cycles |

Every macro and the controller have supply sources of their own, and the reference reaches each
macro through a kit clock buffer (sky130_fd_sc_hd__clkbuf_2) with 100 ps edges at its input, as
in the entry bench. rst_n and the register bus are PWL sources with 100 ps edges that change a
quarter period after a reference rise. vctrl starts at tt's lock point of band 3 (0.7868 V), the
band that the controller leaves reset with.

The controller deck runs the controller from reset. The reset synchroniser takes reference rises
0 and 1, the write of 1 to the control register (address 0) is taken on rise 2, which opens the
preset and stops the pump, and after three drain periods standby rises 1.25 ns after rise 5. In
standby the bus writes 13 to bias_cycles and 8 to preset_cycles, reads both back and leaves the
address at the state register, which must read 7 (standby) at the end. The controller's current
is its supply's mean over eight periods from 185 ns after entry, with the reference running.

Each copy deck replays the controller deck's standby, preset, pump_en, cal, band and trim
voltages with PWL sources. With the controller clocked by the reference, its standby edge comes
at one phase of copy 0's reference (0.095 T, 1.25 ns after the rise), so copies 1 to 3 meet the
same edge at 0.845, 0.595 and 0.345 T of theirs. The copy decks keep the entry bench's timing:
the reference runs until 200 ns after entry, pauses through the late scan and comes back 1.02 us
after entry, and each copy's current is the mean over eight periods from 1.09 us after entry.
Every starved and restore node of the ten cells (s1, s2, s1b, s2b, the output and the monitor
output) is read 100 ns and 1 us after entry, and a copy fails on any node between 0.3 and 1.5 V
or on a current not within 2 uA of the quietest copy's by the read.

Copy 0 is simulated twice. In the controller deck it has the product's connection up to 300 ns
after entry, and in its own deck it runs on to 1.22 us. The bench compares the two: its period
means may differ by no more than 5 % of the peak (or 2 uA), and its nodes at the 100 ns read by no
more than 50 mV. This shows that the replayed pins stand for the controller.

We did not keep all four copies in the controller deck. Loading that deck took about 400 s of
subcircuit expansion and 220 s of parsing and held 9.5 GB, against 42 s for the controller alone
and about 135 s with one copy. Every kit transistor is a subcircuit of the model file, and the
expansion grows faster than the instance count. A deck with four copies would also take the union
of their time steps, where a copy in its own deck takes only its own.

### Figures at tt

| copy | phase (T) | current at 1.1 to 1.2 us (uA) | peak period (uA) | within 2 uA after | mid-rail at 100 ns, 1 us |
|---|---|---|---|---|---|
| 0 | 0.095 | 1.248 | 1335.7 | 133 ns | 0, 0 |
| 1 | 0.845 | 1.153 | 1458.6 | 133 ns | 0, 0 |
| 2 | 0.595 | 1.134 | 1768.6 | 133 ns | 0, 0 |
| 3 | 0.345 | 1.116 | 2075.5 | 133 ns | 0, 0 |

The controller draws 1.618 uA in standby with the reference running, a third of the 5 uA that
the design review (DR-3) budgets for it, and its period means stayed between 1.616 and 1.624 uA
over the read. It drew 44 uA over the period of the entry and 132 uA over the period that
starts 27 ns after it, with the register writes, and was down to 1.8 uA 93 ns after entry. current_ua is the controller's 1.618 uA plus
copy 0's 1.248 uA, the largest of the four, which gives 2.866 uA against the row's 50 uA. Copy 0
on the product's connection read no node mid-rail at 100 or 200 ns, and its replay matched it
within 4.87 uA in every period and within 0.1 mV at the 100 ns read.

### Relock

A write of 0 takes the controller from standby to bias wait, and the relock deck follows its
counts. Its macro starts in standby from an operating point with vctrl at the lock point, as left
by track, and holds band 3 and trim 7, the calibrated trim at tt. Standby falls and the preset closes 0.5 ns after the exit rise. The preset stays closed
through bias wait (13 cycles) and preset (8 cycles) and the two search samples, and it opens with
the pump enabled on the 23rd rise after the exit, when two clear samples accept the kept band.
The deck checks both flags low at the two rises whose samples the search reads, and no flag in
any cycle after the release. The P0-to-P8 error comes from the comparator's pulse latches (hold0
and hold8), and each move of vctrl over the next compared pair must have the sign of the error
before it.

| figure | full step | half step |
|---|---|---|
| line bias (vbn) at 90 % after the exit | 66.0 ns | 65.7 ns |
| v_preset within 1 % after the exit | 168.1 ns | 168.7 ns |
| bias wait | 172.9 ns | 172.9 ns |
| vctrl less v_preset at the release | 0.02 mV | 0.02 mV |
| v_preset at the release | 0.7938 V | 0.7938 V |
| error at the last pair before the release | -407.0 ps | -409.9 ps |
| first and last error with the pump on | -404.9, -190.4 ps | -404.1, -187.6 ps |
| corrections of the right sign | 6 of 6 | 6 of 6 |
| flagged cycles after the release | 0 | 0 |

P8 is early at v_preset (the line is fast), and vctrl falls by 0.5 to 0.9 mV a pair, so the
error shrinks from -405 to -190 ps over seven pairs. The relock row itself is judged on the
model.

The bench writes a bias wait of 13 cycles and a preset of 8, against the defaults of 36 and 28,
to keep the deck short. The line's bias is back in 66 ns, but v_preset is slower. It overshoots
to 0.897 V 70 ns after the exit and comes within 1 % of its final level only after 168 ns, and
the closed preset makes vctrl follow it: vctrl fell from 0.787 to 0.677 V while v_preset was still
rising, then rose to 0.876 V and came back down with it. A bias wait of 6 cycles (80 ns) covered
the line's bias but started the preset count 80 ns before v_preset had settled, which is why the
bench uses 13 (173 ns) and checks both restarts inside it. The default of 36 cycles covers
v_preset with a wide margin at any reference in range, but a shorter bias_cycles should not go
under about 170 ns at tt.

### Convergence

The bench was run at its largest step of 500 ps and at 250 ps (`--maxstep 250e-12`). current_ua
read 2.866 and 2.876 uA (0.35 %), the controller 1.618 and 1.629 uA (0.7 %) and the largest copy
1.248 and 1.247 uA. The copies' currents moved by under 0.1 %, their peaks by under 0.2 %, and no
node was mid-rail in either run. The relock figures in the table above moved by under 3 %, the
largest being the last error with the pump on (1.5 %) and the error at the release (0.7 %).

### Cost

| deck | signoff run, 500 ps | local run, 500 ps | local run, 250 ps |
|---|---|---|---|
| standby_controller | 12.6 | 12.6 | 13.5 |
| standby_relock | 6.2 | 6.8 | 6.6 |
| standby_phases, four copies | 3.6, 3.7, 4.1, 4.2 | 3.3, 3.4, 3.5, 4.0 | 4.3, 4.4, 4.6, 4.7 |
| total | 34.2 | 33.7 | 38.0 |

The bench takes about 18 minutes of wall time (18.3 under signoff), with the controller deck
beside the relock and then the four copy decks side by side. It costs about 34 core-minutes, not
the 20 that CI's budget leaves for it. The controller deck dominates. Its 783 cells are about
12 000 kit transistors, evaluated at every time point that copy 0's line needs, so its 2895 time
points cost about 0.2 s each after a load of about 3 minutes, against about 0.02 s for each of the
10 600 time points of a copy deck. The six reference cycles from reset to standby took 1578 of
those 2895 points. The relock's 31 cycles of a running line cost 6 to 7 minutes. Both are set by
what the bench has to show, the entry from reset and the exit through bias wait and preset.

### Runs

The bench ran end to end under `signoff sim signoff/kuntap.toml standby --corner tt` on 24
December 2026, on the tree at commit 66ebf66 with uncommitted changes, and gave the figures
above: current_ua 2.866 uA, the row met. The two local runs (`python3 -m kuntap.standby bench
--label full_step` and `--maxstep 250e-12 --label half_step`, at commit 07eb9c2 with uncommitted
changes and the same analog netlists, RTL and flow) stopped after their controller and relock
decks on a bench error in reading the scan's entry time. Their copy decks were then run from the
recorded controller results by the bench's own functions, and the full-step figures are the same
as under signoff. The bench was not run at any other corner, and the entry bench was not run
again.

```
python3 -m kuntap.standby bench --corner tt
signoff sim signoff/kuntap.toml standby --corner tt
```

One measurement change came with this bench. The period means now integrate the current
piecewise linearly and read the charge at the period edges by interpolation. Before, the charge
between the last time point of a period and its edge was dropped, and with the reference running
the clock gates' spike sits at that edge: the controller's figure read 1.25 uA that way against
1.62 uA now. The entry bench reads its currents with the reference stopped after 300 ns, and it
was not rerun with the change.

### Shorter copy decks

The copy decks replayed every recorded pin sample that moved by over 0.1 mV, and each kept
sample was a breakpoint: 7,000 of a copy deck's 10,700 time points fell before entry, against
1,578 in the controller deck over the same span. The replay now keeps the points that follow each
pin within 5 mV, and the copies' reference runs on through the current read, 280 to 387 ns after
entry, with the late scan at 380 ns, 245 ns after the bias cut at tt. In the clean-clone CI run of
commit 692e872 the copy decks took 1.5 to 1.8 core-minutes each against 3.6 to 4.2, the bench
25.6 core-minutes, current_ua read 2.895 uA (controller 1.618, copy 0 1.277), no node was
mid-rail at either read, and copy 0's replay stayed within the bench's tolerance of the controller
deck (13.3 uA in the largest period). The half-step run was not repeated after this change.

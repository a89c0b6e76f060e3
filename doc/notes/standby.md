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

# kuntap

kuntap is an 8x multiplying delay-locked clock synthesiser for the receive side of a quad-lane
serial link on SKY130 at 1.8 V. It takes a 62.5 to 87.5 MHz reference and delivers eight times that,
500 to 700 MHz, to four lanes, plus eight reference-rate phase taps. A line of eight current-starved
cells is locked to one reference period; each cell fires a pulse half its delay wide, and a NAND
tree ORs the eight pulses into the lane clock, so no divider sets the ratio.

The loop rests on an integrating phase comparator after Zhuang, Du and Kwasniewski, "Reduced in-lock
error DLL-based clock synthesiser with novel charge pump phase comparator", Electronics Letters
(sections 'System operating principle' and 'Phase comparator and charge pump'). A pulse generator
opens one pulse at P0 and one at P8; both close together a fixed delay after the later edge, so
their widths differ by exactly the phase error and neither is ever narrower than that delay. Two
matched integrators turn the widths into peak voltages just above the NMOS threshold,
grounded-source comparator devices turn the peaks into currents, and their difference, scaled by a
4-bit trim, steers a current-steering pump into one MIM loop capacitor.

```
 ref_in ─► receiver ─► cell0 ─P0─► cell1 ─P1─► ... ─► cell8 ─P8─► cell9 (load-balance dummy)
                         │            │ pb1             │ pb8
                         │            └──────┬──────────┘
                         │             edge combiner ─► output buffer ─► lane[3:0]
                         │  taps P0..P7 ─► tap[7:0]
                         ├─ mon0, mon8 ─► pulse generator ─► IntU/IntD ─► comparator ─► pump ─► vctrl (C_loop)
                         └─ mon0..mon9 ─► window generator (vunder, vover, pwin, preset)
 bias (beta multiplier) feeds the comparator, pump and window generator, and gives v_preset
```

## Results

Every figure names its run. "Schematic" means the hand-written transistor netlists of `analog/`,
simulated with junction areas and estimated wire loads; no block is drawn yet. "Model" means the
reference-cycle model of `kuntap/model.py` on parameters measured from those netlists.

The datasheet (doc/datasheet.md) gives the pins, registers and modes, and every figure with its
limit, corner and source. The figures below come from the clean-clone CI run of 24 December 2026
of commit a01ca3f, under signoff's own header, netlist and simulator settings; every figure that
the run of commit 1b06102 also gave is the same to the digit shown. The comparator decks start at 5 ps and let
the truncation-error control (trtol 0.3) take up to 50 ps between edges, which holds every charge
within 1.3 % of a fixed 5 ps step (comparator notes); the transistor loop steps at 16.5 ps, at which
the static error at tt reads 0.18 ps (3.6 %) over an 8.25 ps run (loop notes, `signoff/pending`
loop-step). The loop, model and most line decks now use ngspice's KLU solver, and the model and
line benches run their comparator codes in one deck each (simulator notes). Against the runs of
23 December (commits e539a4d to 4412e95), which the table showed before, no figure moved by more
than 1.9 % of itself (K_dl at tt), and the committed parameter sets lie within 1.2 % of this run.

| figure | tt | ss_hot | ff_cold | limit | run |
|---|---|---|---|---|---|
| lowest acquirable output | 355.5 MHz | 339.5 MHz | 389.6 MHz | at most 500 MHz | line bench, schematic |
| highest acquirable output | 1198.9 MHz | 1142.9 MHz | 1287.6 MHz | at least 700 MHz | line bench, schematic |
| least band overlap | 18.2 % | 20.0 % | 24.9 % | at least 10 % | line bench, schematic |
| band, calibration count and trim at 75 MHz | 3, 55, 7 | 3, 84, 12 | 4, 44, 4 | | model bench; the line and loop benches' own bands agree |
| K_dl at the lock point | 57.8 ns/V | 38.7 ns/V | 70.6 ns/V | | line bench, schematic |
| K_pd at the calibrated trim | 42.9 uA | 63.6 uA | 37.4 uA | | line bench, schematic |
| comparator offset | 5.5 ps | 5.2 ps | 6.5 ps | | line bench, schematic |
| comparator latency | 1.74 ns | 2.05 ns | 1.32 ns | 1.5 ns (design) | line bench, schematic |
| least charge beyond saturation, the calibrated codes at three references | 99.8 % | 100.0 % | 99.6 % | at least 80 % (project row) | line bench, schematic |
| loop factor at 62.5, 75 and 87.5 MHz | 0.198, 0.191, 0.180 | 0.171, 0.166, 0.161 | 0.231, 0.214, 0.214 | 0.15 to 0.25 (project rows) | model bench, model |
| bandwidth at 62.5 and 87.5 MHz | 2.21, 2.77 MHz | 1.87, 2.45 MHz | 2.63, 3.38 MHz | 1.5 to 4.5 MHz (project rows) | model bench, model |
| bandwidth | 2.54 MHz | 2.17 MHz | 2.89 MHz | 1.5 to 4.5 MHz | model bench, model |
| overshoot, at 62.5, 75 and 87.5 MHz | 0 % | 0 % | 0 % | none | model bench, model |
| relock from standby, 75 and 62.5 MHz | 1.28, 1.36 us | 1.28, 1.65 us | 1.35, 1.65 us | at most 2 us | model bench, model |
| cold lock, calibration included | 3.00 us | 3.44 us | 3.28 us | at most 40 us (stretch) | model bench, model |
| random jitter | 3.61 ps | 3.11 ps | 3.65 ps | at most 8 ps rms | model bench, model estimate |
| locked (two-run form) | 1 | 1 | 1 | 1 | loop bench, model and schematic |
| static phase error | 4.9 ps | 2.8 ps | 6.1 ps | at most 60 ps (20 ps stretch) | loop bench, schematic |
| deterministic jitter | 18.5 ps pp | 19.8 ps pp | 18.2 ps pp | at most 120 ps pp | loop bench, schematic |
| power in lock | 4.59 mW | 4.57 mW | 5.07 mW | at most 20 mW at tt | loop bench, schematic |
| time constant after the step, transistors against model | 4.15 against 4.13 cycles (0.5 %) | 4.83 against 5.03 cycles (4.0 %) | 3.27 against 3.52 cycles (7.6 %) | within 20 % | loop bench, schematic and model |
| committed parameter sets against this run | 0.74 % | 0.83 % | 1.12 % | within 10 % (project row) | model bench |
| worst adjacent tap spacing error, twenty mismatch samples | 2.56 % | | | at most 5 % of 1.67 ns | taps bench, schematic |
| standby current, reference running | 2.90 uA (controller 1.62, macro 1.28) | | | at most 50 uA | standby bench, schematic and the controller's synthesised netlist |
| controller setup and hold slack at 87.5 MHz, route violations | 1.203 ns, 0.109 ns, 0 | | | at least 0, 0 | flow, slow and fast corners, 5 % derate |

The trim is a calibration. After the first lock the controller stops the pump, lets about 0.55 uA
into vctrl from kt_pdcp and counts reference cycles until vunder; a table from count to trim code,
which the RTL and the model both read, picks the code (the loop factor and controller notes). The
model now carries the rails' lag behind vctrl, measured by a block bench at each corner, and the
comparator's start-up and the bias restart, and it runs the controller's own sequence with the
counts read from the RTL. The line and loop benches fail unless their own line takes the band of
that sequence. The deterministic jitter rose from 11 to 14 ps to 18 to 20 ps against the run of
fc8a94f; it was not traced. The calibration was also run once at the four crossing corners
(doc/crossing_corners.md): it holds the loop factor at ff_rc_high but not at ss_rc_low, ff_hot or
ss_cold (0.063 to 0.346 on the model, model bench of 22 and 23 December 2026), which
signoff/pending records with the three calibration sources tried. From a preset start on
transistors (schematic, 23 December 2026) the loop locks at 87.5 MHz and ss_cold, and at 62.5 MHz
and ff_hot it was still closing in 44 cycles after release.

At both ends of the reference range the loop bench's two-run form was run with the calibrated
codes (doc/notes/loop.md, `make loop-reference`, 23 December 2026, schematic). At 62.5 MHz and
ff_cold (band 5, trim 1) and at 87.5 MHz and ss_hot (band 2, trim 14) neither step overshoots,
the static error is +7.8 and +2.3 ps, and the time constants agree with the model's within 4 %.
The model bench's rows hold the overshoot at none at 62.5 and 87.5 MHz as at 75 MHz.

The loop bench uses the specification's two-run form, because the whole transistor loop costs
10 to 35 s of one core a reference cycle on this machine and needs about 116 cycles to settle and
follow two period steps, over an hour a corner. The settling run is the reference-cycle model on
the corner's committed parameter set: it starts with P8 650 ps early and 650 ps late, settles for
200 cycles, steps the period by +0.5 % and -0.5 %, and judges each segment by the lock definition,
the step segments by their change from the mean they settled to. The model bench measures every
parameter afresh and holds the committed set to 10 % (`parameter_drift_pct`). The transistor run
takes its band from its own probe of the line at v_preset, by the controller's search, and fails
unless that is the band of the controller's own sequence on the model (`kuntap.calibration`); the
trim is the one that sequence's calibration gives. It then starts the whole macro at the vctrl where a probe of the open
line gives D = T, with the window generator's flops as a clear leaves them. The pump stays off for
four cycles while the bias and the comparator's feedback come up and runs closed for three. The
period then steps by +0.5 % and back, each for the longer of 14 cycles and three of the model's
time constants. The run must show every lane edge and compared pair, no flag after the hold, and
a vctrl move of the right sign in every cycle away from the final error. The two step records are
averaged cycle by cycle, so that their decaying tails cancel, and the static error is the mean of
that average over the last six cycles, which must wander by under 5 ps there. The jitter is the
larger of the two steps' last six cycles, the time constant is fitted to the +0.5 % step, and the
power is the time integral of the supply current over both steps. The run steps at 16.5 ps at
most, because at 33 ps the static error at tt moved by a quarter of itself (loop notes).
`python3 -m kuntap.loop --preset-start --cycles 80` runs the whole transistor loop from a preset
start, outside CI.

![Tuning curves by band](doc/tuning_curves.png)

The tuning curves above come from `make curves` and `make plots` on the line with the first V-to-I
stage (schematic, outside CI, 21 December 2026): the lane frequency 8/D of each band against
vctrl, only where the line passes every edge, with the 500 to 700 MHz output range shaded. The
wider stage keeps the first one's transfer to the cells within 0.1 uA from 0.7 to 0.9 V, and the
line bench's range figures above are its own.

## Using it

Two commands do all the set-up and the work. The first runs the loop bench at typical (settling
on the model, then the short transistor run) and prints its figures; the second runs the unit
tests and then the whole sign-off, and is what `.ci/run` calls.

```
make loop
make test
```

`make loop CORNER=ss_hot` and `CORNER=ff_cold` run the other corners. `make line`, `make model`
and `make logic` run the line bench, the model bench and the controller's bench. `make loop-full`
runs the whole transistor loop, `make loop-timing` times ten reference cycles of it, `make
loop-reference CORNER=ff_cold REFERENCE=62.5e6` runs the loop bench at another reference, `make
loop-preset` starts the whole loop from vctrl at 0 V through the preset (a crossing corner names
its model set with `PARAMETERS=`), `make parameters` measures the model's parameter sets at the three corners into `kuntap/parameters/`,
`make curves` sweeps vctrl finely for the tuning plot, and `make plots` draws the plots from those
runs. The block benches of the window generator and the comparator are `python3 -m kuntap.window`
and `python3 -m kuntap.pdcp`, the four-phase standby entry of the macro is `python3 -m
kuntap.standby entry`, `make flow` takes the controller through the stock OpenROAD flow,
`python3 -m kuntap.standby bench` and `python3 -m kuntap.taps` run the standby and taps benches
of CI at one corner (one mismatch sample for the taps; `signoff sim signoff/kuntap.toml taps
--samples 20` runs all twenty), `make power` reads the macro's power by block in lock, and `python3 -m kuntap.loop --full --start-ratio 0.859 --cycles 68` starts
the whole loop from an empty line 9T/64 short (see `doc/notes/`). `python3 -m kuntap.noise --plot`
draws the phase noise by source.

The project needs these tools on the machine: ngspice 45, Icarus Verilog, the sky130A kit under
`$PDK_ROOT`, OpenROAD, Yosys and KLayout with the OpenROAD flow scripts under `$FLOW_HOME` (for the
controller's flow and the standby bench's netlist), Magic (for kt_pdcp's layout), Python 3.11 with the packages of `requirements.txt` (numba, cocotb among them), and
`signoff`, the project's sign-off command. `make test` runs `signoff run` on each configuration in
`signoff/`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off: `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`, which lists every row not met yet,
with its reason, and every part of the specification not built yet.

### Run time

`make signoff` runs the macro's configuration with one signoff job a core and the comparator's
configuration beside it, one check at a time. Every ngspice of both takes one of a fixed number of
simulator slots first (`kuntap.spice`), one less than the cores, so the simulators and the layout
tools never outnumber the cores, and a bench may start up to three decks side by side. The loop
bench's one transistor run is the longest of the sign-off, so the bench queues ahead of the others
and keeps its slots from its first deck to its last, running its band and lock probes side by side.
The loop, model and most line decks use ngspice's KLU solver, which takes a third less core time
than the default solver for the same figures (simulator notes). Each deck holds one copy of its
circuit and steps it through its operating points in one run, because a run of the kit's models
spends 7 to 90 s on parsing before its first time point. Each bench ends its log with its decks'
wall and core minutes, and CI prints them by run folder with the largest number of simulators seen
at once.

The minutes below are from the clean-clone CI run of 24 December 2026 of commit a01ca3f on eight
cores of an AMD EPYC with nothing else running: 38 minutes and 213.7 simulator core-minutes. The
next run, of commit 692e872, cut the standby bench's copy decks (pins replayed within 5 mV, read
0.28 to 0.39 us after entry) and took 33 minutes (spec check 23.0, faults 10.0) and 179.3
core-minutes: loop 43.2, model 34.5, its fault rerun 30.3, standby 25.6, line 22.8, comparator
samples 9.6, the taps fault rerun 6.0, taps 5.6 and the comparator configuration 1.7, never more
than seven at once. Seven copies of one deck side by side on this machine each take 24 % more core
time than one alone, so a bench's core time moves with what runs beside it.

On eight cores of a 2.0 GHz Intel Xeon the same benches take more than twice the wall time and the
core-minutes, over what CI must stay under (`signoff/pending`, ci-run-time).

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| line (band table, thresholds, comparator transfers at the calibrated codes) | 10.6 min, 8.9 core | 7.8 min, 8.5 core | 10.8 min, 13.5 core |
| model (block measurements with the rails and the comparator's start-up, model, noise estimate) | 15.9 min, 11.7 core | 15.2 min, 11.3 core | 14.2 min, 16.4 core |
| model again, for the planted loop-capacitor fault | 4.7 min, 9.5 core | 4.7 min, 9.0 core | 4.9 min, 10.8 core |
| loop (band and lock probes, short transistor run) | 16.0 min, 15.9 core | 20.4 min, 16.7 core | 20.0 min, 20.0 core |
| standby (the controller's netlist with kt_top, four entry phases, the exit) | 19.5 min, 35.2 core | | |
| taps, twenty mismatch samples, and again for the planted dummy fault | 8.4 and 5.9 core in all, 2.3 min at most | | |
| mismatch samples of the comparator, twenty at tt | 9.8 core in all | | |
| flow (the controller through OpenROAD, one core, no corner) | 6.3 min, 4.6 core | | |
| logic (reset test and cocotb bench, no corner) | under 1 min | | |

The planted loop-capacitor fault (`tests/faults/model_loop_cap_units.patch`) is in CI: signoff
reruns the model bench at every corner after all other benches. With the MIM drawn at twice its
side the calibration takes the top code at tt and ff_cold and runs out at ss_hot; the model on the
committed sets with C_loop four times larger gives 1.16, 0.35 and 1.58 MHz at 75 MHz, so the row
fails at tt and ss_hot.
The planted dummy fault (`tests/faults/line_dummy_from_p7.patch`) feeds the line's load-balance
dummy from P7 in place of P8, and the taps bench's rerun reads up to 7.3 % against the 5 % row.
The random-jitter estimate stays in the model bench, because the locked rows name both the
bandwidth and the random jitter as the model bench's figures, so the rerun carries it too.
`signoff/pending` records the run time against CI's aims (ci-run-time).

## The drawn comparator

kt_pdcp is drawn by `layout/kt_pdcp.tcl`, a Magic script (`make layout`), and signed off alone by
`signoff/pdcp.toml`. In `signoff run signoff/pdcp.toml` of 23 December 2026 (extracted layout) it
passes DRC in both decks, LVS and extraction: 22,179 um2 and 2,626 fF of wiring, and the planted
missing via (`tests/faults/pdcp_missing_via.patch`) fails LVS. On the extraction the comparator's
ramps and pulse latches run two to four times slow, so its offset row reads 577 ps at tt and 554 ps
at ss_hot, and the macro's benches still simulate the schematic of kt_pdcp. With the extraction in
place of the schematic the loop does not lock at any of the three corners (`doc/notes/pdcp_layout.md`,
`signoff/pending`). The mismatch bench (twenty samples at tt, schematic, CI run of e539a4d) gives offsets
from -92 to +139 ps against the 60 ps that the offset and static error may take together.

![kt_pdcp layout](doc/kt_pdcp_layout.png)

## Layout of the repository

| folder | contents |
|---|---|
| `analog/` | one block a file, hand-written SPICE; `kt_delay_line` and `kt_top` only instantiate |
| `layout/` | the layout script of kt_pdcp and the PNG renderer |
| `benches/` | corner headers, and the plain ngspice decks of each bench (`line/`, `model/`, `noise/`, `loop/`) and of the block benches (`blocks/`) |
| `kuntap/` | the bench scripts, the measurement code and the reference-cycle model (Python); `kuntap/parameters/` holds the model's generated parameter sets |
| `rtl/`, `tb/` | the controller in SystemVerilog, its Icarus reset test and its cocotb bench |
| `flow/` | the controller's script and settings for the stock OpenROAD flow |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, the model and the logic bench's reading; `tests/cases/` holds the logic bench's list of known misses, `tests/faults/` the planted faults |
| `doc/` | block ports and targets, design review, design notes, plots |

![Lock transient at tt](doc/lock_transient.png)

The lock transient above is the whole transistor loop at tt from a preset start (schematic, 22
December 2026, netlist of commit 1b56c6e, `python3 -m kuntap.loop --corner tt --preset-start
--cycles 80 --maxstep 16.5e-12`): vctrl from 0 V, the preset held for 0.4 us with the pump off,
then band 3 and trim 8 closed. The preset left -403 ps, the error stayed within 10 ps from cycle 42,
and the last sixteen pairs averaged +4.55 ps with 1.11 ps of wander, against 4.51 ps from the loop
bench at the same step. The stale-pair ramp of kt_pdcp grew from 6.5 to 8.5 um after this run; it
acts only on a lone edge, and no pair of the run was stale.

![Phase noise by source at tt](doc/phase_noise.png)

The phase noise above is the random-jitter estimate at tt (model estimate from the schematic, the
model bench of the clean-clone CI run of 21 December 2026, commit 9ccf6a2, drawn by
`kuntap.plots` from that run's noise folder): the 600 MHz lane clock's phase noise from each
source through the loop's transfer, whose integral from 10 kHz to 37.5 MHz gives each rms figure
in the legend.

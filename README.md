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

The figures below come from the clean-clone CI run of 21 December 2026 where it had printed them
before this commit (line bench at tt and ss_hot, loop bench at tt and ff_cold, model bench at
tt), and otherwise from single bench runs of the same day on the merged design (line bench at
ff_cold, model bench at ss_hot and ff_cold).

| figure | tt | ss_hot | ff_cold | limit | run |
|---|---|---|---|---|---|
| lowest acquirable output | 357.1 MHz | 343.2 MHz | 425.9 MHz | at most 500 MHz | line bench, schematic |
| highest acquirable output | 1207.6 MHz | 1150.6 MHz | 1293.7 MHz | at least 700 MHz | line bench, schematic |
| least band overlap | 19.1 % | 19.4 % | 21.6 % | at least 10 % | line bench, schematic |
| K_dl at the lock point | 56.5 ns/V (band 3) | 38.8 ns/V (band 3) | 70.2 ns/V (band 4) | | line bench, schematic |
| K_pd at trim 8 | 37.9 uA | 24.8 uA | 47.9 uA | about 40 uA (design) | model bench, schematic |
| loop factor at trim 8 | 0.130 | 0.053 | 0.230 | 0.15 to 0.25 (design) | model bench, model |
| bandwidth | 1.66 MHz | 0.66 MHz | 3.13 MHz | 1.5 to 4.5 MHz | model bench, model |
| overshoot | 0 % | 0 % | 0 % | none | model bench, model |
| relock from standby | 1.12 us | 1.80 us | 0.89 us | at most 2 us | model bench, model |
| cold lock | 1.41 us | 1.51 us | 1.39 us | at most 40 us (stretch) | model bench, model |
| random jitter | 8.48 ps | 7.53 ps | 10.61 ps | at most 8 ps rms | model bench, model estimate |
| locked (two-run form) | 1 | 1 | 1 | 1 | loop bench, model and schematic |
| static phase error | 5.1 ps | 5.0 ps | 3.8 ps | at most 60 ps | loop bench, schematic |
| deterministic jitter | 35.1 ps pp | 18.3 ps pp | 45.8 ps pp | at most 120 ps pp | loop bench, schematic |
| power in lock | 3.25 mW | 3.17 mW | 3.55 mW | at most 20 mW at tt | loop bench, schematic |
| time constant after the step, transistors against model | 0.26 against 6.44 cycles (no decay fits) | 18.3 against 17.3 cycles | 5.19 against 3.12 cycles | within 20 % | loop bench, schematic and model |

A first version of the short run held 8 cycles and followed 14 after the step: at ss_hot the
window generator flags a dead line from the operating point before the first edge has passed the
line, its source current kicks vctrl by about 10 mV, and at a loop factor of 0.053 the error was
still near -200 ps at the end (static error 297.7 ps). The step segment now lasts three of the
model's time constants (54 cycles at ss_hot), and in the CI run the error fell from -346 ps to
-2 ps within it. The tt power is from the loop bench at band 3.
`signoff/pending` lists every row not met, with its reason.

The loop bench uses the specification's two-run form, because the whole transistor loop costs
15 to 35 s of one core a reference cycle on this machine and needs about 116 cycles to settle and
follow two period steps, over an hour a corner. The settling run is the reference-cycle model on
the corner's committed parameter set: it starts with P8 650 ps early and 650 ps late, settles for
200 cycles, steps the period by +0.5 % and -0.5 %, and judges each segment by the lock definition,
the step segments by their change from the mean they settled to. The model bench of the same CI
run measures every parameter afresh and holds the committed set to 10 % (`parameter_drift_pct`).
The transistor run then starts the whole macro at the vctrl where a probe of the open line gives
D = T, holds for eight cycles, steps the period by +0.5 % and follows 14 cycles. It must show
every lane edge and compared pair, no flag, and a vctrl move of the right sign in every cycle
away from the final error. Its static error is the final value of an exponential fitted to the
error after the step, its jitter is taken over the last six cycles, and its power is the time
integral of the supply current over the step segment. `make loop-full` still runs the whole
transistor loop from a preset start and two steps, outside CI.

![Tuning curves by band](doc/tuning_curves.png)

The tuning curves above come from `make curves` on the first line bias, before the V-to-I stage
(schematic, outside CI, 21 December 2026). They have not been redrawn for the present line; its
band table is printed by the line bench.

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
parameters` measures the model's parameter sets at the three corners into `kuntap/parameters/`,
`make curves` sweeps vctrl finely for the tuning plot, and `make plots` draws the plots from those
runs. The block benches of the window generator and the comparator are `python3 -m kuntap.window`
and `python3 -m kuntap.pdcp` (see `doc/notes/`), and `python3 -m kuntap.noise --plot` draws the
phase noise by source.

The project needs these tools on the machine: ngspice 45, Icarus Verilog, the sky130A kit under
`$PDK_ROOT`, Python 3.11 with the packages of `requirements.txt` (numba, cocotb among them), and
`signoff`, the project's sign-off command. `make test` runs `signoff run` on each configuration in
`signoff/`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off: `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`, which lists every row not met yet,
with its reason, and every part of the specification not built yet.

### Run time

signoff starts every bench at every corner at once, and each bench runs two ngspice at a time, so
up to fourteen simulations share the eight cores.

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| line (with the phase comparator's transfer), alone with other work on the machine | 30.3 min | | 34.3 min |
| model: block measurements on the first line bias, the same | 20.2 min | 19.2 min | 34.4 min |
| model: model and noise estimate on the merged design, the same | 6.9 min | 6.1 min | 7.8 min |

These times were taken with eight to eleven other simulations on the machine. In the clean-clone
CI run of 21 December 2026 thirteen ngspice shared the eight cores: after 38 minutes the line
bench at ff_cold was still in its band decks, and the loop bench's short transistor runs (29, 62
and 22 cycles at tt, ss_hot and ff_cold) were still running, so the time-outs of the line, model
and loop benches are 90 minutes. The line bench's band decks, window sweep and transfer and the
model bench's block decks measure much the same things, so CI runs over the 60 minutes and the
200 core-minutes planned; `signoff/pending` carries the item.

## Layout of the repository

| folder | contents |
|---|---|
| `analog/` | one block a file, hand-written SPICE; `kt_delay_line` and `kt_top` only instantiate |
| `benches/` | corner headers and block decks in `blocks/` |
| `kuntap/` | the bench scripts, the measurement code and the reference-cycle model (Python); `kuntap/parameters/` holds the model's generated parameter sets |
| `rtl/`, `tb/` | the controller in SystemVerilog, its Icarus reset test and its cocotb bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, the model and the logic bench's reading; `tests/faults/` holds the planted faults |
| `doc/` | block ports and targets, design review, design notes, plots |

![Lock transient at tt](doc/lock_transient.png)

The lock transient above is the whole transistor loop at tt on the first line bias, before the
V-to-I stage, from the CI run of 21 December 2026 that ran it (schematic): vctrl and the P0-to-P8
error of every compared pair from a preset start and two period steps.

![Phase noise by source at tt](doc/phase_noise.png)

The phase noise above is the random-jitter estimate at tt on the first line bias (model estimate
from the schematic, `python3 -m kuntap.noise --plot`). It has not been redrawn for the V-to-I
stage, whose flicker now sets the pump and vctrl part (see the results table).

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
simulated with junction areas and estimated wire loads; no block is drawn yet.

| figure | tt | ss_hot | ff_cold | limit | run |
|---|---|---|---|---|---|
| locked | 1 | 0 | 0 | 1 | loop bench, schematic |
| start error | 1723 ps | 1247 ps | 664 ps | at least 500 ps | loop bench, schematic |
| static phase error | 7.4 ps | 29.2 ps | 9.2 ps | 60 ps | loop bench, schematic |
| deterministic jitter | 16.7 ps pp | 60.5 ps pp | 26.8 ps pp | 120 ps pp | loop bench, schematic |
| power in lock | 3.34 mW | 3.15 mW | 3.63 mW | 20 mW at tt | loop bench, schematic |
| lock wander, worst segment | 3.2 ps | 74.5 ps | 9.9 ps | under 5 ps | loop bench, schematic |
| lowest acquirable output | 375.4 MHz | 269.2 MHz | 572.7 MHz | at most 500 MHz | line bench, schematic |
| highest acquirable output | 1256.8 MHz | 938.3 MHz | 1797.4 MHz | at least 700 MHz | line bench, schematic |
| least band overlap | 20.2 % | 14.4 % | 29.1 % | at least 10 % | line bench, schematic |
| window thresholds (D/T) | 0.891, 1.144 | 0.891, 1.144 | 0.891, 1.144 | 8/9 and 8/7 by design | line bench, schematic |
| v_preset | 0.849 V | 0.807 V | 0.892 V | | line bench, schematic |
| K_pd at trim 8 | 40.2 uA | 26.4 uA | 67.9 uA | about 40 uA (design) | line bench, schematic |
| comparator offset at trim 8 | 9.7 ps | 17.8 ps | 5.2 ps | 10 ps (budget) | line bench, schematic |
| linear range (within 10 % of K_pd e) | 250 ps | 250 ps | 50 ps | about 100 ps (design) | line bench, schematic |
| saturated charge over K_pd | 419 ps | 498 ps | 269 ps | at least 250 ps | line bench, schematic |
| charge latency (90 % after the later edge) | 1.86 ns | 2.16 ns | 1.60 ns | 1.5 ns (design) | line bench, schematic |

All figures come from one run of `.ci/run` on a clean clone on 21 December 2026. The loop bench runs
band 3 and trim 8 at every corner, starts from a preset vctrl with P8 early, and then steps the
period by +0.5 % and -0.5 %, settling after each. At typical the loop locks in all three segments.
At ss_hot it converges but too slowly for the lock definition, because the line's gain there is
three quarters of typical's, K_pd two thirds, and the trim was left at 8; the start segment's window
still holds the tail of the slew. At ff_cold band 3 sits at a loop factor near 0.5 on the steep part
of the line's curve, where the error settles within 18 cycles and then wanders 6 to 10 ps from cycle
to cycle, over the 5 ps of the lock definition.

The phase comparator's transfer is taken with vctrl held at 0.85 V and the monitors driven by kit
inverters, sweeping the P8 error from -2 to +2 ns over both signs, and the charge is that of the
last of six cycles at each error. Its offset at ss_hot, 18 ps, is close to the +17 and +21 ps that
the ss_hot loop settled toward after the two steps. At ff_cold, v_preset follows the supply up to
0.89 V, so even band 7 is too fast at the preset and the lowest acquirable output is 573 MHz.
`signoff/pending` lists every row not met, with its reason.

![Tuning curves by band](doc/tuning_curves.png)

The tuning curves above come from `make curves` (schematic, outside CI): each band's open line at
vctrl from 0.5 to 1.3 V and at v_preset, with the delay of the third edge. Points where no edge
reached P8 within four periods are left out. Near threshold the ss_hot line is the faster one. We
take this to be the threshold voltage falling with temperature, which was not checked on its own.

## Using it

Two commands do all the set-up and the work. The first runs the closed loop on transistors at
typical and prints its figures; the second runs the unit tests and then the whole sign-off, and is
what `.ci/run` calls.

```
make loop
make test
```

`make loop CORNER=ss_hot` and `CORNER=ff_cold` run the other corners, `make loop-timing` times ten
reference cycles of the loop, `make line` runs the line bench with the phase comparator's transfer,
`make curves` sweeps vctrl finely at the three corners for the tuning plot, and `make plots`
draws the plots from those runs. `make loop-behavioural` closes the same loop around the behavioural
stand-ins in `benches/behavioural/`.

The project needs these tools on the machine: ngspice 45, the sky130A kit under `$PDK_ROOT`, Python
3.11 with the packages of `requirements.txt`, and `signoff`, the project's sign-off command. `make
test` runs `signoff run` on each configuration in `signoff/`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which lists every row not met yet, with its reason, and every part of the
specification not built yet.

### Run time

The closed loop sets the time of CI. signoff starts every bench at every corner at once, and the
line bench runs its decks two at a time, so up to nine ngspice runs share the eight cores while the
line bench lasts. On the 2.0 GHz machine of the run above, four-cycle loop runs at the three corners
side by side cost 15 (ss_hot), 19 (tt) and 24 (ff_cold) s of one core a reference cycle by ngspice's
own count, after about 40 s of subcircuit expansion. Ten-cycle runs (`make loop-timing`) with five
to seven other simulations on the machine took 326 s at tt, 299 s at ss_hot and 414 s at ff_cold.
The loop's segments are only as long as the loop factor from its own line probe needs, at most 56,
30 and 30 cycles, which gives 116 cycles at tt and ss_hot and 86 at ff_cold.

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| line (with the phase comparator's transfer) | 23.9 min | 22.1 min | 32.0 min |
| loop | 70.1 min | 61.7 min | 70.6 min |

The whole `.ci/run` of the results above took 70 minutes, over the 60 that CI must stay under and
the 30 it aims at, and its simulations took about 360 minutes of one core, over the 200 planned. For
the last 36 minutes of that run three curve sweeps for the tuning plot ran on the machine as well.
Below a loop factor of about 0.2 the segments cannot be shortened without losing the lock window, so
the loop's time waits for the trim of each corner and, where that is not enough, the specification's
two-run form; `signoff/pending` carries the item.

## Layout of the repository

| folder | contents |
|---|---|
| `analog/` | one block a file, hand-written SPICE; `kt_delay_line` and `kt_top` only instantiate |
| `benches/` | corner headers, block decks in `blocks/`, behavioural stand-ins in `behavioural/` |
| `kuntap/` | the bench scripts and the measurement code (Python) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code and of the loop bench's settle lengths |
| `doc/` | block ports and targets, design review, design notes, plots |

![Lock transient at tt](doc/lock_transient.png)

The lock transient above is the tt loop run of that same CI run (transistors): vctrl and the
P0-to-P8 error of every compared pair.

# kuntap

kuntap is an 8x multiplying delay-locked clock synthesiser for the receive side of a quad-lane
serial link on SKY130 at 1.8 V. It takes a 62.5 to 87.5 MHz reference and delivers eight times
that, 500 to 700 MHz, to four lanes, plus eight reference-rate phase taps. A line of eight
current-starved cells is locked to one reference period; each cell fires a pulse half its delay
wide, and a NAND tree ORs the eight pulses into the lane clock, so no divider sets the ratio.

The loop rests on an integrating phase comparator after Zhuang, Du and Kwasniewski, "Reduced
in-lock error DLL-based clock synthesiser with novel charge pump phase comparator", Electronics
Letters (sections 'System operating principle' and 'Phase comparator and charge pump'). A pulse
generator opens one pulse at P0 and one at P8; both close together a fixed delay after the later
edge, so their widths differ by exactly the phase error and neither is ever narrower than that
delay. Two matched integrators turn the widths into peak voltages just above the NMOS threshold,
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
| locked | 1 | 0 | not finished | 1 | loop bench, schematic |
| start error | 1723 ps | 1247 ps | not finished | at least 500 ps | loop bench, schematic |
| static phase error | 7.4 ps | 29.2 ps | not finished | 60 ps | loop bench, schematic |
| deterministic jitter | 16.7 ps pp | 60.5 ps pp | not finished | 120 ps pp | loop bench, schematic |
| power in lock | 3.34 mW | 3.15 mW | not finished | 20 mW at tt | loop bench, schematic |
| lowest acquirable output | 375 MHz | 269 MHz | 573 MHz (from the band table) | at most 500 MHz | line bench, schematic |
| highest acquirable output | 1257 MHz | 938 MHz | not printed | at least 700 MHz | line bench, schematic |
| least band overlap | 20.2 % | 14.4 % | not printed | at least 10 % | line bench, schematic |
| window thresholds (D/T) | 0.891, 1.144 | 0.891, 1.144 | not printed | 7/8 and 9/8, within 1/64 | line bench, schematic |
| v_preset | 0.849 V | 0.807 V | 0.892 V | | line bench, schematic |

All figures come from one run of `.ci/run` on a clean clone, with the loop bench at band 3 and trim
8 at every corner, started from a preset vctrl with P8 early, then stepped by +0.5 % and -0.5 % of
the period (56, 30 and 30 reference cycles). At typical the loop locks in all three segments. At
ss_hot it converges but too slowly for the lock definition, because the line's gain there is two
thirds of typical's and the trim was left at 8. At ff_cold, v_preset follows the supply up to
0.89 V, so even band 7 is too fast at the preset and the lowest acquirable output is 573 MHz.
In that run signoff's time-out (then 40 minutes for the line bench and 60 for the loop) cut off
the ff_cold line and loop runs, so their figures are missing here; the time-outs are now 100 and
110 minutes, and the phase-comparator transfer left CI for `make pdcp`. `signoff/pending` lists every row not met, with its reason.

## Using it

Two commands do all the set-up and the work. The first runs the closed loop on transistors at
typical and prints its figures; the second runs the unit tests and then the whole sign-off, and is
what `.ci/run` calls.

```
make loop
make test
```

`make loop CORNER=ss_hot` and `CORNER=ff_cold` run the other corners, `make line` runs the line
bench, and `make loop-behavioural` closes the same loop around the behavioural stand-ins in
`benches/behavioural/`.

The project needs these tools on the machine: ngspice 45, the sky130A kit under `$PDK_ROOT`,
Python 3.11 with the packages of `requirements.txt`, and `signoff`, the project's sign-off
command. `make test` runs `signoff run` on each configuration in `signoff/`. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, which lists every row not met yet, with its reason, and every part of
the specification not built yet.

The closed loop dominates the time of CI. On eight cores, with signoff running the corners side by
side, the loop bench took 49.5 minutes at ss_hot and 57.3 at tt (116 reference cycles, trap, 33 ps
maximum step), so CI takes about an hour, over the 30 minutes it aims at. A ten-cycle run took
about 4.7 minutes at typical on a loaded machine.

## Layout of the repository

| folder | contents |
|---|---|
| `analog/` | one block a file, hand-written SPICE; `kt_delay_line` and `kt_top` only instantiate |
| `benches/` | corner headers, block decks in `blocks/`, behavioural stand-ins in `behavioural/` |
| `kuntap/` | the bench scripts and the measurement code (Python) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code; `cases/`, `fixtures/` and `faults/` for inputs |
| `doc/` | block ports and targets, design review, design notes, plots |

![Lock transient at tt](doc/lock_transient.png)

The lock transient above is the tt loop run of that same CI run (transistors): vctrl and the
P0-to-P8 error of every compared pair.

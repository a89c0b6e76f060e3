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

Every figure names its run. "Transistors" means the hand-written schematics of `analog/`,
simulated with junction areas and estimated wire loads; no block is drawn yet.

| figure | value | limit | run |
|---|---|---|---|
| lock at typical | 1 | 1 | loop bench, tt, transistors |
| static phase error | 7.6 ps | 60 ps | loop bench, tt, transistors |
| deterministic jitter | 17.8 ps pp | 120 ps | loop bench, tt, transistors |
| power in lock | 3.34 mW | 20 mW | loop bench, tt, transistors |
| start error | 1723 ps | at least 500 ps | loop bench, tt, transistors |
| lowest acquirable output | 375 MHz | at most 500 MHz | line bench, tt, transistors |
| highest acquirable output | 1257 MHz | at least 700 MHz | line bench, tt, transistors |
| least band overlap | 20.2 % | at least 10 % | line bench, tt, transistors |
| window thresholds | 0.891 T and 1.144 T | 7T/8 and 9T/8 within T/64 | line bench, tt, transistors |
| v_preset | 0.849 V | | line bench, tt, transistors |

The loop figures are those of segments that locked in a run of 40, 30 and 30 reference cycles
before the first segment was lengthened to 56 cycles. `signoff/pending` lists what is not met at
the other corners.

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

The closed loop dominates the time of CI: a run of 100 reference cycles took 34 to 39 minutes a
corner on one core of a loaded machine, and signoff runs the corners side by side.

## Layout of the repository

| folder | contents |
|---|---|
| `analog/` | one block a file, hand-written SPICE; `kt_delay_line` and `kt_top` only instantiate |
| `benches/` | corner headers, block decks in `blocks/`, behavioural stand-ins in `behavioural/` |
| `kuntap/` | the bench scripts and the measurement code (Python) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code; `cases/`, `fixtures/` and `faults/` for inputs |
| `doc/` | block ports and targets, design review, design notes, plots |

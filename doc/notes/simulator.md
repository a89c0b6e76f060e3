# Simulator settings

Every bench runs ngspice with the kit's start-up settings, `ngbehavior=hsa` (HSPICE-compatible
reading of the models, which the kit's BSIM cards are written for) and `ng_nomodcheck`. Under
signoff its own start-up file sets these. A bench run on its own copies the kit's spinit
(sky130A/libs.tech/ngspice/spinit) into its run folder as .spiceinit, which ngspice reads from the
current directory first.

## Fault: bench figures that moved under signoff

Until 21 December the benches run on their own read no start-up file at all, so they simulated the
kit's models with ngspice's default reading while signoff used `hsa`. The same loop bench at ff_cold
gave a time constant of 3.78 cycles after the step on its own and 4.34 under signoff (clean-clone
CI run of 21 December, schematic), and the lock probe's line gain 73.6 against 70.1 ns/V. The
model's committed parameter sets had been measured on their own too, so under signoff the model and
the transistor loop it is compared with came from two different readings of the same kit. The fix
is the start-up file above, and the parameter sets are measured again with it.

## Fault: CI past its bench time-outs on a slower machine

On an eight-core 2.0 GHz machine the clean-clone CI of commit 697848a ran 12 to 13 ngspice at
once all the way through, and the line, model and loop benches passed their 60-minute time-outs.
Two things caused it. signoff ran eight bench jobs at a time on eight cores, but the line bench
ran its comparator transfers two at a time, the model bench its block decks two at a time, and the
comparator configuration ran beside it with eight jobs of its own. And every comparator deck
stepped at a fixed 5 ps for its whole length, about 7 s of one core a reference cycle, which made
the comparator most of CI's simulator time (at tt on this machine, 18.4 of the line bench's 21.3
core-minutes and 16.1 of the model bench's 23.8, bench runs of 23 December 2026).

Every ngspice now takes one of a fixed number of slots before it starts (`kuntap.spice`, a lock
file a slot, the waiting runs queued by ticket). `make signoff` gives the slots one less than the
cores and runs the small configurations one check at a time on the last core, so simulators and
the layout tools together never outnumber the cores, whatever each bench starts side by side. The
comparator decks keep 5 ps as their first step and let the truncation-error control (trtol 0.3)
take up to 50 ps between edges, which holds every charge within 1 % of the fixed-step run with a
fifth of the time points (comparator notes). Each bench prints its simulator time deck by deck at
the end of its log, and CI prints the largest number of simulators seen at once.

The clean-clone CI run of commit e539a4d (23 December 2026, eight cores, nothing else running)
then took 37.5 minutes with at most seven simulators at once, and 220 core-minutes of simulation
against about 310 before. The loop bench's one transistor run, 24 to 28 minutes of wall time, is
now the longest part, and the 200 core-minutes of CI's aim are not met yet (`signoff/pending`,
ci-run-time).

## Solver

ngspice 45 factors the circuit matrix with its own sparse solver unless a deck sets `.options
klu`. The transient decks of the loop and model benches set it, and so do the line bench's own
decks apart from the delays at v_preset. On the loop's short deck KLU takes 31 to 38 % less core
time and moves no figure by more than 0.2 % (loop notes, "KLU on the loop decks"), and on the model
bench's decks the time points stay the same or move by one in a few thousand (model notes,
"Simulator time cut"). The line decks are the exception. There the two solvers' rounding moves the
edge times by up to 50 ps, which the band overlap at v_preset follows, so those decks keep the
sparse solver (line notes). The `.noise` decks keep it too, because KLU breaks `.noise`.

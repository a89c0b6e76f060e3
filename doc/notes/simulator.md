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

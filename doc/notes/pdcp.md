# kt_pdcp: design failures met and fixed

**A subcircuit parameter named `ln`.** The first netlist gave the inverter helper length parameters
`ln` and `lp`, and every instance failed with "Expression err: ln", because `ln` is ngspice's
natural logarithm. The parameters are now `lenn` and `lenp`.

**Multi-finger devices and mixed widths.** A trim group written as one pfet_01v8 with `nf=8`
stopped the run with "Fatal: Drout is negative" in the kit's bin for that width. Wider single
devices are no way out either: at l=0.25 the drain current per micron of width falls by a factor
of two from w=0.5 to w=8 because of the binning and the narrow-width effect. Every ratioed device
in the block is therefore a repeated instance of one unit size.

**Trim array in the signal mirror.** The first pump scaled the comparator currents through a
ratio mirror of 55 minimum PMOS units. At 10 uA those units sat in weak inversion on about 100 fF
of gate. The mirror took nanoseconds to relax after each window, and its tail reached the up and
down outputs at different drain voltages, so the offset was -25 ps. The trim now sets the length of
the comparison window instead, through the current of a starved ramp taken from a DC ratio
mirror. The signal mirrors are a few units each.

**Ramp delays twice as long as estimated.** The starved ramps first took 1.3 ns where 0.7 ns was
intended, because the kit MIM of w=l=3 is about 45 fF rather than the 18 fF guessed from
2 fF/um2, and the switched ramp sources pulled the ib_pd pin down by 60 mV. The ramps now use the
1 um by 1 um MIM and take their current from a bias diode of their own with a decoupling
capacitor.

**Common-mode charge through unequal paths.** With both comparator branches carrying the set
current during the window, the up path (one PMOS mirror) and the down path (PMOS then NMOS
mirror) passed about 5 fC of common-mode charge each cycle at slightly different gains, and the
offset was -33 ps. A PMOS source of about 0.7 I_set now feeds each comparator drain, so the pump
mirrors carry only the part of the current above that, and the offset fell to about 5 ps.

**Replica integrating longer than the later integrator.** The replica's steering was first driven
by NOR(P0', P8') and an inverter. The rising and falling delays of those gates differ, so the
replica peak sat 16 mV above the later integrator's. Every integrator now steers through a series
pair of PMOS switches, driven by P0' and P8' for the replica and by one pulse twice for IntU and
IntD, so all three see the same gates.

**Short windows at the low trim codes.** With the window ramp at about 0.3 ns and a 3:2 pump
mirror, the lowest codes gave almost no charge, because the fixed gate delays at both window edges
were a large part of so short a window. The window now carries the gain (about 0.6 ns at mid
trim) through 1:1 pump mirrors, and the trim ratio is (17 + trim)/(37 - trim), which spans
-42 % to +62 % of the window in steps under 7.5 %. The charge still does not follow the window in
proportion, for the reasons in the next two notes.

**A trim bench that alternated the sign of the error.** Alternating +25 ps and -25 ps from one
cycle to the next gave half the gain of steady errors. The feedback had not settled in five cycles,
and the pump mirrors relax slowly after each window, so each measured cycle carried part of the
previous one. The trim bench now holds the error steady in each run, and the transfer bench
measures cycles 8 and 9. The feedback capacitor went from 16 um to 12 um square so that the loop
settles in about five cycles.

**Integrator reset inside the window.** The NAND that raises reset_int switched one gate ahead of
the window's NOR and inverter, so the integrators started to discharge 80 ps before the comparator
currents were steered away. Two inverters now follow the NAND.

**Idle leakage through the down path at ss_hot.** Between windows the PMOS mirror gates are still
relaxing, and at 125 C the outputs leak tens of nA. The down path's PMOS output drove the NMOS
sink diode at 0.45 V while the up output faced vctrl at 0.85 V. Drain-induced barrier lowering
then gave a net -50 nA into vctrl all cycle, and the offset was 10.6 ps. The pump mirrors are now
l=0.5 (PMOS) and l=1 (NMOS sink), and the subtraction is 0.8 I_set. The ss_hot offset fell to
about 6 ps.

**Charge that does not scale with the window.** At tt the window grows by 1.58 from code 0 to
code 8 while the charge grows by only 1.29. Two causes were found. The peak clamp, sized to carry
20 uA at the knee, leaks about 1 uA at the set point, so every peak droops by about 20 mV in
0.4 ns. Outside the window the 0.8 I_set source pulls both comparator drains up to about 1.5 V,
and the drain of the later comparator has not come down when the window opens, so the charge
shared into the pump mirrors depends on e but not on the window length. Switching the
subtraction with the window and parking both drains on a shared diode restores the scaling
(charge ratio 1.69 for a window ratio of 1.58). It also raises the common-mode charge in the
pump mirrors, and the ss_hot offset goes to 16 ps, so that change is not in the netlist.

**No charge for the first 22 cycles at ss_hot.** The transfer sweep was first split into four
decks that run side by side, each settling for 12 cycles at zero error. At ss_hot the first two
error points of every deck gave only the idle charge, and the comparator began to answer about 22
to 25 cycles after power-up, whatever the sign or size of the error. The single deck of before
had settled for 26 cycles, so it never showed this. Each part now settles for 30 cycles. The
cause inside the block is not found yet; it may slow the loop's first cycles and relock from
standby at that corner, so it stays listed in `signoff/pending`.

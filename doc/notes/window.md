# kt_window_gen design notes

Failures met while designing the window generator and its benches, with their cause and fix.

## vover threshold sampled early

The first netlist took the over term as NOR2 then an inverter into the flop, one gate more than
the under term (NOR3 into the flop). The extra gate moved the effective sampling instant of P7
about 70 ps ahead of that of P9, so vover switched at D/T = 1.134 against 1.143. The over flop
now samples over_b and a NOR2 with the clear restores the polarity after the flop. Both flag
paths have four gates and the two thresholds sit within about 0.3 % of 8T/9 and 8T/7 at tt.

## pwin changed inside the comparison

With pwin decoded straight from the flag flops it changed one clock-to-output delay after the
mon0 rising edge, which is exactly where the pump compares P0 with P8. A pump enabled between
the two edges would see only one of them. pwin now goes through a flop clocked on the mon0
falling edge, so it changes half a period away from the compared edges and is steady over the
whole comparison. A flop set on the first sample holds pwin low after standby until the flags
are valid.

## vover raised between standby and the first sample

The over flop stores over_b, and a NOR2 with the clear gives over_q. With a clear-type flop the
stored value after standby was 0, so over_q went high as soon as standby fell and stayed high,
sourcing the recovery current, until the first mon0 edge, or for good if the clocks were still
stopped. The static deck found it as 4.9 uA on vctrl with the clocks stopped. The over flop is
now the set-type dual (kt_window_gen_dffs), so over_q stays low until a real sample.

## Bench run time

The first threshold deck used `tran 10p`, which also caps the internal step at 10 ps, and took
45 s a run. With the step at T/100 it takes 4 to 8 s. Pulse sources delayed by i*D/8 leave the
line empty for up to 3.4 periods, so each tap source is instead started at its delay modulo T,
which makes the line periodic from the first period and lets the flags be read after the first
and second mon0 edges.

## ngspice control pitfalls

In a `.control` block a `>` or `<` inside `let` is taken as a redirection, which silently writes
a file and gives a wrong result. The decks use `gt`, `lt`, `eq` and `ne`. Vectors made with
`let` live in the current plot, so the loop state is kept in the const plot (`setplot const`)
and every measured value is passed through a shell variable before the plot is destroyed.

## Range flag trip points

The range references are taps of a poly divider across vdd, so they move with the supply. The
first taps (12/18 and 5/18 of vdd) were exact at 1.8 V but put the upper trip at 1.14 V at ss_hot
(1.71 V), inside the usable vctrl range, where a locked loop would raise vover and the controller
would call the lock lost. The taps are now 14/20 and 5/20 of vdd, which keeps both trips at or
outside 0.5 V and 1.2 V over 1.71 to 1.89 V. The flags are sampled on mon0, so a fast ramp reads
the trip late. The static deck ramps 0.2 V (low) and 0.3 V (high) over 36 periods and fails
when a trip lands inside 0.5 to 1.2 V.

## Preset switch at ss_hot

The first transmission gate (nfet 4 um, pfet 8 um) measured 2.15 kOhm at vctrl = 0.85 V at
ss_hot, where both devices are weakest. Both widths went up by half (6 um and 12 um), which
gives 1.31 kOhm there.

## vctrl leakage reading

The first deck took the vctrl leakage as the mean vctrl current over one reference period in
the window state. It read 2 to 3 nA at every corner, ff_cold at -40 C included, so it was the
settling of the comparator nodes after each vctrl step, not leakage. A DC sweep with
`.nodeset` on the flag flops did not help, because at ff_cold the operating point fell back to
source stepping and lost the nodesets. The leakage is now read in a transient with the clocks
stopped, the flags cleared by a standby pulse, the preset open and v_preset at 0.85 V, with
every vctrl level held 300 ns before the reading.

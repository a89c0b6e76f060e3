# Delay line design notes

These are the faults we met while sizing kt_delay_cell, kt_vcdl_bias and kt_delay_line, with
their cause and the fix that went into the netlists. Figures are from the line_* decks at tt
unless a corner is named.

## Band span far too wide

With the binary MIM loads as the only load on each stage, code 7 was 5.7 times slower than
code 0 and the first step was about 1.5. The stage's own parasitics were too small to set a floor.
We added a fixed MIM on each stage node and shrank the unit, so the span is set by the ratio of
fixed to unit capacitance. It now sits near 2.6 with a first step of 1.22.

## Rising edges slower than falling edges

The pmos-starved edges were about 1.4 times slower than the nmos-starved ones. The switching pmos
in series with the starving pmos ate headroom, and the second stage, driven by a slow ramp, turns
its pmos on late because of the high pmos threshold. We widened the switching pmos to 23.3 um and
gave the pmos mirror a ratio a third larger than the nmos one (56/14 against 14/3.5). Rise and
fall now agree within about 5 % at every stage node.

## Tap spacing mismatch

With a 6 um starving nmos the spread of one cell's delay was 1.7 % (sigma, ten mismatch seeds),
which would break 5 % at 20 samples. Starving and switching devices and the loads were scaled up
by 2.33 at the same delay, which brought it to 1.3 % (twelve seeds, worst spacing 3.7 %) for
1.24 mW at the band 3 lock point. Longer starving devices
would do better at the same power, but the stages are kept at twice the minimum length.

## Restore stage too slow after the scale-up

The bigger cell input (about 75 fF of gate) slowed the output inverter and added 60 ps to every
cell. The output inverter was widened to 3.5/7 um and the first restore inverter to 1.2/2.4 um.
Note that this input load is also what kt_input_buffer sees on ref_buf.

## First edges after DC are slow

The bottom plate of an unselected band capacitor floats on its off switch. At DC it sits at 0 V
with the stage node high, so the first falling edge drives it below ground, forward-biases the
switch junction and drags the whole capacitor along. The first one or two edges are much slower
than the steady state, and at low vctrl their pulses shrink and vanish inside the line. Once the
line has run a couple of cycles the plates settle just above ground and the off load is only the
series junction. The benches measure the edge launched at the third reference rise. The same
start-up transient follows every standby exit.

## Pulse width measured on the wrong cycle

pulse_b of cell 4 falls with P3 itself, a buffer delay before mon3 crosses, so searching after
mon3 found the next cycle's pulse. The search now starts at the mon2 crossing.

## LVT starving device tried and dropped

A steep rise of the delay below 0.75 V looked like a threshold cliff, and an lvt starving nmos
was tried to move it. Most of that cliff was the start-up transient above. With two warm-up cycles
the standard nfet_01v8 gives a gain nearer 80 ns/V in the middle bands and better matching for
its width, so it was kept.

## Gain search lost the slow bands at ff_cold

The lock search in line_gain started every band at 0.78 V. At ff_cold, bands 6 and 7 are slower
than three reference periods there, so the first point had no P8 edge in the window and the band
was dropped. The search now steps its starting point up by 40 mV, up to three times, when the
first point has no edge.

## Open points

The gain at the lock point depends on the corner more than the plan assumed, because the starving
nmos runs close to threshold at 0.8 V. For band 3 it is 66, 95 and 128 ns/V at ss_hot, tt and
ff_cold. At ss_hot the slow bands also lose gain (20 ns/V at band 7), because at about 1 V the
switching pair limits the current instead of the starving device. Wider switching devices would
lift the high bands, and an lvt starving device would flatten the corner spread at the cost of
about 1.5 times the mismatch. Neither has been tried on the full set of corners.

Below about 0.72 V (band 0) to 0.77 V (band 7) at tt the line is slower than three reference
periods, and at 0.5 V no edge reaches P8 at all. The window generator must not pull vctrl into
that region, or it will see no edges to judge.

**Curve decks out of memory.** The tuning-curve decks hold ten lines of ten cells each, and one such
ngspice run takes about 4 GB whether or not only the monitors are saved. With the three corners
swept side by side, two decks each, beside other simulations, the kernel killed several runs for
memory, and the bench reported them as "ngspice exit -9". `make curves` now sweeps one corner at a
time, and a bench drops its queued decks once one has failed.

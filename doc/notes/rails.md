# Rail lag, comparator start-up and bias restart

The reference-cycle model moves the line with vctrl at once. In the transistors vctrl reaches the
cells through the V-to-I stage of kt_vcdl_bias and the vbp and vbn rails, the comparator needs
several cycles to reach its full gain after power-up or standby, and kt_bias takes a while to
restart. Three block benches measure these so that the model can carry them (design review,
DR-32 and DR-33). All figures below are from the schematic.

## Rail response

`python3 -m kuntap.rails --corner C [--band B --vctrl V]` runs the line bench's one-line deck
(kt_input_buffer, kt_vcdl_bias, kt_delay_line and kt_bias, clocked at 75 MHz) with vctrl left free
on the loop capacitor as kt_top draws it, the MIM and the wire load, and starting at the corner's
75 MHz lock point (`.ic`). A bench current pulse of 40 fC (80 uA for 0.5 ns, 50 ps edges) into
vctrl moves it by about 3 mV. The pulse is placed where the pump delivers its charge: it ends at
the comparator's latency after the P8 edge of the launch before the one in flight (1.60 ns at tt,
1.97 ns at ss_hot, 1.20 ns at ff_cold, from the comparator notes at the trim table's code). The
deck first runs up to the P8 edge of launch 2, places the pulse from it in the control block, and
then runs the whole record from the operating point again, so that the kit's models are parsed
once.

The defaults are each corner's 75 MHz lock point in its committed parameter set: band 3 at
0.787 V at tt, band 3 at 0.789 V at ss_hot and band 4 at 0.808 V at ff_cold. A unit test holds
them to the committed sets.

### The shares

Launch j is the launch in flight when the charge lands, the one whose P0 edge comes before the
pulse and whose P8 edge comes after it. Launches 2 to j - 1 give the delay before the pulse, and
the mean of the last three of the nine launches from j on gives the final delay. Two shares are
read for each launch j + i:

| share | interval of launch k | what it is |
|---|---|---|
| h_i | P0 to P8 of launch k | the line's own delay |
| g_i | P8 of launch k to P0 of launch k + 1, plus T | the interval that the comparator compares |

Each share is the change of its interval from before the pulse, divided by the final change. The
final change is the same for both, because in steady state P0 moves by the same amount in every
launch. They differ while the change is under way, because cell 0 of launch k + 1 has already
seen part of the change when launch k's P8 arrives, so its P0 edge is early by that much.

The model's error is T - D_eff, where D_eff of cycle k is the compared interval of the edge
launched in cycle k. The charge of cycle k - 1 lands while that edge is in flight, so g_0 is the
share that edge sees, and

    D_eff[k] = D(v[k-n]) + sum over i = 0 .. n-1 of g_i·(D(v[k-i]) - D(v[k-i-1]))

The model takes g_0 to g_3, not h. It had assumed g_0 = 6/8 for cell 0's share of vctrl and 1
from the next edge on.

### Figures

Runs of 22 December 2026, commit 52d9e4a, at the bench's default 25 ps largest step.

| corner | band, vctrl | D before | change of D | vctrl step | pulse end after P8 |
|---|---|---|---|---|---|
| tt | 3, 0.787 V | 13.306 ns | -174.5 ps | 3.03 mV | 1.601 ns |
| ss_hot | 3, 0.789 V | 13.318 ns | -106.9 ps | 2.72 mV | 1.971 ns |
| ff_cold | 4, 0.808 V | 13.365 ns | -231.6 ps | 3.39 mV | 1.200 ns |

| corner | g_0 | g_1 | g_2 | g_3 | h_0 | h_1 | h_2 | h_3 |
|---|---|---|---|---|---|---|---|---|
| tt | 0.359 | 0.917 | 0.993 | 0.997 | 0.456 | 0.940 | 0.994 | 0.997 |
| ss_hot | 0.289 | 0.874 | 0.981 | 0.994 | 0.383 | 0.902 | 0.984 | 0.994 |
| ff_cold | 0.455 | 0.975 | 1.004 | 0.999 | 0.557 | 0.994 | 1.004 | 1.000 |

The edge in flight sees 29 to 46 % of the change in the compared interval, where the model
assumes 75 %, and the next edge 87 to 98 %, where the model assumes all of it. From the third
launch on every share lies within 2 % of 1. The lag is largest at ss_hot, where the latency is
longest, and smallest at ff_cold. The shares from g_4 to g_8 run from
0.996 to 1.001 at every corner and still rise by up to 0.1 % of the change a launch, so the final
change is read over the last three launches rather than at a settled value.

### Convergence

The same runs at a 12.5 ps largest step (`--maxstep 12.5`), 22 December 2026, commit 52d9e4a.
The table gives the first two shares of each kind at both steps, and the largest difference of any
of the eighteen shares against the 12.5 ps run.

| corner | g_0 at 25 / 12.5 ps | g_1 at 25 / 12.5 ps | h_0 at 25 / 12.5 ps | h_1 at 25 / 12.5 ps | largest difference |
|---|---|---|---|---|---|
| tt | 0.359 / 0.356 | 0.917 / 0.932 | 0.456 / 0.459 | 0.940 / 0.950 | 1.6 % (g_1) |
| ss_hot | 0.289 / 0.293 | 0.874 / 0.877 | 0.383 / 0.384 | 0.902 / 0.906 | 1.3 % (g_0) |
| ff_cold | 0.455 / 0.448 | 0.975 / 0.975 | 0.557 / 0.566 | 0.994 / 0.983 | 1.7 % (g_0) |

Every share moves by under 3 % at half the step, so 25 ps is the bench's step. A first try at
50 ps at tt scattered the delay of the settled launches by up to 4 ps from one launch to the next,
2 % of the change, where at 25 ps they creep smoothly by under 1 ps, so that step was not taken
further.

## Comparator start-up

`python3 -m kuntap.startup comparator --corner C [--error PS --trim N --vctrl V]` runs the
comparator deck of the line bench (`line.pdcp_deck`) at a steady error of +100 ps, at the trim
table's code for the corner's band and at the lock vctrl above, at the comparator's 5 ps step. It
runs twice side by side. The power-up run starts from the operating point with the block enabled,
18 cycles. The standby-exit run starts from the operating point in standby, which is the state a
long standby leaves, keeps the block and kt_bias in standby for one clock cycle and then releases
them half a period before the first read cycle, 24 cycles. The charge of each cycle is read from
half a period before its P0 edge, as in the comparator transfer, and divided by the settled charge,
the mean of the last four cycles. The list runs from cycle 0 up to the cycle from which the charge
stays within 5 % of the settled charge.

Runs of 22 December 2026, commit 84cec38, at +100 ps:

| corner, trim | settled charge | after power-up, share by cycle | within 5 % from cycle |
|---|---|---|---|
| tt, 8 | 6.37 fC | 1.10 0.55 0.75 0.95 1.00 | 4 |
| ss_hot, 8 | 5.24 fC | 1.78 0.65 0.67 0.69 0.69 0.69 0.70 0.73 0.78 0.85 0.92 0.97 | 11 |
| ff_cold, 1 | 4.72 fC | 1.12 0.84 1.01 | 2 |

| corner, trim | after a standby exit, share by cycle | within 5 % from cycle |
|---|---|---|
| tt, 8 | 0 0 0 1.32 1.00 1.16 0.81 0.58 0.45 0.38 0.35 0.36 0.44 0.63 0.86 0.98 | 15 |
| ss_hot, 8 | 0 0 0 0 1.90 0.70 1.10 1.08 0.98 0.88 0.82 0.78 0.76 0.76 0.79 0.85 0.92 0.97 | 17 |
| ff_cold, 1 | 0 0 1.27 1.19 1.01 0.53 0.32 0.23 0.18 0.16 0.14 0.15 0.18 0.28 0.49 0.81 1.02 | 16 |

Cycle 0 after power-up carries the settling of the operating point as well as the error, so it is
not an error signal. After a standby exit the block gives no charge until the bias is back (two to
four cycles), then a kick of 1.3 to 1.9 times the settled charge. The gain then falls, to 35 % of
its settled value at tt and 14 % at ff_cold near cycle 10 and to 76 % at ss_hot near cycle 12, and
recovers over the next four or five cycles. After power-up ss_hot is the slow corner, at 65 to
73 % from cycle 1 to cycle 7.
The model bench measures both lists at its corner, and the model carries them (model notes).

## Bias restart

`python3 -m kuntap.startup bias --corner C` runs the kt_bias block deck of the block benches
and reads its restart figure: the time from the 50 % fall of standby at the block to the last time
the ib_pd diode's drain current leaves 5 % of its final value. Runs of 22 December 2026,
commit 84cec38:

| corner | restart to within 5 % | final ib_pd |
|---|---|---|
| tt | 130.2 ns | 10.11 uA |
| ss_hot | 145.7 ns | 10.94 uA |
| ff_cold | 113.2 ns | 9.91 uA |

The model carries the restart measured at its corner, inside the controller's bias wait of 36
cycles (0.41 us at 87.5 MHz).

## Run time

Processor time of the simulator on this machine, 22 December 2026, with up to two runs side by
side:

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| rail response at 25 ps | 0.80 core-min | 0.73 core-min | 1.10 core-min |
| rail response at 12.5 ps | 1.32 core-min | 1.35 core-min | 1.62 core-min |
| comparator start-up, both runs | 4.40 core-min | 4.00 core-min | 4.38 core-min |
| bias restart | under 2 s | under 2 s | under 2 s |

The rail response stays under two core-minutes a corner. The comparator start-up costs about
6 s of one core a cycle at 5 ps, so its 42 cycles take about 4.4 core-minutes, over the aim of
three. A shorter record would end before the standby exit has
settled at ss_hot.

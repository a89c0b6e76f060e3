# kt_pdcp: phase comparator and charge pump

## Pump trim

The trim code sets K_pd over a range of about 3.4 to 1 at every corner, so that the trim
calibration can bring the loop factor near 0.2 wherever the corner, band and reference put it.
Two things carry it:

| bits | what they switch | effect |
|---|---|---|
| t0, t1, t2 | 2, 4 and 8 unit MIMs (1 um square, two to a transmission gate) onto the window ramp, beside 13 fixed units | window grows with 13 + 2 (code mod 8) units plus the gate delays |
| t3 | the second output of each pump mirror (up_out_2, down_out_2), through a w=4 PMOS source switch | codes 8 to 15 run at the mirrors' 1:2, codes 0 to 7 at 1:1 |

The charge follows the window in proportion, so within each half K_pd is close to linear in the
window's capacitance. Code 7, the longest window at half gain, and code 8, the shortest at full
gain, land close together, and the thirteen fixed units were chosen to put code 8 above code 7 at
every corner, with code 0 at ff_cold no higher than about 27 uA and code 15 at ss_hot no lower than
about 77 uA. The gain bit keeps every window at thirteen units or more, where the comparator still
answers and its charge follows the window, which a trim in the window alone could not do (see "A
trim that shortened the window into its gate delays" below).

K_pd of every measured code, in uA, from `python3 -m kuntap.pdcp transfer --corner CORNER --trim N
--vctrl V` (the line bench's transfer at 5 ps) on 22 December 2026, schematic, the netlist of the
commit that carries this note (branch cal-analog), at the 75 MHz lock vctrl of each corner
(0.787, 0.789 and 0.808 V):

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 24.3 | 27.1 | 29.9 | 32.6 | 35.1 | 37.6 | 40.1 | 42.6 | 47.2 | 52.7 | 58.0 | 63.2 | 68.1 | 73.0 | 77.8 | 82.5 |
| ss_hot | 22.7 |  |  |  | 33.0 |  |  | 40.1 | 43.7 |  | 53.8 | 58.7 | 63.4 |  |  | 77.2 |
| ff_cold | 26.2 |  |  |  | 37.0 |  |  |  | 50.9 |  |  |  | 71.9 |  |  | 85.9 |

Within each half K_pd is linear in the window's capacitance. Fitted as

K_pd = k_t3 (F + 2 (code mod 8)),

with F the fixed units plus the gate delays and parasitics expressed in units, the fit gives:

| corner | F (units) | k at t3 low (uA a unit) | k at t3 high (uA a unit) | gain of t3 | rms error | worst error |
|---|---|---|---|---|---|---|
| tt | 18.7 | 1.310 | 2.543 | 1.94 | 0.5 % | 0.9 % |
| ss_hot | 18.2 | 1.251 | 2.415 | 1.93 | 0.5 % | 0.6 % |
| ff_cold | 19.9 | 1.322 | 2.554 | 1.93 | 0.6 % | 0.9 % |

So a model can take 13 fixed units and about 5 to 7 more for the delays, weights of 2, 4 and 8 units
for t0 to t2, and a factor of 1.93 to 1.94 for t3 (the switched output drops a little across its
switch), or interpolate the measured codes by this law. Every code and corner measured grows with
the code. The steps over 10 % are at tt: 0 to 1 (11.9 %), 1 to 2 (10.1 %), 7 to 8 (10.9 %), 8 to 9
(11.8 %) and 9 to 10 (10.0 %). The first step of each half is 2/F of K_pd, and a larger F to shrink
it would lift code 0 at ff_cold above 27 uA; the step from 7 to 8 is the t3 gain against the 14
switched units. At ss_hot the step from 7 to 8 is 8.9 %.

Against the loop factor's needs, code 15 at ss_hot gives 77.2 uA and code 0 at ff_cold 26.2 uA, with
14.42 and 11.47 pF of loop capacitor. The offset is the pump's idle charge, -0.25 to -0.34 fC a
cycle at every code, over K_pd, so it grows as K_pd falls: 10.0 ps at tt and code 0 against 3.1 ps
at code 15, and at a K_pd near the old trim 8's it is where it was (4.9 ps at tt and 58.0 uA, 6.3 ps
at ss_hot and 53.8 uA, against 4.7 and 6.2 ps). The latency at ss_hot at code 10, which gives 53.8 uA,
is 1.97 ns, as before. The saturated charge falls under 250 ps of K_pd at ff_cold at codes 0, 4 and
8 (218, 246 and 243 ps). Every point in the table under Figures holds more than 99 % of its saturated
charge out to 2 ns and grows to saturation on both sides.

## Calibration current

While cal is high and standby low, the block drives I_cal, about 0.55 uA, from vdd into vctrl for
the trim calibration. The current comes from fifteen of the comparator's PMOS bias units (w=2, l=1,
gate on bias_p) in series, so it is a fixed fraction of the beta multiplier's current, which K_pd
follows at the sign-off corners but not at the crossings (below). The stack runs whenever the block
is out of standby, and a minimum PMOS steering pair sends it into vctrl or to vss, as the set
current is steered onto the feedback capacitor. cal is buffered by an inverter like pump_en, and a
NOR of its complement and standby drives the pair. In standby bias_p is pulled to vdd, so the stack
carries nothing either way.

I_cal was read on 22 December 2026 on the schematic of commit 5d49780, whose calibration source is
the one above. The first column is the model bench's reading (`cal_current_a`, from the leakage
deck of `kuntap.blocks` run alone, vctrl held at v_preset, cal high, pump off). The rest come from
a DC deck of kt_bias and kt_pdcp with vctrl swept from 0.5 to 1.2 V in 50 mV steps, and with cal
low against the block without the calibration source.

| corner | I_cal at v_preset | I_cal at 0.5 V | I_cal at 1.2 V | spread over 0.5 to 1.2 V | added leakage into vctrl, cal low |
|---|---|---|---|---|---|
| tt | 0.543 uA | 0.5431 uA | 0.5424 uA | 0.12 % | +1.0 pA |
| ss_hot | 0.586 uA | 0.5864 uA | 0.5849 uA | 0.26 % | +8.8 pA |
| ff_cold | 0.533 uA | 0.5327 uA | 0.5322 uA | 0.09 % | +1.1 pA |

The leakage deck gives the same added leakage: the idle pump with cal low reads -2.8, -9.5 and
-2.1 pA at tt, ss_hot and ff_cold, against -3.8, -18.3 and -3.2 pA in the committed parameter sets.
cal high with standby high gives the same current as cal low. The whole leakage deck, with its new
kt_bias and kt_pdcp, took 43 to 51 s of one core.

The count picks the code whose K_pd is in proportion to N I_cal, so the loop factor lands where the
calibration table puts it only while K_pd at a fixed code over I_cal is the same at every corner.
The bias current hardly moves over the sign-off corners, and there the ratio lies within 0.86 to
1.10 of tt. At the crossings the bias current follows the high_po resistor (1.40 times tt's with the
low resistor at 27 C) and moves from 0.69 to 1.53 times tt's, while K_pd moves from 0.54 to 1.11
times. The ratio then spreads from 0.39 at ss_rc_low to 1.66 at ss_cold, which put the loop factor
at ss_rc_low at 0.063 to 0.071 in the crossing corners' calibration run. Two other sources were
tried (see "A calibration current gated by the comparator window" and "A calibration current from
the integrator bias" below), the second also on a lower floor under the integrator current (see "A
lower floor under the integrator current"), and none of them is in the netlist.

| corner | ib_pd | band, lock vctrl at 75 MHz | K_pd at code 8 | K_pd at code 8, two fixed integrator units | I_cal, bias stack | I_cal, window-gated | I_cal, integrator stack | I_cal, integrator stack on two fixed units |
|---|---|---|---|---|---|---|---|---|
| tt | 10.11 uA | 3, 0.787 V | 47.2 uA | 47.1 uA | 0.543 uA | 0.541 uA | 0.546 uA | 0.546 uA |
| ss_hot | 10.93 uA | 3, 0.789 V | 43.7 uA | 43.6 uA | 0.586 uA | 0.828 uA | 0.528 uA | 0.528 uA |
| ff_cold | 9.91 uA | 4, 0.808 V | 50.9 uA | 50.9 uA | 0.533 uA | 0.374 uA | 0.568 uA | 0.569 uA |
| ss_cold | 6.96 uA | 1, 0.830 V | 52.2 uA | 32.1 uA | 0.363 uA | 0.582 uA | 0.431 uA | 0.430 uA |
| ff_hot | 15.47 uA | 7, 0.775 V | 33.7 uA | 33.3 uA | 0.818 uA | 0.570 uA | 0.652 uA | 0.656 uA |
| ss_rc_low | 14.14 uA | 5, 0.821 V | 25.6 uA | 37.6 uA | 0.746 uA | 0.616 uA | 0.556 uA | 0.517 uA |
| ff_rc_high | 7.78 uA | 2, 0.770 V | 47.6 uA | 48.0 uA | 0.423 uA | 0.471 uA | 0.576 uA | 0.578 uA |

K_pd at code 8 over I_cal, as a share of its value at tt:

| source | tt | ss_hot | ff_cold | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| bias stack (netlist) | 1.00 | 0.86 | 1.10 | 1.66 | 0.47 | 0.39 | 1.30 |
| window-gated | 1.00 | 0.61 | 1.56 | 1.03 | 0.68 | 0.48 | 1.16 |
| integrator stack | 1.00 | 0.96 | 1.04 | 1.40 | 0.60 | 0.53 | 0.96 |
| integrator stack on two fixed units | 1.00 | 0.96 | 1.04 | 0.86 | 0.59 | 0.84 | 0.96 |

The ratio at tt is 86.9 uA/uA for the bias stack, 87.2 for the gated source, 86.4 for the integrator
stack and 86.3 for the integrator stack on two fixed units. These figures come from the schematic,
simulated on 23 December 2026. K_pd at the sign-off corners is the pump-trim table above, and at the
crossings it is `python3 -m kuntap.pdcp transfer --corner C --trim 8 --vctrl V` (5 ps) on the
netlist of commit 837a92e. The columns of the two fixed units come from the same command at all
seven corners, on the uncommitted netlist of branch caltrack described under "A lower floor under
the integrator current" below, which also explains why their ss_cold figure is not a settled one.
The lock vctrl of each crossing is where the open line's delay in its band is one 75 MHz period,
from the noise bench's probe search (`kuntap.noise.lock_vctrl`, called from a scratch script). The
bands are those of the crossing corners' calibration run at ss_rc_low and ff_rc_high, the only
accepted band at ff_hot, and at ss_cold band 1, whose delay at v_preset the probes put near 1.08 T
(the crossing notes leave that band open). ib_pd and the bias stack's I_cal come from a DC deck of
kt_bias and kt_pdcp (cal high, pwin high, no edges, vctrl at 0.8 V). The other two sources need the
comparator running, so their I_cal comes from the line bench's comparator deck (`line.pdcp_deck`,
code 8, zero error) with cal high and pump_en low, 14 to 24 cycles at 5 ps (24 for the two fixed
units), averaged over the last five.

### Why K_pd falls at ss_rc_low and ff_hot

A run of kt_pdcp at a steady +50 ps and -50 ps (the line bench's comparator deck, code 8, the lock
vctrl, 5 ps, ten cycles at zero error first, more nodes saved, 23 December 2026, schematic, the
netlist of commit 837a92e) gives the following. The currents in the window are averages over the
time that window_pump is high, and the differential charge is the integral of the two comparator
currents' difference over that time.

| at +50 ps, code 8 | tt | ss_rc_low | ff_hot |
|---|---|---|---|
| ib_pd | 10.1 uA | 14.1 uA | 15.5 uA |
| reset delay (later edge to window) | 1.058 ns | 1.106 ns | 0.866 ns |
| window_pump high | 350 ps | 320 ps | 255 ps |
| integrator slope | 0.93 mV/ps | 1.05 mV/ps | 1.06 mV/ps |
| pulse-control feedback | 0.787 V | 0.349 V | 0.476 V |
| one bias unit at the feedback level, and a fixed unit (DC, drain at 1 V) | 10.4 uA (10.3 uA) | 0.0 uA (14.3 uA) | 0.3 uA (15.7 uA) |
| IntU, IntD when the window opens | 0.810, 0.765 V | 0.954, 0.903 V | 0.822, 0.771 V |
| comparator current in the window, up and down | 22.7, 18.2 uA | 34.8, 32.0 uA | 28.8, 24.3 uA |
| lowest mirror_up, lowest cmp_up | 0.43, 0.27 V | 0.24, 0.11 V | 0.47, 0.27 V |
| differential charge of the comparators | 1.57 fC | 0.88 fC | 1.15 fC |
| charge into vctrl at +50 and -50 ps | +2.06, -2.68 fC | +1.02, -1.51 fC | +1.19, -2.23 fC |
| K_pd from the two | 47.4 uA | 25.3 uA | 34.2 uA |

At ss_rc_low the bias current is 1.4 times tt's, but the reset delay, a ramp on that current and
about eight gates of ss transistors, is 5 % longer rather than shorter. The feedback wants less than
the three fixed units give, so it sits at 0.35 V with its own unit off, and the integrators peak
about 0.14 V higher than at tt. The comparators then carry 32 to 35 uA each in the window, the pump
mirror gates fall to 0.24 V and the comparator drains to 0.11 V, where the comparators leave
saturation. Their differential charge is 0.56 of tt's although the window is 0.91 of it. At ff_hot
the feedback is also at its floor, but the drains stay at 0.27 V, as at tt. There the low resistor
and capacitor make the window 0.73 of tt's, the slope is only 1.13 times tt's, and the differential
charge and K_pd follow the window (0.73 and 0.72). At ss_cold the window is 1.63 times tt's and K_pd
1.11 times, while the integrator stack of the table carried 0.79 of tt's current. A source that
followed K_pd at these corners would have to copy the window and the comparator's saturation as
well. Keeping the feedback in its range at ss_rc_low needs a lower floor under the integrator
current, and the one we tried brought K_pd there back to 37.6 uA but broke the comparator's start-up
(see "A lower floor under the integrator current").

## Offset at the lock level, and under mismatch

The block's sign-off figure is its input-referred offset, the P0-to-P8 error at which a cycle
delivers no charge, with vctrl held at the corner's lock level and the trim at the corner's
calibrated code (`line.PD_VCTRL` and `line.PD_TRIM`). `python3 -m kuntap.pdcp_offset` measures it
on the line bench's comparator deck (`line.pdcp_deck`) under its step control (section Step
control below). The run holds
zero error for the ten settling cycles of the transfer sweep and reads the last of them, then
holds +25 ps for two cycles and reads the second, and stops 0.2 ns after that cycle. Both errors
are read at the block's mon0 and mon8 pins, because under mismatch the two bench inverters on
each input differ by up to 3.4 ps. The offset is where the line through the two charges crosses
zero. A second error of the other sign would cost two more cycles a run and moved the offset at
tt by 0.2 ps or less.
The run is 12 cycles. At the fixed 5 ps step it took 73 to 76 s of one core at each corner, with
the three corners side by side on an AMD EPYC, and under the step control 22 s at tt.

Under signoff the bench runs in two configurations:

| configuration | bench | cells | rows |
|---|---|---|---|
| signoff/pdcp.toml (kind analog) | pdcp, every corner | kt_pdcp; kt_bias is taken from its schematic as a fixture that feeds ib_pd | pdcp_offset (locked): at most 10 ps |
| signoff/kuntap.toml (kind models) | pdcp_mismatch, twenty samples at tt | kt_bias, kt_pdcp | pdcp_offset_mismatch: each sample at most 60 ps; goal pdcp_offset_and_static_error_ps |

In a sample run signoff's header sets `MC_MM_SWITCH=1` and `.option seed=N` with N the sample's
number, and the kit then draws every device's mismatch, the bias and the bench's kit cells
included. The goal holds the worst sample's offset plus the loop's static phase error to 60 ps.
Benches share no results, so the sum is formed by signoff from two rows of the same run
(`spec.pdcp_offset_mismatch + spec.static_phase_error`), which keeps it honest when either
figure moves. The static error row's figure is the worst of its three corners, so it bounds the
tt figure from above (4.9 ps at tt and 6.0 ps at ff_cold in the last CI run) and the goal is at
most 1.1 ps stricter than a sum at tt alone. A tt-only static error row would have cost one more
row for that 1.1 ps.

Nominal offsets, from `signoff sim signoff/pdcp.toml pdcp` on 23 December 2026 (schematic, the
netlist of commit 647fed1); `signoff run signoff/pdcp.toml --only spec` gave the same 5.045 to
6.066 ps:

| corner | trim | vctrl | K_pd | offset |
|---|---|---|---|---|
| tt | 7 | 0.79 V | 41.35 uA | +5.70 ps |
| ss_hot | 12 | 0.79 V | 60.12 uA | +5.05 ps |
| ff_cold | 4 | 0.79 V | 35.41 uA | +6.07 ps |

These lie within 0.6 ps of the line bench's transfer (5.5, 5.2 and 6.6 ps), which fits its slope
over ±50 ps and holds vctrl at each corner's own lock level.

### Offset under mismatch

The mismatch bench runs twenty fixed-seed samples at tt on the schematic (`signoff sim
signoff/kuntap.toml pdcp_mismatch --samples 20 --corner tt --schematic -j 4 --out DIR`). On the
netlist of commit 9f6571c (23 December 2026) the offsets ran from -94.1 to +137.2 ps, with a mean
of +11.0 ps, a standard deviation of 52.3 ps and five samples over 60 ps. The goal allows the worst
sample about 55 ps once the loop's static error is added, so the spread must come down to a sigma
near 20 ps.

The offsets beyond 25 ps are extrapolated along the slope between 0 and +25 ps. The same deck with
errors held out to +200 ps for sample 13 and -150 ps for sample 18 (23 December 2026, schematic,
commit 647fed1) put the zero of the charge at +133.4 ps (bench +137.0 ps) and -101.1 ps (bench
-94.3 ps), so those readings are within 7 %. Each sample costs 67 to 75 s of one core.

**Where the spread comes from.** The kit draws one threshold shift per device, scaled by
1/sqrt(l w mult), and `mult` enters nothing else in the kit's FET subcircuits. A copy of the bench's
netlist with `mult=1e6` on one group of devices therefore keeps that group's nominal behaviour and
takes its mismatch out, while every other device keeps its draw. The table gives the offset that
each group adds to a sample (the sample's offset minus the run with the group's mismatch taken
out), from `python3 -m kuntap.pdcp_offset` on the bench's own header and netlist (23 December
2026, schematic). The pump group is the PMOS mirrors with the shared dump and the NMOS sink.

| netlist | sample | offset | integrator sources | comparators | subtraction sources | pump PMOS | pump NMOS sink |
|---|---|---|---|---|---|---|---|
| 9f6571c | 13 | +137.2 | +59.5 | +17.8 | -1.3 | +57.4 (both) | |
| 9f6571c | 18 | -94.1 | -58.4 | +11.4 | -1.6 | -37.8 (both) | |
| 9f6571c | 6 | +81.8 | +47.8 | -4.8 | +0.5 | +32.1 (both) | |
| 9f6571c | 19 | -44.5 | -33.6 | -4.0 | -1.0 | +5.1 (both) | |
| attempt 1 | 13 | +89.7 | +15.6 | +17.1 | | +20.4 | +30.7 |
| attempt 1 | 18 | -41.6 | -14.4 | +12.9 | | -25.7 | -1.4 |

With all four groups taken out, samples 13 and 18 read +7.2 and -14.3 ps, so the rest of the
block, the bias and the pulse paths carry little. The integrator sources (w=2, l=0.5) and the pump
mirrors carry most of the spread, the comparator devices (w=1, l=0.5) about a third as much, and
the subtraction sources almost none. The integrator sources weigh most because every 1 % between
the IntU and IntD currents is about 11 ps over the 1.08 ns pulses, while the int_bias diode moves
all three integrators together. The pump mirrors run at about a fifth of I_set at zero error, where
a threshold difference is a large share of the common-mode current that they carry to vctrl.

**Attempts.** Three sizings were run, each on the same twenty samples. The nominal figures are
`python3 -m kuntap.pdcp transfer --corner tt --trim 7 --workers 1` on the candidate netlist (the
line bench's sweep at 5 ps, 23 December 2026, schematic), against K_pd 42.6 uA, offset +5.5 ps,
Qsat 13.05 fC and latency 1.74 ns in the trim table above.

| attempt | change | mean | sigma | range | over 60 ps | K_pd at tt 7 | offset at tt 7 | Qsat at tt 7 | latency at tt 7 |
|---|---|---|---|---|---|---|---|---|---|
| none | netlist of commit 9f6571c | +11.0 | 52.3 | -94.1 to +137.2 | 5 | 42.6 uA (table) | +5.5 ps | 13.05 fC | 1.74 ns |
| 1 | integrator sources and int_bias diode l=0.5 to l=2; pump PMOS mirrors and the dump copies w=1 l=0.5 to w=2 l=1 | +11.1 | 32.5 | -41.6 to +89.7 | 1 | 45.06 uA | +5.10 ps | 17.50 fC | 2.49 ns |
| 2 | attempt 1, then integrator sources and int_bias diode w=4 l=4; sink w=2 l=2; comparators and knee w=2 l=1 with the integrator MIM from 2.5 to 2 um | +13.4 | 30.4 | -48.4 to +66.5 | 1 | 41.40 uA | +5.52 ps | 18.91 fC | 2.90 ns |
| 3 | attempt 2 with the pump PMOS mirrors, dump copies and sink back at their old sizes | +13.3 | 36.8 | -67.9 to +84.9 | 3 | 41.04 uA | +6.05 ps | 13.89 fC | 1.72 ns |

Figures are in ps unless marked. The offsets of each sample are below.

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| none | +17.3 | +62.7 | -39.3 | -13.9 | -5.4 | +81.8 | +62.6 | +15.6 | +50.8 | +1.8 |
| 1 | +4.3 | +54.3 | -11.4 | -7.2 | +8.0 | +42.0 | +32.9 | +5.8 | +31.2 | +3.7 |
| 2 | +21.8 | +42.8 | +2.4 | -8.1 | +13.7 | +39.5 | +20.0 | +19.2 | +38.5 | +13.2 |
| 3 | +21.2 | +47.1 | +7.5 | -6.5 | +3.2 | +48.5 | +19.1 | +17.1 | +31.1 | -0.4 |

| sample | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| none | -32.6 | -14.9 | +137.2 | -7.8 | +15.0 | -22.6 | -5.5 | -94.1 | -44.5 | +56.5 |
| 1 | +12.6 | -17.0 | +89.7 | -7.5 | +2.1 | -38.9 | +20.0 | -41.6 | -15.4 | +55.0 |
| 2 | -0.9 | -13.7 | +66.5 | +8.8 | +22.9 | -45.9 | +35.5 | -48.4 | -17.3 | +57.8 |
| 3 | +13.8 | -22.9 | +84.9 | +6.8 | +24.7 | -67.9 | +34.8 | -56.7 | -9.3 | +69.0 |

Larger pump mirrors cut the spread but cost latency. Four times the gate area on mirror_up and
mirror_down (attempt 1) slowed the tail of every cycle's charge, and the latency at tt went from
1.74 to 2.49 ns; four times the sink gate on top of that (attempt 2) gave 2.90 ns. The saturated
charge grew with both, to 17.5 and 18.9 fC. Attempt 3 keeps only the integrator and comparator
sizes, which leave the nominal transfer close to where it was. It is the best of the three, but it
is not in the netlist yet: its int_bias node carries sixteen times the gate area of the present
one, and neither the comparator's start-up after standby nor the whole loop has been run on it.

The nominal transfer of attempt 3's netlist at the calibrated codes (`python3 -m
kuntap.pdcp transfer --corner C --trim N --workers 1`, 23 December 2026, schematic, 5 ps, vctrl
0.79 V) stays close to the trim table above. At every corner the charge grows to saturation on both
sides and holds 100 % of it out to 2000 ps.

| corner | trim | K_pd (uA) | offset (ps) | Qsat (fC) | Qsat / K_pd (ps) | latency (ns) | table: K_pd, offset, latency |
|---|---|---|---|---|---|---|---|
| tt | 7 | 41.04 | +6.05 | 13.89 | 338 | 1.72 | 42.6 uA, +5.5 ps, 1.74 ns |
| ss_hot | 12 | 60.46 | +5.34 | 22.95 | 380 | 2.02 | 63.4 uA, +5.2 ps, 2.05 ns |
| ff_cold | 4 | 36.57 | +6.18 | 9.84 | 269 | 1.31 | 37.0 uA, +6.6 ps, 1.32 ns |

The saturated charge is 2 to 8 % higher (why was not traced). At tt and code 0 the offset went
from +10.0 to +11.20 ps, with K_pd 23.10 uA, Qsat 6.60 fC and latency 1.51 ns, so the low codes'
offset is now over the 10 ps that the budget gives the comparator. Code 15 at tt gives 79.48 uA,
+3.23 ps, 27.03 fC and 1.74 ns (table 82.5 uA, +3.1 ps, 25.96 fC and 1.76 ns).
The block's own offset bench on the same netlist (`signoff sim signoff/pdcp.toml pdcp --schematic`,
23 December 2026) reads +6.15 ps at tt, +5.34 ps at ss_hot and +6.38 ps at ff_cold, against +5.70,
+5.05 and +6.07 ps before, so the row would still be met.

None of the three meets the row. Attempt 3 takes the sigma from 52.3 to 36.8 ps and the worst
sample from 137.2 to 84.9 ps, and what is left is mostly the pump mirrors, whose share at samples
13 and 18 was nearly as large as the integrators' before the change. In attempt 1 four times the
PMOS mirror area cost 0.75 ns of latency at tt, and the sink still added up to 31 ps (sample 13)
to what was left. A pump whose mirrors carry less common-mode current (a subtraction nearer
I_set) might cut their share without the latency, and an offset trim at zero error would remove
it altogether. Neither has been tried.

## Design failures met and fixed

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
to 25 cycles after power-up, whatever the sign or size of the error. The cause is the
pulse-control feedback node. While the block is enabled it has no DC path, so its starting level
is whatever the operating point or the last standby left there. At ss_hot the operating point put
it at 0.19 V (0.9 V at tt), where the single integrator control device is off, so all three
integrators stayed near 0 V and neither the comparator nor the replica carried current. The set
current then raised the node by about 22 mV a cycle until the replica began to answer in cycle
23. A standby exit has the same start, because the preset ties the node to the bias pin, which
standby pulls to ground. The integrator current now comes from four bias units, three on the bias
pin and one under the feedback, into a bias diode of four units, so each integrator still mirrors
1:2. From any feedback level the integrators carry at least three quarters of their current, and
the comparator answers from the first cycle. The feedback capacitor went from 12 um to 6 um square
so that the feedback loop keeps its gain. The feedback still has to slew from where it starts, at
about 50 mV a cycle on the set current. At ss_hot the charge is 65 % of its final value in the
first cycle after power-up and within 10 % from the tenth. After a standby exit the bias pin is
back in four cycles, the charge is 70 % to 110 % of its final value from then on, and within
10 % from the sixteenth cycle (start bench below). So the comparator now answers at once, but it
reaches its full gain later than the few cycles asked for.

**Set pulses too short for a loaded latch.** The rising-edge set pulses were five gate delays
wide. Once the stale half-pair detector also loaded the latch outputs, the pulse at ss_hot pulled
P0' only to 0.75 V, the latch never flipped, and no pair was ever compared. The delay chains now
have six inverters, so the pulses are seven gate delays wide, and the detector reads the hold
nodes rather than P0' and P8'.

**Stale half-pair after a lost reference pulse (DR-20).** The pulse latches used to wait for the
second edge however late it came. A lost pulse left P8 latched, and the next P0 paired with it a
whole period late. A NOR of the two hold nodes and of the overlap now marks one latch set alone.
That signal starts a starved ramp (an 8.5 um square MIM on the sequencer's ramp bias), and when
the ramp trips it clears both latches through the latch reset and resets the three integrators,
so no window opens for the stale pair and the integrators start the next pair from zero. The
ramp must trip after T/7 at 62.5 MHz (2.3 ns), the largest error that pwin passes as a pair, at
every corner. Its first MIM, 6.5 um square, tripped after about 3 ns at tt but after 1.9 ns at
ff_hot, where low resistors raise ib_pd by half, and there every pair beyond about 1.2 ns was
cleared as stale and gave no charge (crossing-corner notes). At 8.5 um it trips 2.6 ns after a
lone edge at ff_hot, 4.1 ns at tt and 6.5 ns at ss_cold, inside the 11.4 ns period at 87.5 MHz.

**A faster window that did not shorten the latency.** To bring the latency under 1.5 ns we tried
a window ramp with eight sources in place of four and a 2:3 pump mirror, so that a shorter window
would keep K_pd. K_pd rose to 52.5 uA at tt, but the window fell only from about 0.56 ns to
0.53 ns and the latency rose from 1.78 to 1.84 ns. Two effects set the timing. The ramp node is
kicked about 0.3 V above vdd when its start edge arrives, and recovering from that costs about
0.2 ns whatever the ramp current. The pump mirror gates also move slowly (mirror_up falls from
1.02 V to 0.55 V across the window and takes about 0.4 ns to return), so about half of the
charge at +100 ps reaches vctrl after the window has closed. That change is not in the netlist.
A shorter latency needs a pump mirror with a standing current, or a window that opens before the
reset delay ends, and both move the offset, so they were left for a later pass.

**Comparator gain that fell at ss_hot.** At trim 8 K_pd was 36.5 uA at tt and 25.8 uA at ss_hot,
although the bias unit is 8 % larger at ss_hot. Three things move the wrong way there. The reset
delay, a ramp and about eight gates, is 22 % longer, so the integrator slope that the replica sets
falls by 14 %. The comparator's g_m at its set current falls by 15 %, because the mobility drops
at 125 C and the beta multiplier's current follows 1/R. The window, a ramp on a mirror of that
same current, grew by only 6 %. With the line's gain also low at ss_hot, no single trim code
could serve tt and ss_hot in band 3. The window ramp now discharges small MIMs through a high_po
resistor and its switch, and the trim switched capacitance in steps of one 1 um square MIM (then
seven fixed, up to fifteen switched). That RC time is 1.43 times longer at ss_hot than at tt, so K_pd
at trim 8 was 0.83 of its old value at tt and 1.11 at ss_hot. That window went as 7 + trim, 262 to
548 ps at tt, which spanned only about 1.8 to 1 of K_pd; the pump trim above replaced it.

**A calibration switch that leaked into vctrl.** The first calibration source switched the
stack at its source with a minimum PMOS, as sub_up_on does. With cal low the stack still
conducted, its nodes fell to vctrl's level, and the switch, with its gate at vdd and its whole
drain-source voltage across it, leaked 1.7 nA into vctrl at ss_hot (28 pA at tt). Switches of
l=0.5 to 4 still let 0.58 nA through, which is the junction leakage of the stack's thirty
diffusions, all draining into vctrl while the stack conducts. The stack now runs all the time and
a steering pair picks vctrl or vss, so only the steering device's 0.5 um drain faces vctrl. A
stack that was stopped would also have emptied its node charge into vctrl at every turn-on, which
the calibration would count as current.

**A calibration current gated by the comparator window.** We tried two bias units on bias_p, steered
into vctrl only while cal was high and the comparison window open, so that the charge of each cycle
would follow the RC window. It gave 0.541 uA at tt but 0.828 uA at ss_hot and 0.374 uA at ff_cold,
so K_pd over I_cal was 0.61 and 1.56 of tt there, and 0.48 to 1.16 at the crossings (the comparator
deck of the calibration current table, 14 to 24 cycles). The window is long at ss_hot to make up for
the comparator's low g_m and short at ff_cold for its high g_m, so it moves by 2.3 to 1 between
those corners while K_pd moves by 1.16 to 1. That source is not in the netlist. It would also give
no current in a deck without reference edges.

**A calibration current from the integrator bias.** We also tried nine PMOS units of w=1 and l=0.5
in series on int_bias, the gate of the integrator current's diode, in place of the bias stack, so
that I_cal would follow the integrator current that the pulse-control feedback sets. The integrator
slope that scales K_pd is that current over the integrator capacitance, and at the sign-off corners
the RC window makes up for the comparator's g_m, so K_pd over I_cal came within 0.96 to 1.04 of tt,
and every crossing moved toward tt (table under "Calibration current"). Its current moved by 0.44 %
at tt and 0.55 % at ss_hot from vctrl 0.5 to 1.2 V, and by +0.4 and -0.1 % at an error of -1000 ps
(the drift toward vunder during a calibration). Its added leakage with cal low was the steering
device's, +8.8 pA at ss_hot and 0.8 V, as with the bias stack in the same deck. It failed on the
pump's transfer. Codes 0 and 8 at the three sign-off corners and code 15 at ff_cold stayed within
0.8 % of the pump trim table and every offset within 0.1 ps, but code 15 fell by 1.2 % at tt (81.59
against 82.54 uA on the old netlist the same day) and by 1.6 % at ss_hot (76.03 against 77.23 uA). A
stack of a quarter of the gate area (four units of w=0.5 and l=0.5, 0.805 uA at tt) gave the same
81.64 and 76.07 uA, so the load on int_bias is not the cause. With the bias stack left on bias_p and
its current sent to vss, the integrator stack gave 82.46 and 77.17 uA and the old netlist's offsets
(+3.12 and +4.06 ps). The shift therefore came from taking the bias stack's 30 um² of gate off
bias_p, which also feeds the window-switched subtraction sources. That combination also gave 24.23
and 22.71 uA at code 0 at tt and ss_hot and 85.79 uA at code 15 at ff_cold, within 0.3 % of the
table and 0.05 ps of its offsets, but code 8, code 0 at ff_cold, its current at the seven corners
and its leakage were not run, so it is not in the netlist either.

int_bias also holds its running level only while the comparator runs. With pwin low the feedback is
preset to the bias pin, and the integrator stack carries what four bias units set (0.548, 0.579 and
0.549 uA at tt, ss_hot and ff_cold in the DC deck, against the running 0.546, 0.528 and 0.568 uA).
The model bench's leakage deck holds pwin low with no edges, so it would read the preset value and
needs the comparator running before such a source is used. Even with it, ss_cold (1.40), ff_hot
(0.60) and ss_rc_low (0.53) stay more than 15 % from tt, for the reasons in "Why K_pd falls at
ss_rc_low and ff_hot".

**A lower floor under the integrator current.** With the integrator-bias source the feedback still
sat at its floor at ss_rc_low, so we tried it again with two fixed bias units and two under the
feedback, the four-unit diode kept. Where the feedback is in its range it sets the same integrator
current whatever the split, and the source's current at tt, ss_hot and ff_cold (0.546, 0.528 and
0.569 uA) and code 8 there (47.13, 43.62 and 50.90 uA, offsets +6.26, +8.56 and +6.32 ps) stayed
where they were. At ss_rc_low the feedback now settles at 0.75 V, and K_pd at code 8 rose from 25.6
to 37.6 uA, which brings that ratio from 0.53 to 0.84. ff_hot did not move (33.3 uA, 0.59), because
its feedback was only just at its floor and its K_pd follows the short window. The worst crossing is
then ff_hot at 0.59. The change failed for two reasons, so it is not in the netlist.

The first is start-up. Half of the integrator current now hangs on the feedback's starting level,
which the operating point puts at 0.19 V at ss_hot and a standby exit at 0 V, and the integrators
stay under the comparator's threshold until the feedback has slewed up at about 0.1 V a cycle. With
`python3 -m kuntap.pdcp start --corner C --error 100` (the bench's own codes, 12 at ss_hot and 7 at
tt, and 0.79 V) the charge a cycle was:

| run | netlist | charge in cycle 1, of final | cycles without charge | within 10 % from cycle |
|---|---|---|---|---|
| ss_hot, power-up | bias stack (netlist) | 70 % | none | 9 |
| ss_hot, power-up | two fixed units | -18 % | 1 to 6 | 7 |
| ss_hot, power-up | five of eight half-width units fixed | -15 % | 1 to 5 | 7 |
| ss_hot, standby exit | two fixed units | 0 (bias restarting) | 0 to 3, 6 to 10 | 13 |
| tt, power-up | two fixed units | -29 % | 1 to 3 | 5 |
| tt, standby exit | two fixed units | 0 (bias restarting) | 0 to 2, 4 to 9 | 11 |

At power-up cycle 0 carries the operating point's settling (175 % at ss_hot), and after a standby
exit the cycle in which the bias returns carries its kick. The floor that ss_rc_low needs, under
about 0.95 of tt's integrator current at 1.4 times tt's ib_pd, is below what the start at ss_hot
needs. Five half-width units (w=1) fixed and three under the feedback, a floor of 0.63, did no
better than two of four.

The second is the feedback's own loop. Two controlled units double its gain, and at tt the feedback
now alternates between 0.772 and 0.782 V from cycle to cycle, with the charge at +100 ps between 99
and 102 % of its mean. At ss_cold it never settles. The start bench there (code 8, 0.830 V) ends in
a two-cycle swing of the feedback between 0.805 and 0.829 V, with the charge at +100 ps alternating
between 3.24 and 5.64 fC, and the source's current alternates between 0.426 and 0.435 uA. The
transfer at code 8 there is no longer monotonic, with K_pd at 32.1 uA against 52.2 uA, so the
ss_cold ratio of 0.86 in the table is not a settled figure. The pump's transfer moved with it.
Against the pump-trim table, code 0 at ss_hot kept its K_pd (22.63 uA) but its offset went from +9.6
to +14.0 ps, and code 15 at ff_cold rose from 85.9 to 89.2 uA (3.8 %) with its saturated charge
falling from 23.16 to 18.10 fC. The other codes held within 0.8 % and 0.8 ps (tt 24.22 and 81.87 uA
at codes 0 and 15, ss_hot 76.98 uA at code 15, ff_cold 26.18 uA at code 0). The source's current
moved by 0.44 % at tt and 0.57 % at ss_hot from vctrl 0.5 to 1.2 V, and its added leakage with cal
low at ss_hot was +8.8 pA at 0.8 V (+9.1 and +8.4 pA at 0.5 and 1.2 V) in the DC deck of the
calibration current table with pwin low, as before. A floor this low would need the feedback to
start near its set point after power-up and after a standby exit, and a feedback capacitor of twice
the area to keep the loop's gain, and ff_hot would still sit at 0.59 of tt.

These figures come from the schematic, simulated on 23 December 2026 at 5 ps on the uncommitted
netlist of branch caltrack. The start-up rows of the bias stack and of the half-width units ran the
start bench's function from a scratch script on the netlist of commit 667db53 and on that variant.
The transfers are `python3 -m kuntap.pdcp transfer --corner C --trim N --vctrl V`, and the source's
current comes from the comparator deck of the calibration current table, 24 cycles, averaged over
the last five.

**A trim that shortened the window into its gate delays.** To widen the trim we first kept the
trim all in the window: one or no fixed unit and bits of 2, 4, 8 and 16 units. Short sweeps
(errors within 50 ps, 5 ps step, 22 December 2026) gave 34.9 uA (one fixed unit) and 31.8 uA (none)
at ff_cold and code 0, above the 27 uA needed, with offsets of 9.6 and 10.6 ps, and 24.5 uA with
13.2 ps at tt. The window's gate delays, about 130 ps at tt, set a floor under the charge, and
near that floor the idle charge of the pump, about -0.3 fC a cycle whatever the window, is a large
part of the signal. With four units to a gate, to cut the gates' junction capacitance on the
ramp, the window at ff_cold and code 0 closed before the comparator gave any charge, and code 15
at ss_hot fell to 81 uA because the units lagged the ramp. The top bit now switches the pump
mirror's gain instead, and the window never falls below thirteen units.

**A 2:4 pump mirror added latency.** To raise K_pd we first doubled the pump mirror outputs on
two diode units. The four output gates slowed mirror_up and mirror_down, and the latency at
ss_hot went from 2.00 to 2.16 ns. One diode unit into two outputs gives the same gain on three
gate units, and the latency is 2.00 ns at ss_hot and 1.65 ns at tt.

## Figures

The transfer over the trim codes, from the runs of the pump trim section (22 December 2026,
schematic, 5 ps, the same netlist), has these figures. The least charge
beyond saturation and the growth to saturation are the line bench's pd_saturation_hold_pct and
pd_grows_to_saturation, read on each code.

| corner | trim | K_pd (uA) | offset (ps) | Qsat (fC) | Qsat / K_pd (ps) | latency (ns) | least charge beyond saturation | grows to saturation |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 24.3 | +10.0 | 6.51 | 268 | 1.53 | 99.2 % | yes |
| tt | 1 | 27.1 | +8.9 | 7.55 | 278 | 1.57 | 99.4 % | yes |
| tt | 2 | 29.9 | +8.0 | 8.55 | 286 | 1.60 | 99.6 % | yes |
| tt | 3 | 32.6 | +7.3 | 9.51 | 292 | 1.63 | 99.8 % | yes |
| tt | 4 | 35.1 | +6.7 | 10.43 | 297 | 1.66 | 99.9 % | yes |
| tt | 5 | 37.6 | +6.2 | 11.33 | 301 | 1.68 | 100.0 % | yes |
| tt | 6 | 40.1 | +5.8 | 12.20 | 304 | 1.71 | 100.0 % | yes |
| tt | 7 | 42.6 | +5.5 | 13.05 | 307 | 1.74 | 100.0 % | yes |
| tt | 8 | 47.2 | +6.3 | 13.54 | 287 | 1.53 | 99.5 % | yes |
| tt | 9 | 52.7 | +5.6 | 15.46 | 293 | 1.57 | 99.7 % | yes |
| tt | 10 | 58.0 | +4.9 | 17.32 | 299 | 1.61 | 99.8 % | yes |
| tt | 11 | 63.2 | +4.4 | 19.14 | 303 | 1.64 | 100.0 % | yes |
| tt | 12 | 68.1 | +4.0 | 20.88 | 307 | 1.67 | 100.0 % | yes |
| tt | 13 | 73.0 | +3.7 | 22.61 | 310 | 1.70 | 100.0 % | yes |
| tt | 14 | 77.8 | +3.4 | 24.30 | 312 | 1.73 | 100.0 % | yes |
| tt | 15 | 82.5 | +3.1 | 25.96 | 314 | 1.76 | 100.0 % | yes |
| ss_hot | 0 | 22.7 | +9.6 | 7.34 | 323 | 1.90 | 99.8 % | yes |
| ss_hot | 4 | 33.0 | +8.1 | 11.65 | 353 | 2.05 | 100.0 % | yes |
| ss_hot | 7 | 40.1 | +7.1 | 14.48 | 361 | 2.16 | 100.0 % | yes |
| ss_hot | 8 | 43.7 | +7.8 | 14.83 | 339 | 1.89 | 100.0 % | yes |
| ss_hot | 10 | 53.8 | +6.3 | 18.74 | 348 | 1.97 | 100.0 % | yes |
| ss_hot | 11 | 58.7 | +5.7 | 20.63 | 352 | 2.01 | 100.0 % | yes |
| ss_hot | 12 | 63.4 | +5.2 | 22.44 | 354 | 2.05 | 100.0 % | yes |
| ss_hot | 15 | 77.2 | +4.1 | 27.70 | 359 | 2.17 | 100.0 % | yes |
| ff_cold | 0 | 26.2 | +9.4 | 5.72 | 218 | 1.23 | 99.5 % | yes |
| ff_cold | 4 | 37.0 | +6.6 | 9.11 | 246 | 1.32 | 99.8 % | yes |
| ff_cold | 8 | 50.9 | +6.3 | 12.39 | 243 | 1.24 | 99.8 % | yes |
| ff_cold | 12 | 71.9 | +4.3 | 18.91 | 263 | 1.33 | 100.0 % | yes |
| ff_cold | 15 | 85.9 | +3.5 | 23.16 | 270 | 1.39 | 100.0 % | yes |

The table below and the start, drop and convergence runs after it were taken on the seven-unit
window trim before the pump trim (commit dd2619e and earlier), so their trim codes give other
K_pd today. The converged transfers below come from the line bench's sweep at 5 ps, run on 22
December 2026 from the schematic at the lock vctrl of the last CI run's line bench (the 10 ps and
5 ps runs above). The latency is counted from the later edge at the block's mon8 pin to 90 % of the
cycle's charge.

| corner | trim | vctrl (V) | K_pd (uA) | offset (ps) | Qsat (fC) | Qsat / K_pd (ps) | latency (ns) | least charge beyond saturation | grows to saturation |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.787 | 40.6 | +7.4 | 11.49 | 283 | 1.48 | 100 % | yes |
| tt | 8 | 0.787 | 59.8 | +4.7 | 18.38 | 307 | 1.60 | 100 % | yes |
| ss_hot | 1 | 0.789 | 36.2 | +9.8 | 12.06 | 333 | 1.82 | 100 % | yes |
| ss_hot | 8 | 0.789 | 54.2 | +6.4 | 19.35 | 357 | 1.97 | 100 % | yes |
| ff_cold | 1 | 0.808 | 45.7 | +7.1 | 10.73 | 235 | 1.20 | 100 % | yes |
| ff_cold | 8 | 0.808 | 65.2 | +4.8 | 17.00 | 261 | 1.29 | 100 % | yes |

Against the last CI run at 50 ps, K_pd at the corners' own codes moved from 56.0 to 59.8 uA at tt,
from 53.7 to 54.2 uA at ss_hot and from 51.4 to 45.7 uA at ff_cold. At every corner and both codes
of the trim table the charge now grows with the error all the way to 2000 ps, where the window
generator takes over, so the largest charge of each side is the one at 2000 ps. The fall-back
beyond saturation seen before (at ff_cold and trim 1 the charge at +1000 ps below that at +500 ps)
was the coarse step, not the circuit. The latency is met only at ff_cold and at tt with trim 1;
at tt trim 8 it is 1.60 ns and at ss_hot 1.82 to 1.97 ns, against 1.5 ns (see the note on the
faster window above). At ff_cold and trim 1 the charge saturates at 235 ps of K_pd, under the
250 ps of the design.

The start bench (`python3 -m kuntap.pdcp start --corner CORNER --error 100`, with `--standby 8`
for a standby exit after eight cycles with the block and kt_bias in standby) gives the charge of
every cycle at +100 ps and trim 8. The ss_hot rows were run again on 22 December 2026 at the
converged 5 ps step and vctrl 0.79 V; the tt and ff_cold rows are from 21 December at 50 ps and
vctrl 0.85 V, on the window ramp before the RC window.

| run | first cycle with charge | charge then, of final | within 10 % from cycle |
|---|---|---|---|
| ss_hot, power-up (5 ps) | 1 | 65 % | 10 |
| ss_hot, standby exit (5 ps) | 4 (bias restarting) | 70 % to 110 % | 16 |
| tt, power-up | 1 | 37 % | 4 |
| tt, standby exit | 2 (bias restarting) | 40 % to 95 % | 12 |
| ff_cold, power-up | 1 | 24 % | 5 |

At power-up the first cycle also carries the settling of the operating point, and at a standby
exit the cycle in which the bias returns gives a kick (+10.1 fC and then -2.6 fC at tt, +9.9 fC at
ss_hot) that is not an error signal. At ss_hot the charge after a standby exit dips to 76 % nine
cycles after the bias returns, while the feedback slews up at about 50 mV a cycle. The ff_cold run starts with the feedback at 0.95 V, above
its set point, and undershoots to 0.49 V before settling. A standby exit at ff_cold was not run.
The requirement that the comparator give its full charge within a few cycles is met at tt and
ff_cold after power-up, and not at ss_hot or after a standby exit, where it takes 10 to 16 cycles.

The model bench runs the same start, 18 cycles after power-up and 24 after a standby exit, at
trim 8 and the lock vctrl at 75 MHz, and reads each cycle as a share of the mean of the last four,
which must agree within 2 %. At ff_hot (schematic, 5 ps, vctrl 0.772 V, 23 December 2026) the
operating point leaves the feedback at 0.24 V, and the set current raises it by about 30 mV a
cycle to 0.645 V, which it reaches about 30 cycles after power-up. While it slews the charge
holds 3.11 fC, 1.16 of its final 2.68 fC, and it comes within 5 % only from cycle 19, so the last
four of the 18 cycles still spread by 4 % and the bench stopped with "the charge has not settled
in the last cycles". A 72-cycle run showed the charge steady at 2.68 fC from cycle 32 on, so the
circuit settles and the run was too short. A case whose charge still moves in its last cycles is
now run again with twice the cycles, up to twice. At the sign-off corners the first runs settle,
so their decks and shares are unchanged. At ff_hot the power-up ran 36 cycles and the standby exit
48. After the exit the bias returns with a kick in the fourth cycle (2.39 of final), the charge
then runs 0.38, 0.65, 0.91 and 1.06, peaks at 1.16 and comes within 5 % from cycle 26.

ss_cold settles within the first runs, but its comparator is dead for several cycles. After
power-up the shares run 1.11, -0.23, -0.05, -0.02, 0.01, 0.15, 0.73 and 1.04, and after a standby
exit the bias returns with a kick in the fifth cycle (1.58, then 0.83), after which the charge
stays within 2 % of zero for ten cycles before it rises through 0.06 and 0.48 to 1.01 in cycle 18.
The same decks with the feedback node saved (schematic, 5 ps, vctrl 0.829 V, 23 December 2026)
show why. The feedback settles at 0.841 V, and the comparator gives almost no charge while the
feedback is under about 0.75 V. After power-up the feedback starts at 0.855 V, falls to 0.58 V in
the first cycle and climbs back at about 47 mV a cycle. After a standby exit it starts from 0 V,
where the preset has held it, and climbs at 50 to 75 mV a cycle, so it passes 0.75 V only in
cycle 16. This resembles the start of "No charge for the first 22 cycles at ss_hot", which the
four bias units under the integrators took out at the sign-off corners, but at ss_cold the
comparator still needs the feedback near its set point. Which device turns off there was not
traced. The model carries the shares, so
the relock figures at ss_cold include the dead cycles. Starting the feedback at its set point
after a standby exit, in place of at ground, would remove them; that has not been tried.

The stale half-pair clear was taken on the block alone by `python3 -m kuntap.pdcp drop --corner
CORNER --error 100`, which removes P0 at cycle 10 and P8 at cycle 11 from a steady +100 ps error.
On the 6.5 um ramp (21 December, 50 ps step, vctrl 0.85 V) the clear fired once for each
half-pair at every corner, 2.9 to 3.0 ns after the lone edge at tt, 3.1 to 3.2 ns at ss_hot and
2.6 to 2.7 ns at ff_cold, and no window opened for either lone edge. On the 8.5 um ramp (22
December, 5 ps step, vctrl 0.79 V, trim 8) the bench was run at tt, ff_hot and ss_cold, with two
clears at each: 4.1 to 4.2, 2.6 to 2.7 and 6.5 to 6.7 ns after the cycle's edge. At tt the two
cycles gave -1.6 and -0.6 fC (steady +6.4 fC), and the next pair gave +7.9 fC before the block
returned to its steady charge in the cycle after. ss_hot and ff_cold were not run on the new ramp.

The lost pulse in the whole loop is run by `python3 -m kuntap.pdcp loop_drop --corner tt --band 3
--trim 8 --vstart 0.7865 --cycles 28 --drop 14 --maxstep 16.5`, with reference pulse 14 left out
and a largest step of 16.5 ps (the bench's default is 33 ps). vctrl starts at the lock point of
band 3 that the loop bench's probe gives on the V-to-I line (0.7865 V, K_dl 60.2 ns/V). With both
halves of the DR-20 fix in (schematic, 21 December 2026), the stale clear fired in cycles 14 and 15
(and once in cycle 0, at start-up), no comparator window opened in cycles 14 to 16, because pwin
closes on the lone under sample after the long period, and the window generator raised no flag.
vctrl moved by 0.1 mV at most. The error was -1.7 ps over the four pairs before the drop and +7.2
ps at most after it (cycle 17), so it never left 10 ps, and it settled near +4 ps.
On the 8.5 um stale-pair ramp (22 December 2026, the same command) the clear fired in cycles 0,
14 and 15, no window opened in cycles 14 to 16, and no flag rose. The error was -0.2 ps before
the drop and +7.8 ps at most after it (cycle 17), and it settled near +4.4 ps.

The same command on the netlist before the window generator's second under flop, the same day,
raised vunder in cycle 15 and vctrl fell 4.6 mV. The error then reached +234 ps in cycle 17 and was
still +12 ps at the last pair (cycle 26), so it had not come back within 10 ps after twelve cycles.
On the first line bias (K_dl near 95 ns/V) the same fault had given +337 ps. The run without the
flop also raised vunder in cycle 0, from the flops' operating point, and so was still 10 ps from
lock when the pulse was dropped.

At 8.25 ps the run with the fix gave the same flags and windows and +7.0 ps at most after the drop
(1.8 % less), and at the bench's default of 33 ps +7.5 ps (4 % more). The run before the fix gave
+236 ps at 33 ps (1 % more). The runs with the fix took about 7, 10 and 18 minutes at 33, 16.5 and
8.25 ps, with other simulations on the machine.

## Fault: a transfer that moved with the time step

The comparator turns the time between two edges of 50 to 100 ps into charge, and at a largest
step of 33 or 50 ps the place of each edge on the time grid set part of the result. Until 22
December the block runs of the model and the line bench stepped at 50 ps and the loop at 33 ps.
Against 5 ps runs the 50 ps transfer was off by 22 % rms at ff_cold and 11 % at tt, with single
errors off by up to half, its slope was 31 % low at ff_cold and 23 % high at tt, and at 33 and
50 ps the charge did not even fall monotonically with the error at small errors (-12.8 ps gave
more charge than -17.5 ps at ff_cold). A tighter reltol or trtol at 50 ps brought the transfer
back in order but left it 3 to 4 % rms off, and gear was smooth but 20 % off. The one-cycle and
held charges agreed within a few percent, so the block carries little memory from one cycle to
the next at small errors.

The comparator's block runs stepped at a fixed 5 ps (`line.PD_STEP`) until the step control of
the last section replaced it. To show that step converged, the
model's block run (`blocks.pdcp_deck`, errors 0, 25, 50, 100, 250 and 1000 ps of both signs, each
held for three cycles after ten at zero, vctrl 0.79 V) was run on 22 December 2026 from the
schematic at 10 ps with trtol=1, at 5 ps with and without trtol=1, and at 2.5 ps. The table gives
the largest difference of any of the eleven charges from the run at half the step.

| corner | trim | 5 ps against 2.5 ps | 10 ps (trtol=1) against 5 ps | time points at 5 ps | core minutes at 5 ps |
|---|---|---|---|---|---|
| tt | 1 | 0.49 % (0 ps) | 0.34 % | 117 420 | 4.4 |
| tt | 8 | 0.40 % (0 ps) | 0.32 % | 117 420 | 4.4 |
| ss_hot | 1 | 0.37 % (0 ps) | 0.50 % | 117 420 | 4.1 |
| ss_hot | 8 | 0.43 % (0 ps) | 0.44 % | 117 420 | 4.1 |
| ff_cold | 1 | 0.58 % (0 ps) | 4.08 % (+25 ps) | 117 420 | 4.2 |
| ff_cold | 8 | 0.77 % (0 ps) | 3.40 % (+25 ps) | 117 420 | 4.2 |

At 5 ps every charge lies within 0.8 % of the 2.5 ps run, and trtol=1 changes nothing there.
These runs held each error for three cycles; the benches now hold it for two, to keep CI's core
time down, which moves the charges by up to 0.5 % at small errors and about 3 % beyond 100 ps
(line bench comment) and leaves the time step's effect as it is. At
10 ps the small errors at ff_cold, where the edges are fastest, are 3.4 to 4.6 % off, so 10 ps
does not meet the 3 % that we ask of a converged figure. The runs took 2.5, 4.2 and 7.3 core
minutes at 10, 5 and 2.5 ps, with up to ten simulations on the machine. The line bench's longer
sweep (the same errors and 10, 500, 750, 1500 and 2000 ps) was run at 10 and 5 ps at the lock
vctrl of the last CI run. Beyond 250 ps its charges agree within 1.1 %, and the two ±10 ps points,
at 0.1 fC, differ by up to 14 %.

## Step control

The comparator's decks no longer step at a fixed 5 ps. Every deck built by `line.pdcp_deck` (the
line bench's transfer, the model bench's comparator decks, the start-up decks and the offset bench)
starts at 5 ps (`line.PD_STEP`) and lets the truncation-error control of the trap method, at trtol
0.3, take steps of up to 50 ps (`line.PD_MAXSTEP`). The control takes short steps at the edges and
long ones between them. The fixed 5 ps step cost about 7 s of one core a reference cycle, and the
new control costs 2.2 to 2.6 s.

To show that the new control is converged, each deck was run at three controls. The first is the
fixed 5 ps step (largest step 5 ps and no trtol option, the decks as they were), the second is trtol
0.3 with 50 ps, and the third halves the tolerance to trtol 0.15 with 50 ps. The decks came from the
benches' own functions, with only the largest step and the options line changed. These runs are of
the schematic (the netlist of commit 697848a), simulated with ngspice 45 on 23 December 2026, one
thread a run and three runs side by side on an AMD EPYC that other simulations shared, so the core
times carry some spread from the load.

The line bench's transfer was run at the code that the calibration gives at 75 MHz and at the lock
vctrl of that band, the 21 errors from 0 to ±2000 ps. The lock vctrl of ss_hot and ff_cold is the
one of the pump trim table, not a fresh line bench run.

| corner, code, vctrl | control | K_pd (uA) | offset (ps) | latency (ns) | Qsat (fC) | linear range (ps) | least charge beyond saturation | grows to saturation | monotonic | time points | core s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 7, 0.787 V | fixed 5 ps | 42.66 | +5.45 | 1.738 | 13.09 | 100 | 100.0 % | yes | yes | 141 654 | 367 |
| tt, 7, 0.787 V | trtol 0.3 | 42.90 | +5.47 | 1.741 | 13.05 | 100 | 99.7 % | yes | no | 26 686 | 135 |
| tt, 7, 0.787 V | trtol 0.15 | 43.00 | +5.41 | 1.741 | 13.11 | 100 | 100.0 % | yes | yes | 32 072 | 133 |
| ss_hot, 12, 0.789 V | fixed 5 ps | 63.50 | +5.19 | 2.053 | 22.49 | 250 | 100.0 % | yes | yes | 141 654 | 350 |
| ss_hot, 12, 0.789 V | trtol 0.3 | 63.57 | +5.19 | 2.053 | 22.53 | 250 | 100.0 % | yes | yes | 24 812 | 121 |
| ss_hot, 12, 0.789 V | trtol 0.15 | 63.92 | +5.16 | 2.055 | 22.54 | 100 | 100.0 % | yes | yes | 29 783 | 119 |
| ff_cold, 4, 0.808 V | fixed 5 ps | 37.29 | +6.51 | 1.321 | 9.17 | 100 | 99.8 % | yes | no | 141 654 | 364 |
| ff_cold, 4, 0.808 V | trtol 0.3 | 37.42 | +6.54 | 1.321 | 9.13 | 100 | 99.7 % | yes | no | 27 955 | 131 |
| ff_cold, 4, 0.808 V | trtol 0.15 | 37.45 | +6.53 | 1.321 | 9.17 | 100 | 99.6 % | yes | no | 33 696 | 140 |

The start-up decks (`startup.comparator` at trim 8, +100 ps, the lock vctrl) were run at tt and
ss_hot. The shares are each cycle's charge over the settled charge, up to the cycle from which the
charge stays within 5 %, as the model bench reads them. Every case settled in its first run.

| corner, case | control | settled charge (fC) | shares by cycle | time points | core s |
|---|---|---|---|---|---|
| tt, power-up | fixed 5 ps | 4.891 | 1.373 0.717 0.898 0.992 | 50 274 | 164 |
| tt, power-up | trtol 0.3 | 4.872 | 1.382 0.721 0.904 0.991 | 9 017 | 41 |
| tt, power-up | trtol 0.15 | 4.900 | 1.373 0.718 0.898 0.991 | 10 695 | 54 |
| tt, standby exit | fixed 5 ps | 4.894 | 0 0 0 1.606 0.982 1.124 0.747 0.520 0.406 0.345 0.314 0.310 0.350 0.471 0.682 0.890 0.988 | 69 084 | 208 |
| tt, standby exit | trtol 0.3 | 4.886 | 0 0 0 1.612 0.984 1.133 0.747 0.520 0.406 0.343 0.313 0.308 0.351 0.470 0.681 0.891 0.985 | 12 145 | 58 |
| tt, standby exit | trtol 0.15 | 4.902 | 0 0 0 1.606 0.981 1.123 0.749 0.517 0.402 0.345 0.312 0.311 0.347 0.469 0.681 0.887 0.985 | 14 336 | 63 |
| ss_hot, power-up | fixed 5 ps | 4.116 | 2.169 0.600 0.634 0.646 0.648 0.651 0.662 0.688 0.738 0.815 0.899 0.961 | 50 274 | 143 |
| ss_hot, power-up | trtol 0.3 | 4.097 | 2.182 0.604 0.638 0.651 0.648 0.656 0.668 0.689 0.747 0.817 0.899 0.960 | 8 418 | 43 |
| ss_hot, power-up | trtol 0.15 | 4.121 | 2.169 0.600 0.632 0.645 0.645 0.649 0.663 0.689 0.736 0.813 0.898 0.959 | 10 027 | 50 |
| ss_hot, standby exit | fixed 5 ps | 4.122 | 0 0 0 0 1.782 0.643 1.068 1.058 0.938 0.841 0.776 0.735 0.712 0.710 0.733 0.788 0.865 0.937 0.982 | 69 084 | 185 |
| ss_hot, standby exit | trtol 0.3 | 4.113 | 0 0 0 0 1.787 0.645 1.064 1.065 0.938 0.847 0.775 0.741 0.715 0.710 0.734 0.792 0.863 0.936 0.985 | 11 225 | 53 |
| ss_hot, standby exit | trtol 0.15 | 4.128 | 0 0 0 0 1.779 0.649 1.068 1.060 0.940 0.844 0.775 0.737 0.713 0.708 0.732 0.789 0.862 0.935 0.986 | 13 195 | 58 |

The offset bench's deck (`kuntap.pdcp_offset`) at tt, code 7 and 0.79 V gave:

| control | offset_ps | kpd_ua | time points | core s |
|---|---|---|---|---|
| fixed 5 ps | +5.688 | 41.450 | 31 475 | 86 |
| trtol 0.3 | +5.633 | 41.115 | 5 487 | 22 |
| trtol 0.15 | +5.758 | 41.482 | 6 547 | 29 |

The largest changes of trtol 0.3 are below. A charge of the transfer is compared against the larger
of its own size and K_pd times 25 ps, so that the points near zero error are not judged on a few
hundredths of a femtocoulomb. A share is compared against itself, except the shares of the cycles
before the bias returns after a standby exit, which are zero at every control.

| deck | corner | against fixed 5 ps | against trtol 0.15 | time points against fixed 5 ps | core time against fixed 5 ps |
|---|---|---|---|---|---|
| line transfer | tt | charge 1.04 % (+50 ps), K_pd +0.57 % | charge 1.54 % (+10 ps), offset +1.1 % | 0.19 | 0.37 |
| line transfer | ss_hot | charge 1.28 % (+25 ps), K_pd +0.12 % | charge 1.36 % (+25 ps), K_pd -0.53 % | 0.18 | 0.35 |
| line transfer | ff_cold | charge 1.06 % (+10 ps), Qsat -0.48 % | charge 1.02 % (-25 ps), Qsat -0.47 % | 0.20 | 0.36 |
| start-up | tt | share 0.82 % (standby exit), settled charge -0.39 % | share 1.15 % (standby exit), settled charge -0.57 % | 0.18 | 0.27 |
| start-up | ss_hot | share 1.22 % (power-up), settled charge -0.47 % | share 1.52 % (power-up), settled charge -0.58 % | 0.16 | 0.29 |
| offset bench | tt | offset -0.055 ps (-0.97 %), K_pd -0.81 % | offset -0.125 ps (-2.2 %), K_pd -0.88 % | 0.17 | 0.26 |

Every charge, share, settled charge, K_pd, offset, latency, saturated charge and saturation hold at
trtol 0.3 lies within 2.2 % of both the fixed 5 ps run and the trtol 0.15 run, and all but the
offset bench's offset within 1.6 %. The latency moves by 2.5 ps at most and the saturation hold by
0.3 points. By the 3 % rule these figures are converged at trtol 0.3 with 50 ps, with a fifth of the
fixed step's time points and a quarter to a third of its core time. The line bench's worst charge
against the fixed step, 1.28 % at ss_hot, is a little over the 1 % seen on the model bench's deck.
Halving the tolerance costs about a fifth more time points.

Two figures of the transfer that are decided on a bound do not hold, and by the rule the setting is
not converged for them. At ss_hot the linear range is 250 ps at the fixed step and at trtol 0.3 but
100 ps at trtol 0.15, because the +250 ps point lies -9.54, -9.91 and -10.19 % from the K_pd line at
the three controls, against a bound of 10 %. At tt the transfer at trtol 0.3 is not monotonic. There
the charge at -2000 ps (-13.265 fC) is 0.29 % smaller than at -1500 ps (-13.304 fC), while the fixed
step puts it 0.12 % larger (-13.334 against -13.318 fC) and trtol 0.15 also keeps the transfer
monotonic. Both charges move by under 0.6 %, and at ff_cold the transfer is not monotonic at any of
the three controls for the same reason, a saturated charge that is flat to a few tenths of a
percent. Neither figure is a sign-off row. The two rows on the transfer, saturation hold and growth
to saturation, give the same verdict at every control. Whether the linear range and the monotonic
flag should carry a margin, or the setting be tightened, is left open.

The model bench's comparator decks were not run at every corner and trim under all three controls.
Earlier checks covered only tt at trim 8 and ff_cold at trims 0 and 15, against the fixed step, with
every charge within 1 %, and ff_cold at trim 0 against trtol 0.15. Also not run were the line
bench's transfer at the codes that the calibration gives at the other references, the start-up decks
at ff_cold, the offset bench at ss_hot and ff_cold and under mismatch, the crossing corners, the
extracted layout and any run below the fixed 5 ps step.

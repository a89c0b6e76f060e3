# Crossing corners

The sign-off corners pair slow transistors with heat and high passives (ss_hot) and fast
transistors with cold and low passives (ff_cold). The specification's ranges also allow the
crossings, so we ran each block's shortest bench once at four more corners, outside CI. Every
figure here is from the schematic, simulated with ngspice on this machine on 21 to 23 December
2026.

| corner | transistors | resistors | capacitors | supply | temperature |
|---|---|---|---|---|---|
| ss_cold | ss | high | high | 1.71 V | -40 C |
| ff_hot | ff | low | low | 1.71 V | 125 C |
| ss_rc_low | ss | low | low | 1.8 V | 27 C |
| ff_rc_high | ff | high | high | 1.8 V | 27 C |

The headers sit beside the sign-off ones in `benches/corners/` and load the same combined models
of the kit.

The bias, line, window and dead-line runs were made on 21 December on the comparator with the
current-trim window ramp and the MIM loop capacitor. The comparator itself was run again on 22
December, on the RC window at the converged 5 ps step, in its own table below.

## How the runs were made

The benches know only the three sign-off corners (`kuntap.spice.CORNERS`), so a scratch script
outside the tree added the four crossing corners to that table at run time and then called the
benches' own functions. No bench file was changed. Two ngspice ran at a time, with other work on
the machine.

| run | what it does | command or functions |
|---|---|---|
| bias | the kt_bias block deck of ss_hot with the corner's header in place of its include | deck text through `kuntap.spice.run` |
| V-to-I sweep | the kt_vcdl_bias block deck of tt with the corner's header, standby driven at the corner's supply | deck text through `kuntap.spice.run` |
| V-to-I at v_preset | kt_bias with its receiving diodes drives the vctrl pin of kt_vcdl_bias, one cell's starving pmos and nmos on vbp and vbn, drains at vdd/2, operating point | deck text through `kuntap.spice.run` |
| line | v_preset from `line.preset_voltage`, then one band deck of the line bench (`line.line_deck`, five periods) at v_preset and 1.2 V, read by `line.read_delays` | line bench functions |
| window thresholds | the line bench's window sweep | `python3 -m kuntap.window thresholds --corner C` |
| dead line | kt_top from vctrl at 0 V, loop closed, band 3, trim 8, 20 cycles | `python3 -m kuntap.window dead --corner C --vstart 0 --cycles 20` |
| comparator | the line bench's transfer (`line.pdcp_jobs`, `line.pdcp_transfer`) at trims 1 and 8, vctrl held at 0.79 V, 5 ps step, errors out to 2000 ps | line bench functions |

The two `python3 -m` commands above were called through their `main` functions with those
arguments, because the command line refuses a corner that is not in the table.

## Results

| corner | block | figure | value | works | run |
|---|---|---|---|---|---|
| ss_cold | kt_bias | ib_pd | 6.96 uA | yes, off the 10 uA nominal | bias |
| ss_cold | kt_bias | v_preset, source resistance | 0.8117 V, 1.74 kOhm | yes | bias |
| ss_cold | kt_bias | restart after standby (ib_pd within 5 %) | 145 ns | yes, under 300 ns | bias |
| ss_cold | kt_vcdl_bias | starving nmos current at v_preset | 193 uA | yes, off the sign-off corners | V-to-I at v_preset |
| ss_cold | kt_vcdl_bias | starving nmos current at vctrl 0.7, 0.8, 0.9 V | 66, 180, 313 uA | yes | V-to-I sweep |
| ss_cold | kt_delay_line | band 3 D at v_preset | 20.66 ns (1.549 T) | yes, every edge passed | line |
| ss_cold | kt_delay_line | band 3 D at 1.2 V | 8.89 ns (0.667 T) | yes, every edge passed | line |
| ss_cold | kt_delay_line | band 0 D at v_preset | 11.42 ns (0.856 T) | not accepted (below) | model bench |
| ss_cold | kt_delay_line | band 1 D at v_preset | 14.67 ns (1.100 T) | accepted (below) | model bench |
| ss_cold | kt_window_gen | theta_under, theta_over | 0.8905, 1.1415 | yes | window thresholds |
| ss_cold | kt_top | flag and vctrl slope from 0 V | vover, +2.44 mV a cycle | yes | dead line |
| ff_hot | kt_bias | ib_pd | 15.47 uA | yes, off the 10 uA nominal | bias |
| ff_hot | kt_bias | v_preset, source resistance | 0.7845 V, 1.39 kOhm | yes | bias |
| ff_hot | kt_bias | restart after standby (ib_pd within 5 %) | 122 ns | yes, under 300 ns | bias |
| ff_hot | kt_vcdl_bias | starving nmos current at v_preset | 368 uA | yes, off the sign-off corners | V-to-I at v_preset |
| ff_hot | kt_vcdl_bias | starving nmos current at vctrl 0.7, 0.8, 0.9 V | 254, 393, 536 uA | yes | V-to-I sweep |
| ff_hot | kt_delay_line | band 3 D at v_preset | 8.61 ns (0.646 T) | yes, every edge passed | line |
| ff_hot | kt_delay_line | band 3 D at 1.2 V | 5.92 ns (0.444 T) | yes, every edge passed | line |
| ff_hot | kt_delay_line | band 6 D at v_preset | 11.80 ns (0.885 T) | not accepted | line |
| ff_hot | kt_delay_line | band 7 D at v_preset | 12.84 ns (0.963 T) | accepted | line |
| ff_hot | kt_window_gen | theta_under, theta_over | 0.8905, 1.1430 | yes | window thresholds |
| ff_hot | kt_top | flag and vctrl slope from 0 V | vover, +6.89 mV a cycle | yes | dead line |
| ss_rc_low | kt_bias | ib_pd | 14.13 uA | yes, off the 10 uA nominal | bias |
| ss_rc_low | kt_bias | v_preset, source resistance | 0.8432 V, 1.28 kOhm | yes | bias |
| ss_rc_low | kt_bias | restart after standby (ib_pd within 5 %) | 123 ns | yes, under 300 ns | bias |
| ss_rc_low | kt_vcdl_bias | starving nmos current at v_preset | 360 uA | yes, off the sign-off corners | V-to-I at v_preset |
| ss_rc_low | kt_vcdl_bias | starving nmos current at vctrl 0.7, 0.8, 0.9 V | 142, 290, 453 uA | yes | V-to-I sweep |
| ss_rc_low | kt_delay_line | band 3 D at v_preset | 9.80 ns (0.735 T) | yes, every edge passed | line |
| ss_rc_low | kt_delay_line | band 3 D at 1.2 V | 6.19 ns (0.464 T) | yes, every edge passed | line |
| ss_rc_low | kt_delay_line | band 5 D at v_preset | 12.26 ns (0.919 T) | accepted | line |
| ss_rc_low | kt_delay_line | band 6 D at v_preset | 13.53 ns (1.014 T) | accepted | line |
| ss_rc_low | kt_window_gen | theta_under, theta_over | 0.8905, 1.1430 | yes | window thresholds |
| ss_rc_low | kt_top | flag and vctrl slope from 0 V | vover, +6.30 mV a cycle | yes | dead line |
| ff_rc_high | kt_bias | ib_pd | 7.78 uA | yes, off the 10 uA nominal | bias |
| ff_rc_high | kt_bias | v_preset, source resistance | 0.7557 V, 1.81 kOhm | yes | bias |
| ff_rc_high | kt_bias | restart after standby (ib_pd within 5 %) | 137 ns | yes, under 300 ns | bias |
| ff_rc_high | kt_vcdl_bias | starving nmos current at v_preset | 212 uA | yes, off the sign-off corners | V-to-I at v_preset |
| ff_rc_high | kt_vcdl_bias | starving nmos current at vctrl 0.7, 0.8, 0.9 V | 147, 266, 393 uA | yes | V-to-I sweep |
| ff_rc_high | kt_delay_line | band 3 D at v_preset | 16.64 ns (1.248 T) | yes, every edge passed | line |
| ff_rc_high | kt_delay_line | band 3 D at 1.2 V | 6.67 ns (0.501 T) | yes, every edge passed | line |
| ff_rc_high | kt_delay_line | band 1 D at v_preset | 11.64 ns (0.873 T) | not accepted | line |
| ff_rc_high | kt_delay_line | band 2 D at v_preset | 14.13 ns (1.060 T) | accepted | line |
| ff_rc_high | kt_window_gen | theta_under, theta_over | 0.8905, 1.1430 | yes | window thresholds |
| ff_rc_high | kt_top | flag and vctrl slope from 0 V | vover, +2.81 mV a cycle | yes | dead line |

For comparison, the same V-to-I deck at the sign-off corners gives a starving nmos current at
v_preset of 269, 287 and 259 uA at tt, ss_hot and ff_cold, with v_preset at 0.7936, 0.7832 and
0.8048 V. The bias note gives ib_pd there as 10.1, 10.9 and 9.9 uA.

### The bias current follows the resistors

The beta multiplier's current falls as its resistor rises and rises with temperature. At
ss_hot and ff_cold the two effects cancel, which is why ib_pd and the starving current at v_preset
hardly move over the sign-off corners. At the crossings they add: ib_pd reads 6.96 uA with high
resistors at -40 C and 15.47 uA with low resistors at 125 C, and at 27 C the resistor corner
alone moves it to 7.78 and 14.13 uA. The replica in kt_bias is fed from the same current, so
v_preset still tracks the V-to-I stage, but at a current that has moved with ib_pd. The starving
current at v_preset therefore spreads from 193 to 368 uA (0.72 to 1.37 of tt), where the sign-off
corners hold it within 7 % of tt.

The line follows. Band 3 at v_preset reads from 0.65 T (ff_hot) to 1.55 T (ss_cold), against
about 0.97 T at tt, so band search must reach further along the band code. At ff_hot only band 7,
the last code, is accepted, and band 6 misses the lower threshold by 0.006 T. At ss_rc_low
bands 5 and 6 are accepted, and at ff_rc_high band 2. K_pd at trim 8 moves from 31.2 uA
(ss_rc_low) to 64.1 uA (ss_cold), and is lowest at the two corners with the largest ib_pd.

### Band 0 and 1 at ss_cold

The band decks of 21 December read band 0 and band 1 at v_preset as 24.75 and 27.89 ns, longer
than band 3, and could not tell whether the first edge had been lost in the empty line. The
model bench's line decks of 23 December follow each edge through mon2, mon4 and mon6 and give
every point the time it needs (the line note, "Read edges that outran the schedule at ss_cold").
They read 11.42 ns for band 0 and 14.67 ns for band 1 at v_preset, close to the 11.4 and 14.6 ns
that the lost-edge reading gave, so the first edge had been lost. Every band passes every edge at
v_preset at ss_cold, from 11.42 ns (band 0) to 33.29 ns (band 7). At 75 MHz band search takes
band 1 (1.100 T), and at 87.5 MHz band 0 (0.999 T).

### The comparator

The comparator's transfer at the crossings, 22 December 2026, schematic, 5 ps step, vctrl 0.79 V.
Qsat is the smaller of the charges at ±2000 ps, and the least charge beyond saturation is taken
as in the line bench (`pdcp_saturation_hold`).

| corner | trim | K_pd | offset | Qsat (over K_pd) | latency | least charge beyond saturation | grows to saturation | charge at -2000, -1000, +1000, +2000 ps |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 1 | 44.5 uA | +3.0 ps | 13.60 fC (306 ps) | 2.11 ns | 100 % | yes | -13.60, -13.24, +13.46, +13.77 fC |
| ss_cold | 8 | 64.1 uA | +1.6 ps | 22.57 fC (352 ps) | 2.33 ns | 100 % | yes | -22.57, -21.84, +23.22, +23.82 fC |
| ff_hot | 1 | 28.6 uA | +19.7 ps | 6.30 fC (220 ps) | 1.20 ns | 98.9 % | yes | -6.97, -6.92, +6.27, +6.30 fC |
| ff_hot | 8 | 45.7 uA | +12.2 ps | 10.87 fC (238 ps) | 1.29 ns | 98.7 % | yes | -11.02, -10.91, +10.71, +10.87 fC |
| ss_rc_low | 1 | 24.6 uA | +7.0 ps | 6.02 fC (244 ps) | 1.46 ns | 100 % | yes | -6.02, -5.50, +5.80, +6.41 fC |
| ss_rc_low | 8 | 31.2 uA | -0.2 ps | 7.19 fC (230 ps) | 1.47 ns | 100 % | yes | -7.19, -6.52, +7.46, +8.27 fC |
| ff_rc_high | 1 | 40.6 uA | +9.4 ps | 15.95 fC (393 ps) | 1.50 ns | 100 % | yes | -16.14, -15.67, +15.42, +15.95 fC |
| ff_rc_high | 8 | 57.3 uA | +6.6 ps | 23.95 fC (418 ps) | 1.64 ns | 100 % | yes | -23.95, -23.18, +23.16, +23.98 fC |

The first run of the day, on the stale half-pair ramp of 6.5 um, found the charge at ff_hot
falling to -0.36 fC at ±1500 and ±2000 ps, and at ss_rc_low to -0.2 fC at ±2000 ps, against 6 to
11 fC at 1000 ps. The stale-pair clear, a starved ramp on the bias current, fired before the
later edge arrived: the drop bench (`pdcp.block_drop` at +100 ps) put it 1.9 to 2.0 ns after a
lone edge at ff_hot and 2.35 to 2.47 ns at ss_rc_low, where ib_pd is about 1.5 times that of tt,
so every pair with a larger error was cleared as stale and gave no charge. The window generator
flags only beyond 1.48 ns early and 1.9 ns late at 75 MHz, so this left a dead zone inside the
window. The ramp's MIM is now 8.5 um square, which puts the clear at 2.6 to 2.7 ns after a lone edge
at ff_hot, 4.1 to 4.2 ns at tt and 6.5 to 6.7 ns at ss_cold (drop bench, 22 December), above the
2.3 ns of T/7 at 62.5 MHz and within the 11.4 ns period at 87.5 MHz. The ff_hot and ss_rc_low
rows above are on that ramp. The ss_cold and ff_rc_high rows were run on the 6.5 um ramp, whose
clear came after 4.5 ns at ss_cold and later than at tt at ff_rc_high, so no pair of their sweeps
was cleared.

The charge now grows out to 2000 ps and holds above 98 % of its saturated value at every
crossing and both codes of the trim table. K_pd spreads from 24.6 to 64.1 uA, lowest at the two
corners with the largest ib_pd. The ff_hot offset (+12.2 ps at trim 8, +19.7 ps at trim 1) is
over the 10 ps that the sign-off corners hold. The latency is over 1.5 ns at ss_cold and at
ff_rc_high with trim 8, as it is at tt and ss_hot (the comparator note keeps that item open).

### What works everywhere

kt_bias restarts in 122 to 145 ns, and v_preset comes from 1.3 to 1.8 kOhm. Band 3 passes every
edge at v_preset and at 1.2 V. The window thresholds read 0.8905 and 1.1415 to 1.1430, the same
as at the sign-off corners. From vctrl at 0 V with no edge through the line, kt_top shows vover
in every cycle read (the third on), and vctrl rises by 2.4 to 6.9 mV a cycle, faster where ib_win is larger.

### The calibration

The model bench was run once at each crossing (schematic, `python3 -m kuntap.model_bench --corner
C --crossing`, with other benches on the machine): ff_rc_high and ss_rc_low on the netlist of
commit 491a00d on 22 December 2026, ss_cold on commit d317656 and ff_hot on commit d1bb0b2 on
23 December. It measures every block that the model reads at the crossing, then runs the
controller's sequence, calibration included, at 62.5, 75 and 87.5 MHz. A crossing has no
comparator latency of its own in the rail bench, so it takes that of the sign-off corner with the
same transistors (ss_hot or ff_cold). The ss_cold run was read again with `--reuse-runs` on commit
e904c6c and gave the same figures. Both runs were read again with `--reuse-runs` on commit
72a8395, whose model bench keeps a late line point under the retry reach as a lower bound,
and gave the same figures.

| corner | reference | band | count | trim | loop factor | bandwidth |
|---|---|---|---|---|---|---|
| ff_rc_high | 62.5 MHz | 3 | 60 | 8 | 0.234 | 2.66 MHz |
| ff_rc_high | 75 MHz | 2 | 73 | 10 | 0.234 | 3.20 MHz |
| ff_rc_high | 87.5 MHz | 1 | 82 | 12 | 0.232 | 3.70 MHz |
| ss_rc_low | 62.5 MHz | 7 | 35 | 1 | 0.071 | 0.73 MHz |
| ss_rc_low | 75 MHz | 5 | 42 | 3 | 0.066 | 0.82 MHz |
| ss_rc_low | 87.5 MHz | 4 | 52 | 7 | 0.063 | 0.90 MHz |
| ff_hot | 62.5 MHz | 7 | 33 | 1 | 0.100 | 1.05 MHz |
| ff_hot | 75 MHz | 7 | 57 | 8 | 0.113 | 1.44 MHz |
| ff_hot | 87.5 MHz | 5 | 62 | 8 | 0.103 | 1.51 MHz |
| ss_cold | 62.5 MHz | 2 | 64 | 9 | 0.339 | 4.17 MHz |
| ss_cold | 75 MHz | 1 | 75 | 10 | 0.323 | 4.72 MHz |
| ss_cold | 87.5 MHz | 0 | 79 | 11 | 0.346 | 6.00 MHz |

ff_rc_high holds the loop factor in range. ss_rc_low misses by a factor of about three: its bias
current is 1.4 times that of tt, so I_cal is too, and the count reads short, while K_pd at code 8
is 0.54 of that at tt (25.6 against 47.2 uA). The window there is still 0.91 of tt's. The loss
is in the comparator: its pulse-control feedback sits at its floor, the integrators peak high and
the comparators leave saturation in the window (comparator notes, "Calibration current"). The
table then takes a low code where the loop needs a high one. The relock there reads 2.85 us at
75 MHz, over 2 us. Three calibration sources were tried against this (the same notes), and none
holds K_pd over I_cal within 15 % of tt at every crossing, so the point stays open in
signoff/pending.

ff_hot and ss_cold miss the range of 0.15 to 0.25 on either side, for the same reason. I_cal
follows ib_pd: 0.818 uA at ff_hot and 0.362 uA at ss_cold against 0.543 uA at tt. At ff_hot the
count reads short and the table takes trim 1 to 8, which gives a = 0.100 to 0.113 and a
bandwidth of 1.05 MHz at 62.5 MHz, under the 1.5 MHz of the project's rows. At ss_cold the count
reads long and the table takes trim 9 to 11, while K_pd at code 8 is 51.1 uA (34.3 uA at ff_hot),
so a reaches 0.323 to 0.346 and the bandwidth 6.00 MHz at 87.5 MHz, over 4.5 MHz. The model then
overshoots by 1.9 to 3.2 % after the period step at ss_cold, where the sign-off corners show
none. The relock from standby reads 1.88 and 1.84 us at 75 and 62.5 MHz at ff_hot (1.12 and
1.38 us at ss_cold), and the cold lock 5.11 us at ff_hot and 3.95 us at ss_cold.

Both runs had stopped before the fixes of 23 December. At ff_hot the comparator's start-up run
read a charge that was still falling in its last cycles, because the pulse-control feedback
starts from 0.24 V there and needs about 30 cycles (the comparator note). The start-up bench now
runs such a case again over twice the cycles. At ss_cold the line decks were too short for the
slow line, and the model bench now runs late points again with a longer bound.

## Preset start at the ends of the reference range

The design review's DR-35 asks for the whole transistor loop from a preset start at the two
points where the crossings push the line furthest: 62.5 MHz at ff_hot, where no band is accepted
at v_preset and the controller keeps the end band, and 87.5 MHz at ss_cold. The loop bench runs
kt_top from vctrl at 0 V with the preset closed and the pump off for 0.4 us, then releases both,
for 70 reference cycles at a largest step of 16.5 ps. It takes the band that band search gives on
the run's own line at v_preset, which must agree with the controller's sequence on the model, and
the trim of that sequence's calibration on the crossing's parameter set (the calibration above).
Both runs were made on 23 December 2026 (schematic, KUNTAP_WORKERS=2, one after the other,
beside other benches on the machine):

```
python3 -m kuntap.loop --corner ss_cold --reference 87.5e6 --preset-start --cycles 70 --parameters build/run/model/ss_cold/parameters.json
python3 -m kuntap.loop --corner ff_hot --reference 62.5e6 --preset-start --cycles 70 --parameters build/run/model/ff_hot/parameters.json
```

The ss_cold run was made on commit 9a0e04d and the ff_hot run on commit e904c6c.

| figure | ss_cold, 87.5 MHz | ff_hot, 62.5 MHz |
|---|---|---|
| model's cold start: band, count, trim | 0, 79, 11 | 7, 33, 1 |
| model's loop factor, bandwidth | 0.346, 6.00 MHz | 0.100, 1.05 MHz |
| band of the run's own line probe | 0 | 7 |
| v_preset, band delay there | 0.8115 V, 11.432 ns (1.000 T) | 0.7844 V, 12.862 ns (0.804 T) |
| pump released in cycle | 34 | 24 |
| first compared pair with the pump on | cycle 35, +176.1 ps | cycle 31, -802.3 ps |
| locked (wander under 5 ps over 16 pairs) | yes, from cycle 59 | no |
| lock_error_ps, lock_wander_ps (last 16 pairs) | 2.03, 0.19 | -193.25, 223.64 |
| release to within 10 ps for good | 84 ns (7.3 cycles), cycle 42 | not reached in the 44 cycles after it (settles near +16 ps, see below) |
| vctrl at the end, model's lock vctrl | 0.8124 V, 0.8113 V | 0.7196 V, 0.7161 V |
| run time | 22.6 core-minutes (18.2 s a cycle) | 33.1 core-minutes (28.0 s a cycle) |

**ss_cold at 87.5 MHz locks.** While the preset holds, vctrl climbs from 0 V to 0.8098 V. The
line is slower than the window up to cycle 24 (vover), pwin rises in cycle 23, and the first pair
is compared in cycle 24 at +851 ps with the pump still off. The error falls with vctrl to
+176.1 ps in the first cycle after the release, the comparator then takes 28, 64, 53 and 29 ps
off in four cycles, and the error swings through zero to -10.7 ps in cycle 41. From cycle 42 it
stays within 10 ps, and it settles at +2.0 ps with 0.2 ps of wander. No flag is set after the
release. The loop factor of the model's cold start, 0.346, is over the 0.25 of the project's
rows. The swing to -10.7 ps is 6 % of the error at the release; the model overshoots by 3.2 %
after its period step at 87.5 MHz.

| cycle | error | vunder | vover | pwin | vctrl |
|---|---|---|---|---|---|
| 20 | - | 0 | 1 | 0 | 0.7948 V |
| 21 | - | 0 | 1 | 0 | 0.7976 V |
| 22 | - | 0 | 1 | 0 | 0.7999 V |
| 23 | - | 0 | 1 | 1 | 0.8018 V |
| 24 | 851.4 ps | 0 | 1 | 1 | 0.8033 V |
| 25 | 716.2 ps | 0 | 0 | 1 | 0.8046 V |
| 26 | 605.7 ps | 0 | 0 | 1 | 0.8057 V |
| 27 | 516.1 ps | 0 | 0 | 1 | 0.8066 V |
| 28 | 442.4 ps | 0 | 0 | 1 | 0.8074 V |
| 29 | 381.2 ps | 0 | 0 | 1 | 0.8080 V |
| 30 | 330.1 ps | 0 | 0 | 1 | 0.8085 V |
| 31 | 288.1 ps | 0 | 0 | 1 | 0.8090 V |
| 32 | 252.0 ps | 0 | 0 | 1 | 0.8094 V |
| 33 | 221.8 ps | 0 | 0 | 1 | 0.8097 V |
| 34 | 197.0 ps | 0 | 0 | 1 | 0.8098 V |
| 35 | 176.1 ps | 0 | 0 | 1 | 0.8112 V |
| 36 | 148.2 ps | 0 | 0 | 1 | 0.8121 V |
| 37 | 84.0 ps | 0 | 0 | 1 | 0.8125 V |
| 38 | 30.9 ps | 0 | 0 | 1 | 0.8126 V |
| 39 | 1.7 ps | 0 | 0 | 1 | 0.8126 V |
| 40 | -8.9 ps | 0 | 0 | 1 | 0.8126 V |
| 41 | -10.7 ps | 0 | 0 | 1 | 0.8125 V |
| 42 | -8.8 ps | 0 | 0 | 1 | 0.8125 V |
| 43 | -5.6 ps | 0 | 0 | 1 | 0.8124 V |
| 44 | -2.8 ps | 0 | 0 | 1 | 0.8124 V |
| 45 | -0.9 ps | 0 | 0 | 1 | 0.8124 V |
| 46 | 0.5 ps | 0 | 0 | 1 | 0.8124 V |
| ... | | | | | |
| 60 | 2.0 ps | 0 | 0 | 1 | 0.8124 V |
| 61 | 2.0 ps | 0 | 0 | 1 | 0.8124 V |
| 62 | 2.1 ps | 0 | 0 | 1 | 0.8124 V |
| 63 | 2.0 ps | 0 | 0 | 1 | 0.8124 V |
| 64 | 2.0 ps | 0 | 0 | 1 | 0.8124 V |
| 65 | 2.1 ps | 0 | 0 | 1 | 0.8124 V |
| 66 | 2.0 ps | 0 | 0 | 1 | 0.8124 V |
| 67 | 2.0 ps | 0 | 0 | 1 | 0.8124 V |
| 68 | 2.0 ps | 0 | 0 | 1 | 0.8124 V |
| 69 | 2.1 ps | 0 | 0 | 1 | 0.8124 V |

**ff_hot at 62.5 MHz does not lock within 70 cycles.** The preset brings vctrl to v_preset,
0.7844 V, where band 7 reads 0.804 T, so vunder is set from cycle 8 (vover in cycles 2 to 7,
while vctrl is still low). After the release the window generator's sink takes vctrl down by
about 10 mV a cycle to 0.7301 V, where vunder clears in cycle 30, and pwin rises. The first
compared pair, in cycle 31, reads -802.3 ps. At trim 1 the comparator's charge is saturated
beyond about 220 ps of K_pd (the comparator table above), so the error shrinks by about 18 ps
a cycle in cycles 33 to 45, and by 11 to 15 ps a cycle in the last ten, which reach -89.8 ps in
cycle 69. No flag is set after cycle 30, so the loop is slewing, not stuck, but it is neither
within 10 ps nor locked at the last pair, 44 cycles after the release. The bench does
not run a preset start longer than 80 cycles, so the settled error and the time to lock were not
measured. The loop factor of the model's cold start there, 0.100, is under the 0.15 of the
project's rows. DR-35's earlier run at trim 8 slewed about 45 ps a cycle and settled about 37
cycles after the release. Trim 1, which the calibration picks from a count of 33, slews at less
than half that rate.

| cycle | error | vunder | vover | pwin | vctrl |
|---|---|---|---|---|---|
| 20 | - | 1 | 0 | 0 | 0.7844 V |
| 21 | - | 1 | 0 | 0 | 0.7844 V |
| 22 | - | 1 | 0 | 0 | 0.7844 V |
| 23 | - | 1 | 0 | 0 | 0.7844 V |
| 24 | - | 1 | 0 | 0 | 0.7841 V |
| 25 | - | 1 | 0 | 0 | 0.7739 V |
| 26 | - | 1 | 0 | 0 | 0.7634 V |
| 27 | - | 1 | 0 | 0 | 0.7530 V |
| 28 | - | 1 | 0 | 0 | 0.7426 V |
| 29 | - | 1 | 0 | 0 | 0.7322 V |
| 30 | - | 1 | 0 | 1 | 0.7301 V |
| 31 | -802.3 ps | 0 | 0 | 1 | 0.7303 V |
| 32 | -702.6 ps | 0 | 0 | 1 | 0.7301 V |
| 33 | -701.2 ps | 0 | 0 | 1 | 0.7298 V |
| 34 | -688.1 ps | 0 | 0 | 1 | 0.7295 V |
| 35 | -672.1 ps | 0 | 0 | 1 | 0.7292 V |
| 36 | -654.8 ps | 0 | 0 | 1 | 0.7289 V |
| ... | | | | | |
| 60 | -211.4 ps | 0 | 0 | 1 | 0.7215 V |
| 61 | -195.9 ps | 0 | 0 | 1 | 0.7212 V |
| 62 | -180.8 ps | 0 | 0 | 1 | 0.7210 V |
| 63 | -166.0 ps | 0 | 0 | 1 | 0.7208 V |
| 64 | -151.7 ps | 0 | 0 | 1 | 0.7206 V |
| 65 | -137.9 ps | 0 | 0 | 1 | 0.7204 V |
| 66 | -124.9 ps | 0 | 0 | 1 | 0.7202 V |
| 67 | -112.6 ps | 0 | 0 | 1 | 0.7200 V |
| 68 | -100.9 ps | 0 | 0 | 1 | 0.7198 V |
| 69 | -89.8 ps | 0 | 0 | 1 | 0.7196 V |

To see where ff_hot settles, one more run started the same loop from where the preset start
ended: `python3 -m kuntap.loop --corner ff_hot --reference 62.5e6 --band 7 --trim 1 --vstart
0.7196 --cycles 60` (23 December 2026, commit 1586ac1, schematic, 31.4 core-minutes). It is not a
preset start, because the whole block, the comparator included, starts from its operating point
with the pump on. The error read -73.6 ps in the first compared pair (cycle 2), -89.2 ps in
cycle 4, crossed zero in cycle 21 and then rose slowly to +16.5 ps in cycle 59, still by about
0.05 ps a cycle. Neither vunder nor vover was set. The wander over 16 pairs first fell under 5 ps
in the pairs ending in cycle 44, and over the last 16 pairs the error averaged +16.09 ps with
0.96 ps of wander, so the loop holds lock there with a static error of about +16 ps, under the
60 ps limit. The bench's own settling rule (settled_cycle) was not met, because the error still
creeps. The comparator's offset at ff_hot and trim 1 is +19.7 ps (the comparator table), close to
that error. How long lock takes from the preset start itself was not run.

## Not run

The crossings were run once each, with the following left out.

- The whole line bench (every band, the range and overlap rows) and the noise estimate at any
  crossing corner.
- The loop bench at any crossing other than the two preset starts above, its two-run form and
  its period steps at any crossing, and the preset start at 75 MHz or at the other end of the
  range at ff_hot and ss_cold.
- The preset start at ff_hot and 62.5 MHz long enough to lock (the bench stops a preset start at
  80 cycles), so the time from release to lock there is not known.
- kt_input_buffer, kt_edge_combiner and kt_output_buffer.
- The comparator's transfer out to 2000 ps at codes other than 1 and 8. The model bench reads
  codes 0, 8 and 15 out to 1000 ps.
- The window generator's standby, preset-recovery and preset-time benches, and the dead-line run
  from vctrl at vdd.
- Any band other than band 3 at a vctrl other than v_preset.
- Mismatch at any crossing.

The stale-pair ramp was lengthened after the comparator runs, and two bench readings were mended
on 23 December (the calibration above). Nothing else was mended: the bias current, the starving
current at v_preset and the calibration current move with the resistor corner, the loop factor
is outside 0.15 to 0.25 at ss_rc_low, ff_hot and ss_cold, the comparator's offset at ff_hot is
over 10 ps, its latency is over 1.5 ns at ss_cold and ff_rc_high, and at ss_cold it gives no
charge for ten cycles after a standby exit.

# Crossing corners

The sign-off corners pair slow transistors with heat and high passives (ss_hot) and fast
transistors with cold and low passives (ff_cold). The specification's ranges also allow the
crossings, so we ran each block's shortest bench once at four more corners, outside CI. Every
figure here is from the schematic, simulated with ngspice on this machine on 21 December 2026.

| corner | transistors | resistors | capacitors | supply | temperature |
|---|---|---|---|---|---|
| ss_cold | ss | high | high | 1.71 V | -40 C |
| ff_hot | ff | low | low | 1.71 V | 125 C |
| ss_rc_low | ss | low | low | 1.8 V | 27 C |
| ff_rc_high | ff | high | high | 1.8 V | 27 C |

The headers sit beside the sign-off ones in `benches/corners/` and load the same combined models
of the kit.

These runs were made on the comparator with the current-trim window ramp and the MIM loop
capacitor. The RC window and the varactor loop capacitor came later the same day, so the
comparator's figures below describe the earlier block and have not been run again.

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
| comparator | the line bench's transfer at trim 8, vctrl held at 0.79 V as in the sign-off corners | `python3 -m kuntap.pdcp transfer --corner C --trim 8 --vctrl 0.79 --workers 1` |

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
| ss_cold | kt_delay_line | band 0 D at v_preset | 24.75 ns (1.856 T) | doubtful reading (below) | line |
| ss_cold | kt_delay_line | band 1 D at v_preset | 27.89 ns (2.092 T) | doubtful reading (below) | line |
| ss_cold | kt_window_gen | theta_under, theta_over | 0.8905, 1.1415 | yes | window thresholds |
| ss_cold | kt_top | flag and vctrl slope from 0 V | vover, +2.44 mV a cycle | yes | dead line |
| ss_cold | kt_pdcp | K_pd, offset | 39.99 uA, +4.54 ps | yes | comparator |
| ss_cold | kt_pdcp | Qsat / K_pd, monotonic | 568 ps, no | yes, flat at saturation | comparator |
| ss_cold | kt_pdcp | latency | 2.587 ns | no, over 1.5 ns | comparator |
| ss_cold | kt_pdcp | charge at -2000, -1000, +1000, +2000 ps | -22.72, -22.77, +22.50, +22.70 fC | yes | comparator |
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
| ff_hot | kt_pdcp | K_pd, offset | 27.31 uA, +16.86 ps | yes | comparator |
| ff_hot | kt_pdcp | Qsat / K_pd, monotonic | 3 ps, no | no, charge collapses at 2 ns | comparator |
| ff_hot | kt_pdcp | latency | 1.323 ns | yes | comparator |
| ff_hot | kt_pdcp | charge at -2000, -1000, +1000, +2000 ps | -0.08, -8.26, +7.51, -0.17 fC | no | comparator |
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
| ss_rc_low | kt_pdcp | K_pd, offset | 24.89 uA, +4.59 ps | yes | comparator |
| ss_rc_low | kt_pdcp | Qsat / K_pd, monotonic | 5 ps, no | no, charge collapses at 2 ns | comparator |
| ss_rc_low | kt_pdcp | latency | 1.540 ns | no, over 1.5 ns | comparator |
| ss_rc_low | kt_pdcp | charge at -2000, -1000, +1000, +2000 ps | -0.11, -6.40, +6.63, -0.11 fC | no | comparator |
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
| ff_rc_high | kt_pdcp | K_pd, offset | 40.96 uA, +7.19 ps | yes | comparator |
| ff_rc_high | kt_pdcp | Qsat / K_pd, monotonic | 478 ps, yes | yes | comparator |
| ff_rc_high | kt_pdcp | latency | 1.851 ns | no, over 1.5 ns | comparator |
| ff_rc_high | kt_pdcp | charge at -2000, -1000, +1000, +2000 ps | -19.82, -18.71, +18.27, +19.57 fC | yes | comparator |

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
bands 5 and 6 are accepted, and at ff_rc_high band 2. K_pd at trim 8 moves from 24.9 uA
(ss_rc_low) to 41.0 uA (ff_rc_high), and is lowest at the two corners with the largest ib_pd.

### Band 0 and 1 at ss_cold

The line bench's reader pairs edges by count. At ss_cold the band 0 and band 1 decks at v_preset
let only three edges out of cell 8, the first at 28.35 and 31.21 ns, and the reader gives D = 24.75 and
27.89 ns, longer than band 3 (20.66 ns) although those bands carry less load. If the first edge
was lost in the empty line, as the line note describes at ff_cold, the same edges give 11.4 ns
(0.86 T) for band 0 and 14.6 ns (1.09 T) for band 1, and band 1 would be accepted. The decks
cannot tell the two readings apart, so whether band search finds a band at ss_cold is open. A
band deck with warm-up edges or a mid-line monitor, as that note proposes, would settle it.

### The comparator at low passives

At ff_hot and ss_rc_low, the two corners with low resistors and capacitors and a large ib_pd, the
comparator's charge a cycle falls to about 0.1 fC at both -2000 and +2000 ps, against 6 to 8 fC
at 1000 ps. The transfer keeps its sign up to 1000 ps, and the window generator flags errors
beyond about -1.5 ns and +1.9 ns at 75 MHz, but where between 1000 and 2000 ps the charge falls
was not run, so a dead zone inside the window is not ruled out. At ss_cold the transfer is flat in
saturation (0.05 fC between -1000 and -2000 ps), which the bench counts as not monotonic. The
latency is over 1.5 ns at three of the four corners, as it is at the sign-off corners (the
comparator note keeps that item open). The ff_hot offset of +16.9 ps is close to the +16.7 ps that the comparator note gives at ss_hot and trim 8.

### What works everywhere

kt_bias restarts in 122 to 145 ns, and v_preset comes from 1.3 to 1.8 kOhm. Band 3 passes every
edge at v_preset and at 1.2 V. The window thresholds read 0.8905 and 1.1415 to 1.1430, the same
as at the sign-off corners. From vctrl at 0 V with no edge through the line, kt_top shows vover
in every cycle read (the third on), and vctrl rises by 2.4 to 6.9 mV a cycle, faster where ib_win is larger.

## Not run

The crossings were run once each, with the following left out.

- The whole line bench (every band, the range and overlap rows), the model bench, the noise
  estimate and the loop bench at any crossing corner.
- kt_input_buffer, kt_edge_combiner and kt_output_buffer.
- The comparator at other trim codes, at the lock vctrl of each crossing, and between 1000 and
  2000 ps of error.
- The window generator's standby, preset-recovery and preset-time benches, and the dead-line run
  from vctrl at vdd.
- Band decks other than band 3 and the two bands nearest one period at each corner, and any band
  at a vctrl other than v_preset and 1.2 V.
- Mismatch at any crossing.

Nothing was mended. The misses above stand as found: the bias current and the starving current at
v_preset move with the resistor corner, the comparator's charge collapses at 2000 ps at ff_hot
and ss_rc_low, its latency is over 1.5 ns at ss_cold, ss_rc_low and ff_rc_high, and the band
reading at ss_cold is open.

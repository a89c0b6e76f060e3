# Loop factor over the corners

The loop factor is a = K_pd K_dl / C_loop at the lock point, and the architecture asks for 0.15 to
0.25 at every corner and at 62.5, 75 and 87.5 MHz. The loop capacitor is one cap_mim_m3_1, and the
pump trim is set by a calibration that the controller runs on the first lock (last sections). On
the committed parameter sets it holds a within 0.161 to 0.231 at the nine points of three corners
by three references, where a single code gives 0.096 to 0.406.

The sections below keep the history. The first comparator and a MIM loop capacitor moved a by 2.3
between tt and ss_hot in band 3, so no table by band could serve both. For a while we took the
corner spread out in two places: the loop capacitor was a thin-oxide varactor instead of a MIM, and
the comparator's window became an RC time of poly and small MIMs instead of a ramp on the beta
multiplier's current. Both move with the corner in the direction that makes up for the line and the
comparator, and together they brought the tt to ss_hot ratio to 1.47. The specification names a
single cap_mim_m3_1, and the varactor's capacitance moves with vctrl, so the loop capacitor is a MIM
again. The RC window stays.

## Where the spread came from

All figures in this section are from the schematic, simulated on 21 December 2026 before the changes
below, at trim 8, with K_pd at 0.79 V (0.808 V at ff_cold) and K_dl and C_loop at the lock vctrl of
each corner.

| figure | tt | ss_hot | ff_cold | ratio tt / ss_hot |
|---|---|---|---|---|
| K_dl at lock (band 3, 3, 4) | 57.5 ns/V | 38.8 ns/V | 68.9 ns/V | 1.48 |
| K_pd at trim 8 | 36.5 uA | 25.8 uA | 59.8 uA | 1.41 |
| C_loop (MIM and wire) | 16.1 pF | 18.0 pF | 14.3 pF | 0.90 |
| a | 0.130 | 0.056 | 0.288 | 2.34 |

K_dl is about D_s G / I, where D_s is the part of the delay that follows the starving current I and
G = 1/(R + 1/g_m) is the slope of the V-to-I stage with R its degeneration. At ss_hot the high_po
resistor is 19 % higher and the line's fixed delay is a larger part of the period, so both D_s and G
fall. The starving current at lock hardly moves: the stage draws 51 uA at tt and 57 uA at ss_hot
(two thirds of kt_vcdl_bias's supply current at the lock vctrl), while the beta multiplier that
biases the comparator gives 10.1 and 10.9 uA. A pump current mirrored from the stage would therefore
have changed the ratio by about 3 %, so we did not build it.

K_pd per unit of bias falls by 1.53 from tt to ss_hot. A run of kt_pdcp at a steady +50 ps (trim 8,
the line bench's comparator deck) shows three causes.

| at +50 ps, trim 8 | tt | ss_hot |
|---|---|---|
| reset delay (width of P8') | 1.056 ns | 1.287 ns |
| IntU - IntD when the window opens | 35.9 mV | 29.5 mV |
| comparator g_m at the set current (operating point of one unit) | 90.8 uS | 77.2 uS |
| window | 561 ps | 594 ps |
| mirror_up before the window, lowest in it | 1.04 V, 0.60 V | 1.13 V, 0.62 V |

The reset delay stretches by 22 % at ss_hot (18 % from the later edge to the end of its ramp, 32 %
in the gates after it), so the integrator slope that the replica sets, V_peak / T_rd, falls by 14 %
even though V_peak is higher. The comparator's g_m falls by 15 % although its bias rises by 8 %,
because the mobility falls at 125 C and the beta multiplier's current follows 1/R. The window was a
ramp on a mirror of the same beta multiplier and grew by only 6 %. The mirror headroom is not the
cause: the pump mirror gates stay above 0.6 V and the comparator drains at about 0.39 V or more, and
the transfer stays linear to +-50 ps.

## Attempts

Each row below is a change to the schematic, measured with the line bench's comparator deck
(kuntap.line.pdcp_deck, the first part of its sweep: 0, +-10, +-25, +-50 and +-100 ps) at the vctrl
of the table, the line gain from kuntap.line.line_delays at the lock vctrl +-20 mV, and C_loop as
the small-signal capacitance at the lock vctrl from an AC run, with the 60 fF wire.

| attempt | change | a at tt | a at ss_hot | a at ff_cold | note |
|---|---|---|---|---|---|
| 0 | none (MIM, current-ramp window, mirrors 2:2) | 0.130 | 0.056 | 0.288 | trim 8 |
| 1 | 20 varactor units for the MIM | 0.129 | 0.066 | 0.238 | trim 8 |
| 2 | as 1, RC window, mirrors 2:4 | 0.213 | 0.147 | | trim 8; latency at ss_hot 2.16 ns |
| 3 | as 2, mirrors 1:2, 17 varactor units | 0.237 | 0.161 | 0.229 | trim 8, 8, 1 |

**Varactor loop capacitor.** A MIM is 12 % larger at ss_hot and 11 % smaller at ff_cold, which is
the wrong way, because K_pd and K_dl are both low at ss_hot. The kit's thin-oxide varactor
(cap_var_lvt) follows the gate oxide instead, 7 % smaller at ss and 6 % larger at ff, and it is
within 3 % from 0.7 to 1.2 V in accumulation. It also takes a fifth of the MIM's area. This alone
changed the ratio from 2.34 to 1.94.

| C_loop at the lock vctrl, 17 units of w=l=10 and the wire | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0.5 V | 12.7 pF | 10.3 pF | 14.2 pF |
| lock vctrl | 13.86 pF | 12.84 pF | 14.71 pF |
| 1.2 V | 14.0 pF | 13.1 pF | 14.7 pF |

Below 0.6 V the varactor leaves accumulation at ss_hot and loses up to a fifth of its capacitance,
so a band that locks there sees a larger loop factor. At 75 MHz every corner locks near 0.79 V.

**RC window.** The window ramp now discharges seven fixed and up to fifteen switched 1 um square
MIMs through a high_po resistor (2.1 kOhm at tt, 2.5 kOhm at ss_hot) and its switch. At ss_hot the
resistor is 19 % higher, the small MIMs are 31 % larger and the switch is weaker, so the ramp takes
1.43 times as long as at tt (581 against 406 ps at trim 8, on the ramp alone), where the old window
was 1.06 times as long. The trim switches capacitance instead of current, one transmission gate per
two units so that every unit follows the ramp, and the ramp goes as 7 + trim (262 to 548 ps at tt
over the codes). K_pd at trim 8 became 0.83 of its old value at tt and 1.11 of it at ss_hot (the 2:4
runs halved, and at ss_hot also a run with the old 2:2 mirrors, 28.5 uA). With the pump mirrors at
2:4 the level rose to 60.4 and 57.4 uA, but the four output gates slowed the mirror and the latency
at ss_hot went from 2.00 to 2.16 ns.

**Mirrors 1:2.** One diode unit into two outputs gives the same gain on three gate units instead of
four. The latency went back to 2.00 ns at ss_hot and fell to 1.65 ns at tt. The ratio of a between
tt and ss_hot is then 1.47, inside the 1.67 that one code allows. The level was set by the number of
varactor units, 17 (13.9 pF at tt), so that trim 8 lands inside the range at both corners, rather
than by a longer window, which would have cost latency at ss_hot.

## Loop factor at the table's trim

Band 3 takes trim 8 and band 4 trim 1. K_pd at the vctrl of the table (0.79 V for tt and ss_hot,
0.808 V for ff_cold), K_dl at the lock vctrl +-20 mV, C_loop at the lock vctrl; schematic, 21
December 2026. The bandwidth is the -3 dB point of a/(z - 1 + a) at 75 MHz.

| corner | band, trim | K_pd | K_dl | C_loop | a before | a now | bandwidth now |
|---|---|---|---|---|---|---|---|
| tt | 3, 8 | 57.1 uA | 57.5 ns/V | 13.86 pF | 0.130 | 0.237 | 3.25 MHz |
| ss_hot | 3, 8 | 53.4 uA | 38.8 ns/V | 12.84 pF | 0.056 | 0.161 | 2.11 MHz |
| ff_cold | 4, 1 | 49.0 uA | 68.9 ns/V | 14.71 pF | 0.288 | 0.229 | 3.13 MHz |

The "before" column uses the old comparator at trim 8 and the MIM (16.1, 18.0 and 14.3 pF with the
wire). Our ff_cold figure of 0.288 is higher than the 0.230 of the model bench, because the
comparator deck here gives 59.8 uA at trim 8 and 0.808 V where the model bench read 47.9 uA. We did
not trace the difference.

Both band-3 corners sit inside 0.15 to 0.25 with one code, tt 0.013 under the top and ss_hot 0.011
over the bottom. Trim 9 gives 0.251 at tt (K_pd 60.6 uA, 6.1 % over trim 8) and trim 7 gives 0.155
at ss_hot (51.4 uA, 3.9 % under), so trim 8 is the code with margin on both sides. At ff_cold trim 0
gives 0.193 and trim 3 gives 0.256.

## Comparator after the changes

kt_pdcp at the netlist of this branch, line bench comparator deck, schematic, 21 December 2026.
Deviation is the larger of the two errors of +-100 ps from the line fitted through the errors up to
+-50 ps. Qsat is the smaller charge at +-2000 ps.

| corner | trim | vctrl | K_pd | offset | deviation at +-100 ps | latency | Qsat / K_pd | monotonic |
|---|---|---|---|---|---|---|---|---|
| tt, before | 8 | 0.79 V | 36.5 uA | +6.7 ps | 24.0 % | 1.78 ns | | |
| ss_hot, before | 8 | 0.79 V | 25.8 uA | +12.8 ps | 19.6 % | 2.00 ns | | |
| ff_cold, before | 8 | 0.808 V | 59.8 uA | +3.7 ps | 5.2 % | 1.53 ns | | |
| tt | 8 | 0.79 V | 57.1 uA | +5.1 ps | 16.0 % | 1.65 ns | 313 ps | no |
| ss_hot | 8 | 0.79 V | 53.4 uA | +6.6 ps | 10.6 % | 2.00 ns | 361 ps | yes |
| tt | 9 | 0.79 V | 60.6 uA | +4.7 ps | 16.7 % | 1.65 ns | | |
| ss_hot | 7 | 0.79 V | 51.4 uA | +6.9 ps | 11.9 % | 1.97 ns | | |
| ff_cold | 8 | 0.808 V | 68.1 uA | +4.8 ps | 4.4 % | 1.33 ns | 249 ps | no |
| ff_cold | 3 | 0.808 V | 54.6 uA | +6.1 ps | 9.3 % | 1.26 ns | 228 ps | no |
| ff_cold | 1 | 0.808 V | 49.0 uA | +6.8 ps | 11.0 % | 1.23 ns | 218 ps | no |
| ff_cold | 0 | 0.808 V | 41.2 uA | +8.2 ps | 5.1 % | 1.23 ns | | |

The offset is lower than before at tt and ss_hot and the transfer is closer to linear at +-100 ps.
The latency is 0.13 ns shorter at tt and unchanged at ss_hot, still over the 1.5 ns of the design.
At ff_cold the offset grows as the trim falls, because the zero-error charge stays near -0.33 fC at
every code. Three results are misses. At ff_cold the saturated charge is 249 ps of K_pd at trim 8
and 218 ps at trim 1, the table's code, under the 250 ps that the architecture asks for, where the
old comparator gave 322 ps at trim 8 (at 0.85 V, in the comparator notes). It falls with the trim,
so the short window at ff_cold costs saturated charge faster than gain, and the single diode unit of
the pump mirror, which carries about 30 uA at saturation by design, may add to it; we did not
separate the two. The transfer is not monotonic at ff_cold, where the charge at +1000 ps is under
that at +500 ps (15.41 against 15.66 fC at trim 8, 9.40 against 9.92 fC at trim 1), nor at tt, where
the charge at +2000 ps is 0.4 % under that at +1000 ps (17.88 against 17.96 fC). At ff_cold the step
from trim 0 to trim 1 raises K_pd by 19 %, over the 10 % allowed for a trim step. The steps from 1
to 3 and from 3 to 8 at ff_cold average 5.6 and 4.5 % a code, and the steps next to trim 8 are 6.1 %
at tt and 3.9 % at ss_hot.

The standby supply current of kt_pdcp (operating point, standby high, trim 8) is 6.0 nA at tt and
114.8 nA at ss_hot, against 6.1 and 115.7 nA before, and its leakage into vctrl is -3.8 and -18.9
pA. The kit's varactor model carries no leakage. The window trim mirror is gone, which by its design
currents (one bias unit and the window current) saves about 22 uA while the block is awake. That
figure was not simulated.

## What the benches follow

The ports of kt_pdcp and kt_top are unchanged. The readers of the netlist now follow the new
blocks: the model bench and the noise estimate take the loop capacitor from kt_top as drawn
(every varactor unit, as a subcircuit) and read its capacitance from near the lock vctrl, the
model scales unmeasured trim codes by the window's capacitance (7 + trim units) and measures the
comparator at the table's codes 1 and 8, the line bench takes the trim and the held vctrl of the
band that band search takes, and the window generator's preset deck carries the varactor units.

## The whole loop at tt and ss_hot

We closed the transistor loop at band 3 and trim 8 from near lock (`python3 -m kuntap.pdcp loop_drop
--band 3 --trim 8 --cycles 30 --drop 29`, with --vstart 0.791 V at tt and 0.795 V at ss_hot,
schematic, 21 December 2026; the pulse left out is the last, after every pair read). Both runs
locked. At tt the error went from -273 ps in cycle 3 to +3 ps in cycle 12 and then held +5.7 ps (0.9
ps standard deviation over cycles 14 to 27) at vctrl 0.7860 V. At ss_hot the start kicked vctrl up
to 0.809 V, the comparator slewed the error from -673 ps at about 43 ps a cycle, and it decayed from
-151 ps in cycle 17 to -5 ps in cycle 27 at vctrl 0.7880 V.

Fitting the sampled loop with cell 0's share (e[k+1] = (1 - 3a/4) e[k] - (a/4) e[k-1] about the
static error) gives a of about 0.26 at tt, over cycles 3 to 12 with the static error held at +5.7
ps, and 0.18 at ss_hot, over cycles 17 to 27 with the static error free (it had not settled). Both
are above the block figures of 0.237 and 0.161, by about the amount that the comparator's gain at
100 ps exceeds its small-error K_pd (16 % at tt, 11 % at ss_hot), and the tt reading sits at the top
of the range. The fits are rough: the tt run has 2 to 3 ps of cycle-to-cycle jitter on errors under
100 ps, and the ss_hot run ended before it settled. The line's earlier notes saw the same excess on
the first comparator (0.15 to 0.19 from the decay against 0.130 from the blocks). One varactor unit
more (18, 14.7 pF at tt) would put the block figures at 0.224 and 0.152 and move the loop readings
down by the same 6 %; we kept 17 because the block figures are what the model and the rows use.

## Back to one MIM

kt_top now holds one cap_mim_m3_1 of 80 by 80 um. The model bench's preset deck reads 12.91 pF at
tt, 14.42 pF at ss_hot and 11.47 pF at ff_cold with the 60 fF wire (the parameter sets of 22
December, `python3 -m kuntap.model --write-parameters`, schematic). The side was chosen so that the
75 MHz loop factor sits inside 0.15 to 0.25 with margin at ss_hot, where the MIM is largest. On
those sets, at the table's codes, the model gives the following.

| reference | tt | ss_hot | ff_cold |
|---|---|---|---|
| 62.5 MHz | band 4, trim 1: a = 0.229, 2.60 MHz | band 4, trim 1: 0.125, 1.34 MHz | band 5, trim 8: 0.516, 7.55 MHz |
| 75 MHz | band 3, trim 8: 0.267, 3.74 MHz | band 3, trim 8: 0.141, 1.82 MHz | band 4, trim 1: 0.266, 3.73 MHz |
| 87.5 MHz | band 3, trim 8: 0.184, 2.84 MHz | band 2, trim 8: 0.119, 1.77 MHz | band 3, trim 8: 0.315, 5.33 MHz |

Every 75 MHz bandwidth is inside 1.5 to 4.5 MHz, but a spreads by 4.3 to 1 over the nine points,
and no table by band can hold it, because ss_hot at 75 MHz and ff_cold at 87.5 MHz share band 3.
The spread comes from three places: the period itself (a is about K_pd S T / C_loop, with S the
line's d ln D / dvctrl at lock), the line's S at the corner (2.8 /V at ss_hot against 5.1 at
ff_cold near D(v_preset) = T), and where the lock point sits in its band.

No table by band can hold that spread, so the trim became a calibration.

## Calibration

Once the loop has locked, the controller stops the pump, turns on I_cal (0.54 uA at tt, 0.59 uA
at ss_hot, 0.53 uA at ff_cold, from fifteen of kt_pdcp's bias units in series) into vctrl, and
counts the cycles N until vunder. N is C_loop ln(1/theta_under) / (S I_cal T), with S = d ln D /
dvctrl, so a N is about K_pd ln(1/theta_under) / I_cal whatever the corner, band or reference.
A table from count to trim code, `rtl/kt_cal_table.memh`, is read by both the controller and the
model; the controller notes give the sequence and its timing.

The pump trim spans 3.4 to 1 of K_pd (the comparator notes): t0 to t2 add 2, 4 and 8 unit MIMs to
thirteen fixed units on the window ramp, and t3 turns on the second output of each pump mirror.
The model scales the comparator curves measured at codes 0, 8 and 15 by a power law in the
window's capacitance, with the gain bit apart, reading the units from kt_pdcp as drawn.

`python3 -m kuntap.calibration --write-table` designs the table from the committed sets. It runs
the controller's sequence on the model at every corner and at eleven references from 62.5 to 87.5
MHz, forms a N for every code, takes the geometric mean over those 33 points, and gives each count
the code whose a at that count lies nearest the geometric middle of 0.15 and 0.25 (0.194) in log.
The table is a design table fixed in the ROM, so it changes only when the sets are measured anew
and it is generated again.

A count of 127 was not enough: at 82.5 MHz ss_hot locks high in band 3, where the line's gain is
low, and the count ran out. The count is therefore eight bits, and the highest count on the
committed sets is 98 at the sign-off references.

On the committed sets of 22 December 2026 (`python3 -m kuntap.calibration`, schematic, commit
491a00d) the controller's sequence gives:

| reference | tt | ss_hot | ff_cold |
|---|---|---|---|
| 62.5 MHz | band 4, count 43, trim 4: a = 0.197, 2.19 MHz | band 4, 66, 9: 0.171, 1.87 MHz | band 5, 34, 1: 0.231, 2.63 MHz |
| 75 MHz | band 3, 55, 7: 0.190, 2.52 MHz | band 3, 84, 12: 0.166, 2.18 MHz | band 4, 44, 4: 0.214, 2.88 MHz |
| 87.5 MHz | band 3, 74, 10: 0.179, 2.75 MHz | band 2, 98, 14: 0.161, 2.46 MHz | band 3, 52, 7: 0.214, 3.36 MHz |

At a single code (8) the same points give 0.096 to 0.406. What remains is the spread of K_pd /
I_cal over the corners, from 0.84 to 1.22 of the geometric mean of a N at the nine points, and the trim's steps of 5 to 12 %.
ss_hot sits low because its K_pd per unit of bias is lowest, and ff_cold high. The calibration
current follows the beta multiplier, while K_pd falls where the comparator's pulse-control
feedback reaches its floor (ss_rc_low) or the RC window is short (ff_hot), so at the crossings
where the resistors and the temperature pull the bias apart the error grows to a = 0.063 to 0.346
(crossing corner notes, and the comparator notes for the three calibration sources tried).

## Not run

The comparator's start, drop and noise benches were not run on the new trim, and no corner was run
with mismatch.
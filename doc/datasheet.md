# kuntap datasheet

kuntap is an 8x multiplying delay-locked clock synthesiser for the receive side of a quad-lane
serial link, on SKY130 (sky130A, 1.8 V). From a 62.5 to 87.5 MHz reference it delivers eight times
the reference, 500 to 700 MHz, to four lanes, and eight phase taps at the reference rate spaced by
an eighth of its period. A line of eight current-starved cells is locked to one reference period.
Each cell fires a pulse half its delay wide, and a NAND tree ORs the eight pulses into the lane
clock, so no divider sets the ratio. The phase comparator is an integrating comparator with a
reduced in-lock error (after Zhuang, Du and Kwasniewski, "Reduced in-lock error DLL-based clock
synthesiser with novel charge pump phase comparator", Electronics Letters), whose pulses never get
narrower than a fixed reset delay, so it has no dead zone.

The IP is an analog macro, kt_top (hand-written SPICE, analog/), and its controller, kt_controller
(SystemVerilog, rtl/), which is clocked by the reference, searches the band, calibrates the pump
trim, watches the lock and handles standby. The loop capacitor is inside the macro.

## Pins of the macro

| pin | direction | meaning |
|---|---|---|
| ref_in | in | reference clock, 62.5 to 87.5 MHz, 40 to 60 % duty; the controller's clock is taken from this pin ahead of the macro's input gate |
| standby | in | power-down: gates the reference, then cuts the line's bias after 69 to 130 ns |
| preset | in | closes the window generator's switch from vctrl to v_preset |
| pump_en | in | lets the phase comparator's pump drive vctrl |
| cal | in | steers the calibration current (about 0.55 uA at tt) into vctrl, with the pump stopped |
| b0, b1, b2 | in | band code (b0 least significant; a higher code is slower) |
| t0 to t3 | in | pump trim code (t0 least significant) |
| lane0 to lane3 | out | 500 to 700 MHz lane clocks, each for one sky130_fd_sc_hd__clkbuf_4 input and 50 fF of route |
| tap0 to tap7 | out | reference-rate phase taps P0 to P7, each for 20 fF |
| vunder, vover | out | window flags: the line is shorter than about 8T/9, or longer than about 8T/7 or dead |
| vdd, vss | supply | 1.8 V, 5 % either way |

Every control is 1.8 V CMOS, active high. The ports of each block are in the block notes
(doc/blocks.md).

## Controller

| port | direction | meaning |
|---|---|---|
| clk | in | the reference, from ref_in |
| rst_n | in | asynchronous reset, released synchronously |
| reg_addr[3:0], reg_wdata[7:0], reg_we, reg_rdata[7:0] | | register port in the reference domain; reads are combinational, a write is taken on the edge after reg_we |
| vunder, vover | in | from the macro, through two-flop synchronisers |
| band[2:0], trim[3:0], preset, pump_en, cal, standby | out | to the macro |
| locked, lock_lost, band_fail | out | status, also in the register block |

| address | name | bits | meaning | reset value |
|---|---|---|---|---|
| 0x0 | control | [0] standby, [1] restart | standby request (held); a restart clears the status and the calibration and goes to preset | 0x00 |
| 0x1 | status | [0] locked, [1] lock_lost, [2] band_fail, [3] cal_fail | live status; writing 1 to bit 1 or bit 3 clears lock_lost or cal_fail | 0x00 |
| 0x2 | codes | [2:0] band, [7:4] trim | codes in use, read only | 0x83 |
| 0x3 | bias_cycles | [7:0] | reference cycles of bias wait | 36 |
| 0x4 | preset_cycles | [7:0] | least reference cycles with the preset closed before a sample | 28 |
| 0x5 | lock_cycles | [7:0] | flag-free cycles in a row that count as lock | 80 |
| 0x6 | lock_limit | [7:0] | lock wait limit in units of 16 cycles | 24 |
| 0x7 | state | [3:0] | sequencer state | 0 |
| 0x8 | cal_count | [7:0] | count of the last calibration, read only | 0 |

Every flop of the controller sits behind a kit clock gate (sky130_fd_sc_hd__dlclkp_1), so that in
standby and between register accesses its flops are not clocked.

## Operation

**Band search.** After reset the controller waits bias_cycles for the bias, then holds vctrl at
v_preset through the preset for preset_cycles and reads the window flags. Two clear samples in a
row accept the band. Two vunder samples step the band up (a longer line) and two vover samples step
it down, each with a fresh preset period. A step that reverses the one before sets band_fail. At
band 7 with vunder, or band 0 with vover, the loop tries to lock over its whole vctrl range before
band_fail is set. Search starts from band 3 after reset and from the kept band after standby or a
loss of lock.

**Trim.** After the first lock the controller stops the pump, raises cal and counts reference
cycles until vunder. The count measures C_loop/K_dl of this chip at its corner and reference, and a
table (rtl/kt_cal_table.memh, which the model reads too) turns it into the pump trim code that
holds the loop factor K_pd·K_dl/C_loop between 0.15 and 0.25. The loop then locks again at that
code. A count that reaches 255 keeps the trim and sets cal_fail.

**Lock and loss of lock.** In lock wait the pump drives vctrl, and lock_cycles flag-free cycles in
a row assert locked. In track, four flagged cycles in a row set lock_lost, and the controller goes
back to preset and band search from the kept band, without calibrating again.

**Standby.** Writing 1 to the standby bit stops the pump and opens the preset, and three reference
periods later the controller raises standby. The macro gates the reference on that edge and cuts
the line's bias only after the edges in flight have left the line, so no starved node is left
mid-rail. Band and trim are kept. Writing 0 goes through bias wait and preset, and band search
accepts the kept band at once when it still fits.

## Figures

Every figure below comes from the clean-clone CI run of commit 692e872 on 24 December 2026
(`.ci/run`, eight cores of an AMD EPYC), unless its source says otherwise. It repeated the run of
a01ca3f to the digit in every figure but the standby current, whose bench then read its copies
later (2.87 uA at a01ca3f). "Schematic" means the
hand-written transistor netlists of analog/, simulated with junction areas and estimated wire
loads. Every bench uses the schematic of each block, kt_pdcp's among them (its drawn layout is
under Open items). "Model" means
the reference-cycle model on parameters that the same run measured from the schematic. The
corners are tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 125 C, resistors and capacitors high) and
ff_cold (ff, 1.89 V, -40 C, low). Rows are at a 75 MHz reference unless they name another.

### Specification

| figure | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| lowest output the loop can acquire | at most 500 MHz | 355.5 MHz | 339.5 MHz | 389.6 MHz | line bench, schematic |
| highest output the loop can acquire | at least 700 MHz | 1198.9 MHz | 1142.9 MHz | 1287.6 MHz | line bench, schematic |
| least overlap of adjacent bands | at least 10 % | 18.2 % | 20.0 % | 24.9 % | line bench, schematic |
| static phase error, P0 to P8, before trim | at most 60 ps | 4.93 ps | 2.78 ps | 6.06 ps | loop bench, schematic |
| static phase error (stretch) | at most 20 ps | 4.93 ps | 2.78 ps | 6.06 ps | loop bench, schematic |
| bandwidth after pump trim | 1.5 to 4.5 MHz | 2.54 MHz | 2.17 MHz | 2.89 MHz | model bench, model |
| overshoot of the step response | none | 0 % | 0 % | 0 % | model bench, model |
| relock from standby to within 100 ps | at most 2 us | 1.28 us | 1.28 us | 1.35 us | model bench, model |
| worst adjacent tap spacing error, twenty mismatch samples | at most 5 % of 1.67 ns | 2.56 % (sample 4) | | | taps bench, schematic |
| deterministic jitter of the lane clock | at most 120 ps pp | 18.5 ps | 19.8 ps | 18.2 ps | loop bench, schematic |
| random jitter, 10 kHz to 37.5 MHz | at most 8 ps rms | 3.61 ps | 3.11 ps | 3.65 ps | model bench, model estimate from .noise and simulated sensitivities |
| power in lock, lanes and taps loaded | at most 20 mW | 4.59 mW | | | loop bench, schematic |
| standby current with the reference running | at most 50 uA | 2.90 uA | | | standby bench, schematic macro and the controller's synthesised netlist |
| cold lock, band search and calibration included (stretch) | at most 40 us | 3.00 us | 3.44 us | 3.28 us | model bench, model |
| lock on transistors | locked | 1 | 1 | 1 | loop bench, model settling and schematic short run |
| settling time constant, model against transistors | within 20 % | 0.5 % | 4.0 % | 7.6 % | loop bench, model and schematic |
| controller bench failures | 0 | 0 | | | logic bench, RTL around the model |
| band search that cannot succeed ends flagged | 1 | 1 | | | logic bench, RTL around the model |
| unknown outputs after reset | 0 | 0 | | | Icarus reset test, RTL |
| setup slack of the routed controller at 87.5 MHz | at least 0 | 1.203 ns | | | flow, slow and fast corners with a 5 % derate |
| hold slack of the routed controller | at least 0 | 0.109 ns | | | flow, slow and fast corners with a 5 % derate |
| route violations | 0 | 0 | | | flow |

Every row of the specification is met with kt_pdcp's schematic. With its drawn layout in place
the loop does not lock at tt, ss_hot or ff_cold, so the drawn block fails the lock, static phase
error and jitter rows (see Open items). With the schematic the two stretch rows are met too. The
static error is under 20 ps by 14 ps at the worst corner, and cold lock takes under a tenth of its
40 us. The controller's slack is timed by the flow at its own slow (ss, 100 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) Liberty corners, so the table gives it once.

### The project's own rows

| figure | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| loop factor at 62.5, 75 and 87.5 MHz | 0.15 to 0.25 | 0.198, 0.191, 0.180 | 0.171, 0.166, 0.161 | 0.231, 0.214, 0.214 | model bench, model |
| bandwidth at 62.5 and 87.5 MHz | 1.5 to 4.5 MHz | 2.21, 2.77 MHz | 1.87, 2.45 MHz | 2.63, 3.38 MHz | model bench, model |
| overshoot at 62.5 and 87.5 MHz | none | 0 % | 0 % | 0 % | model bench, model |
| relock at 62.5 MHz | at most 2 us | 1.36 us | 1.65 us | 1.65 us | model bench, model |
| comparator charge beyond saturation | at least 80 % | 99.8 % | 100.0 % | 99.6 % | line bench, schematic |
| comparator charge grows to saturation | 1 | 1 | 1 | 1 | line bench, schematic |
| committed parameter sets against this run | within 10 % | 0.74 % | 0.83 % | 1.12 % | model bench |
| comparator offset, twenty mismatch samples | at most 60 ps | 139.4 ps (sample 13) | | | comparator mismatch bench, schematic |
| worst offset sample plus the static error | at most 60 ps | 145.5 ps | | | the two rows above |

The comparator's offset under mismatch is the one figure that is missed. Its samples spread
from -92 to +139 ps, mostly from the integrator sources and the pump mirrors, and the redesign of
kt_pdcp for its layout and its matching is the next work on the block. Its nominal offset is 5.2
to 6.6 ps over the corners (line bench, schematic), inside the 10 ps of its own row.

### Area

| part | area | source |
|---|---|---|
| controller, cells | 7,428 um2 (835 cells without fill and tap) | flow, routed |
| controller, core at 30 % utilisation | 21,891 um2 | flow, routed |
| kt_pdcp, first drawing | 22,179 um2 | signoff/pdcp.toml, extracted layout |
| loop capacitor, one cap_mim_m3_1 | 6,400 um2 (80 by 80 um) | schematic |

The rest of the macro is not drawn, so its area is not given.

### Power by block

In lock at 75 MHz, each block of kt_top on its own supply (`make power`, schematic, 24 December
2026, at commit 621a550 with uncommitted changes to other files; doc/notes/power.md). The sum
agrees with the loop bench's total within 0.4 % at every corner.

| block | tt | ss_hot | ff_cold |
|---|---|---|---|
| bias (kt_bias) | 0.268 mW | 0.266 mW | 0.284 mW |
| receiver (kt_input_buffer) | 0.022 mW | 0.021 mW | 0.024 mW |
| line bias, V-to-I stage (kt_vcdl_bias) | 1.490 mW | 1.575 mW | 1.691 mW |
| line with its taps (kt_delay_line) | 1.250 mW | 1.243 mW | 1.398 mW |
| edge combiner | 0.156 mW | 0.147 mW | 0.168 mW |
| lane buffers | 0.813 mW | 0.746 mW | 0.883 mW |
| window generator | 0.143 mW | 0.136 mW | 0.155 mW |
| comparator and pump (kt_pdcp) | 0.460 mW | 0.453 mW | 0.477 mW |
| macro | 4.601 mW | 4.587 mW | 5.079 mW |

The controller's share is small against this. In the standby bench its netlist of kit cells drew
44 and 132 uA over the two reference periods of the standby entry and its register writes (0.08
and 0.24 mW at 1.8 V), and 1.62 uA in standby. The flow's own report gives 1.46 mW at its fast
corner, but with OpenSTA's default switching activity on every net, which ignores the clock
gates, so it overstates a controller whose flops are clocked only while the sequencer works.

### Standby

| figure | value | source |
|---|---|---|
| controller in standby, reference running | 1.62 uA (5 uA budgeted) | standby bench, synthesised netlist |
| macro in standby, worst of four entry phases | 1.28 uA | standby bench, schematic |
| starved nodes left between 0.3 and 1.5 V, four phases | none at 100 ns or 380 ns after entry | standby bench, schematic |
| line bias back after the exit | 66 ns | standby bench, schematic |
| v_preset within 1 % after the exit | 168 ns | standby bench, schematic |

The bench writes bias_cycles = 13 and preset_cycles = 8 to keep its run short. bias_cycles must
cover v_preset's settling, about 170 ns at tt, because the preset starts counting at the end of
the bias wait. The default of 36 cycles (0.41 us at 87.5 MHz) does. After the release the bench
shows the loop closing from -405 ps, falling to -190 ps in seven pairs with every correction of
the right sign. The whole relock is the model's row.

### Open items

signoff/pending lists what is not met, with its figures. For the datasheet these matter:

- The comparator's offset under mismatch (above).
- kt_pdcp's extracted layout: on its first drawing the ramps carry several times their own
  capacitance in wiring and the offset reads 577 ps at tt, so the macro's benches simulate its
  schematic. With the extraction in place of the schematic the loop does not lock at any of the
  three corners.
- At the crossing corners (slow and cold, fast and hot at low supply, resistors against
  transistors) the calibration holds the loop factor only at ff_rc_high (doc/crossing_corners.md).
- The comparator delivers its charge 1.74 ns after the later edge at tt, over the 1.5 ns of its
  design, and some trim steps are over the 10 % of the design.

## Plots

The plots are made outside CI, and each names its run in the README.

![Tuning curves by band](tuning_curves.png)

The lane frequency 8/D of each band against vctrl, schematic (`make curves`, `make plots`, 21
December 2026).

![Lock transient](lock_transient.png)

The whole transistor loop at tt from a preset start, schematic (`python3 -m kuntap.loop --corner
tt --preset-start --cycles 80`, 22 December 2026).

![Phase noise by source](phase_noise.png)

The random-jitter estimate at tt by source, model estimate from the schematic (model bench of 21
December 2026).

![kt_pdcp layout](kt_pdcp_layout.png)

The first drawing of kt_pdcp (`make layout-png`), which passes DRC and LVS but not its offset row
on the extraction.

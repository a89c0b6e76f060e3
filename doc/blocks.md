# kuntap analog blocks

The analog macro is a chain of hand-written SPICE subcircuits, one block a file in analog/. This
page fixes their ports and the figures each one is designed to, so that the blocks fit together.
Port order is the order in the `.subckt` line. Every digital control is 1.8 V CMOS, active high.

## Loop numbers at 75 MHz

| quantity | value |
|---|---|
| reference period T | 13.33 ns (62.5 to 87.5 MHz: 16.0 to 11.43 ns) |
| delay of one cell, P(i) to P(i+1) | T/8 = 1.67 ns (1.43 to 2.0 ns over the reference range) |
| line delay D, P0 to P8 | T in lock |
| vctrl usable range | 0.5 to 1.2 V; raising vctrl shortens the line |
| line gain K_dl, P0 to P8 | 40 to 70 ns/V at the lock point over the corners (V-to-I stage) |
| phase comparator gain K_pd | about 40 uA (charge per cycle = K_pd times the P0-to-P8 error) |
| pump saturated charge | at least K_pd times 250 ps |
| loop capacitor C_loop | 12.9 pF at tt, one sky130_fd_pr__cap_mim_m3_1 of 80 by 80 um in kt_top |
| loop factor a = K_pd K_dl / C_loop | 0.15 to 0.25 |

Sign convention: the error e is the time of the P8 rising edge minus the time of the matching next
P0 rising edge. e > 0 means P8 is late, the line is too long, and the pump must raise vctrl.

## Ports

| block | ports |
|---|---|
| kt_bias | `standby ib_pd ib_win v_preset vdd vss` |
| kt_input_buffer | `ref_in standby ref_buf vdd vss` |
| kt_vcdl_bias | `vctrl standby vbp vbn vdd vss` |
| kt_delay_cell | `in out tap mon pulse_b vbn vbp b0 b1 b2 vdd vss` |
| kt_edge_combiner | `pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 clk600 vdd vss` |
| kt_output_buffer | `clk600 lane0 lane1 lane2 lane3 vdd vss` |
| kt_window_gen | `mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 mon8 mon9 ref vctrl v_preset preset ib_win standby vunder vover pwin vdd vss` |
| kt_pdcp | `mon0 mon8 pwin pump_en cal t0 t1 t2 t3 ib_pd standby vctrl vdd vss` |
| kt_delay_line | `ref_buf vbn vbp b0 b1 b2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 mon8 mon9 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 vdd vss` |
| kt_top | `ref_in standby preset pump_en cal b0 b1 b2 t0 t1 t2 t3 lane0 lane1 lane2 lane3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vunder vover vdd vss` |

## Block targets

kt_bias is a beta multiplier with start-up. It sources 10 uA into ib_pd and into ib_win, each
into the receiving block's own diode-connected NMOS (about 0.6 to 0.8 V at the pin). v_preset is a
voltage from a source of 2 kOhm or less, taken from a replica of the V-to-I stage at the band's
nominal current, so that it tracks the stage over the corners rather than the supply. In standby every current is off and v_preset is pulled to vss, and the block
restarts in under 300 ns.

kt_input_buffer is two inverters from ref_in, gated off in standby (output held low). It drives
cell 0, which acts as the last stage of the receiver, so P0 and P8 come from identical cells.

kt_vcdl_bias is a V-to-I stage: vctrl drives a degenerated NMOS over a kit poly resistor, and its
current is mirrored through a diode-connected PMOS to vbp and through a diode-connected NMOS to
vbn, so the rise and the fall of every cell are starved alike and the starving current is nearly
linear in vctrl. In standby vbp goes to vdd and vbn to vss, but only after an RC delay of 69 to
130 ns over the corners, so that the edges already in the line leave it first. Leaving standby
is not delayed.

kt_delay_cell is two current-starved inverter stages at twice minimum length, lightly starved,
each with a 3-bit binary MIM band load through NMOS switches (b0 least significant; a higher code
is slower). `out` repeats `in` delayed by the cell delay, with restored edges. `pulse_b` is low
for about half the cell delay from each rising edge of `in`, and stays high at falling edges.
Every cell carries the same output loads: the next cell, its own tap buffer driving `tap` (20 fF
outside), and its own monitor buffer driving `mon` with its route stub. The bands must cover about
2.6:1 in delay, and the step from code 0 to code 1 must stay below 1.24.

kt_delay_line holds ten identical cells. Cell 0 is driven by ref_buf and gives P0, cells 1 to 8
give P1 to P8 and the pulses pb1 to pb8, and cell 9 is the load-balance dummy. Taps 0 to 7 are
ports; the taps of cells 8 and 9 carry a 20 fF dummy load inside. Every monitor output carries the
same estimated route capacitance.

kt_edge_combiner is a balanced NAND tree ORing the eight active-low pulses into clk600.

kt_output_buffer is a tapered inverter chain from clk600 to four lane drivers. Each lane drives one
sky130_fd_sc_hd__clkbuf_4 input plus 50 fF of route.

kt_window_gen reads monitors only. At each rising edge of mon0 it looks at the snapshot of the
line: a rising edge in flight sits where P(i) is high and P(i+1) low. With the edge launched one
period earlier already past P9 the line is short (vunder, D below 8T/9), and with it still ahead of
P7 the line is long (vover, D above 8T/7). This holds for line delays from the shortest the line can make to 3T and a reference duty cycle of 40 to 60 %. While out of the window it drives vctrl toward the window
(sinks current from vctrl for vunder, sources into it for vover). vunder and its sink need two
under samples in a row, because a lost reference pulse makes one sample read under; vover follows a
single sample. pwin is high while the edges the pump compares are a true pair, and it closes on a
single out-of-window sample. preset closes a switch from vctrl to v_preset. mon0 and mon8 see
identical input loads.

kt_pdcp is the integrating phase comparator and charge pump. A pulse generator drives two matched
integrators, IntU from P0 and IntD from P8, a comparator reads their peaks on NMOS gates whose
sources sit at ground, and a current-steering pump with a 4-bit trim drives vctrl. t0 to t2 add
window capacitance and t3 doubles the pump mirrors' gain. pump_en low or pwin low keeps the pump
off; pwin low also holds the pulse generator cleared. cal high drives the calibration current,
about 0.55 uA, into vctrl. mon0 and mon8 see identical input loads.

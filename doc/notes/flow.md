# Controller flow

The controller (kt_controller with kt_controller_regs and kt_cal_rom) goes through the stock
OpenROAD flow scripts of the machine image on sky130hd, from RTL to a routed, filled layout, with
`python3 flow/run.py` (or `make flow`). The script works in $SIGNOFF_DIR under signoff and in
build/flow otherwise, empties the design's results, logs, reports and objects there first, and
runs the flow on one core while it holds one of the machine's simulator slots. It then prints the
figures below as `name = value` lines, and any tool, step, report or metric that is missing or
unreadable ends it with a one-line reason on stderr and a non-zero exit.

## What the flow is given

| setting | value |
|---|---|
| clock | clk at 11.428 ns (87.5 MHz, the top of the reference range), uncertainty 0.2 ns for setup and 0.05 ns for hold |
| corners | ss_100C_1v60 (slow) and ff_n40C_1v95 (fast), both timed in every session of the flow |
| derate | set_timing_derate -early 0.95 and -late 1.05 on every cell and net, in the SDC |
| repair margins | HOLD_SLACK_MARGIN and SETUP_SLACK_MARGIN of 0.1 ns |
| register bus inputs | 3.43 ns max (30 % of the period), 0.5 ns min, against clk |
| outputs | 3.43 ns max, 0 min, against clk, 10 fF load |
| vunder, vover, rst_n | at most 2 ns to the first synchroniser stage, no hold check |
| floorplan | CORE_UTILIZATION 30, aspect ratio 1, PLACE_DENSITY 0.5 |
| port buffers | sky130_fd_sc_hd__buf_2 |
| synthesis | slang front end, SYNTH_ARGS = -noabc, CAL_TABLE as the absolute path of rtl/kt_cal_table.memh |

The kit has no 125 C view, so the slow corner is ss at 100 C and 1.60 V, below the 1.71 V low end
of the supply, and the fast corner is ff at -40 C and 1.95 V, above the 1.89 V high end.
Synthesis maps to the platform's typical library as the flow always does. The derate sits in our
SDC because the platform has no derate file of its own, and the flow carries it into the SDC that
every stage writes.

The register bus comes from a host on the same reference clock, so its inputs and the read data
have ordinary input and output delays. The sequencer's outputs go to the analog block, which we
also give the 30 % output budget. The window flags and the reset are asynchronous and pass two-flop
synchronisers, so they have only a 2 ns bound on the wire into the first stage.

The worst slack of each corner is taken in the flow's final report stage, after its own extraction,
and written to reports/sky130hd/kt_controller/base/6_corners.rpt. Route violations are the
detailed router's final count, and cells and area cover every instance except fill and tap cells.
Power is the flow's total at the fast corner with OpenSTA's default switching activity, which
ignores the clock gates and so reads high for a controller that mostly sits in track.

## Synthesis alone

`python3 flow/run.py --synth-only DIR` runs the flow's synthesis in DIR with the same
configuration and prints the path of the netlist,
DIR/results/sky130hd/kt_controller/base/1_2_yosys.v. It holds one flat module kt_controller of
783 kit cells (three of them the sky130_fd_sc_hd__dlclkp_1 clock gates of the RTL) with the RTL's
ports: clk, rst_n, reg_addr[3:0], reg_wdata[7:0], reg_we, reg_rdata[7:0], vunder, vover,
band[2:0], trim[3:0], preset, pump_en, cal, standby, locked, lock_lost and band_fail. Apart from the
source-file attributes, it is the same file as the full flow's.

## Last run

`signoff sim signoff/kuntap.toml flow`, with the tree at 621a550 with uncommitted changes:

| figure | slow | fast | worst |
|---|---|---|---|
| setup slack | 1.203 ns | 1.858 ns | 1.203 ns |
| hold slack | 0.322 ns | 0.109 ns | 0.109 ns |

| figure | value |
|---|---|
| route violations | 0 |
| cells (without fill and tap) | 835 |
| cell area | 7428 um2 |
| core area | 21891 um2 |
| total power, fast corner | 1463 uW |
| wall time, one core | 313 s (301 s of processor time) |

Three runs with the same figures took 276 to 313 s, as the load from other jobs on the machine
varied. The setup limit is the combinational register read from reg_addr to reg_rdata, and the
hold limit is the reset removal on the sequencer's flops at the fast corner. Antenna checks found
nothing.

## Failures met

**The flow's port buffers were delay cells.** The resizer picks sky130_fd_sc_hd__clkdlybuf4s15_1
for the buffers it puts on every port, which put 0.88 ns on reg_addr and 0.56 ns on reg_rdata at
the slow corner and left the register read about 0.5 ns of setup slack. BUFFER_PORTS_ARGS now
names buf_2, and the setup slack went to 1.20 ns while the hold slack stayed at 0.11 ns.

**The first run took 7.6 minutes.** Pin access ran twice, once for the global router and again in
the detailed router, for about 95 s each on its 139 distinct cell placements, and the router needed
seven passes at 40 % utilisation. The detailed router now reuses the global route stage's pin access
(-no_pin_access in DETAILED_ROUTE_ARGS, which gave the same violations pass by pass), the core
utilisation is 30 % and the global router leaves half of met1 free, so the router is clean after
five passes. At 25 % utilisation it still had four violations after six passes, so 30 % stays.

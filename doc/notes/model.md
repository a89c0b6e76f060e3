# Reference-cycle model

The model steps the loop once a reference cycle, with every block reduced to the few numbers that
its own bench measures at the corner. It is what the controller's cocotb bench closes around, and
it gives the loop figures that would take hours of transistor simulation: bandwidth, overshoot,
relock and cold lock. `python3 -m kuntap.model_bench` measures the blocks at one corner, runs the
controller's sequence on the model at 62.5, 75 and 87.5 MHz and prints the figures;
`python3 -m kuntap.model_bench --write-parameters` writes the committed sets in
`kuntap/parameters/`. The loop lives in `kuntap/model.py` and the controller's sequence in
`kuntap/calibration.py`.

## Equations

Cycle k compares the edge launched at P0 with its arrival at P8. We write its error as

    e[k] = T[k] - D_eff[k]

so e is positive when P8 arrives early, the opposite sign to `measure.pair_errors`. vctrl reaches
the cells through the V-to-I stage and the vbp and vbn rails, so an edge sees only part of the last
corrections. With g_i the share of a vctrl step's final change of the compared interval that the
edge compared i cycles after the step sees (the rail bench, below),

    D_eff[k] = D(v[k-n]) + sum over i = 0 .. n-1 of g_i·(D(v[k-i]) - D(v[k-i-1]))

where v[k] is vctrl after the charge of cycle k - 1. The rail bench reads g_0 of 0.29 to 0.46 and
g_1 of 0.87 to 0.98, and the model carries g_0 to g_3. The charge of the cycle then moves vctrl:

    v[k+1] = v[k] + (s_start·Q_pd(e[k]) + Q_window + Q_cal + I_leak·T[k]) / C_loop

Q_pd is the measured charge a cycle, which acts only while pump_en is high and pwin marks the pair
as true, that is, while both window flags registered at the start of the cycle are low. s_start is
the comparator's start-up share: after a standby exit it follows the list measured from the exit
on, and after power-up the list measured from power-up, from the cycle the bias is back. A pwin
that rises again does not restart it. A first model that restarted the power-up list there ran
the comparator at 0.65 of its gain through the loop bench's step at ss_hot and read a time constant
of 9.9 cycles against the transistors' 4.8 (clean-clone CI run of commit 985fb19), while the
transistors, whose short run starts with the window generator's flops cleared, showed the full
gain by the step.
Q_window is the recovery current of the window generator times T: a sink while vunder is
registered, a source while vover is registered, and nothing while the preset is closed. Q_cal is
I_cal·T while cal is high. With the preset closed, vctrl then relaxes toward v_preset as

    v ← v_preset + (v - v_preset)·exp(-T/τ_preset)

At the end of the cycle the window generator samples the edge: vunder when D_eff < θ_under·T,
vover when D_eff > θ_over·T or when the line passes no edge at that vctrl. The range comparators
add vunder below their low trip and vover above their high trip. The flags drive the recovery and
pwin from the next cycle on, and they are held low until two samples after power-up or standby.

In standby there is no bias, so no pump, no recovery and no preset. vctrl drifts by the standby
leakage, the flags are cleared and no edge passes, so error_s reads nan. After a standby exit, and
from power-up, nothing but leakage acts on vctrl until the measured bias restart has passed, and
the window generator takes no sample before then. Where the line passes no edge at all (vctrl
below the line curve's dead edge, see Parameters), error_s reads minus infinity and the flags read
vover.

## Controller sequence

`calibration.Sequencer` is kt_controller cycle by cycle: the same states, counts and two-flop
synchronisers, with its register defaults and fixed counts (bias_cycles, preset_cycles,
lock_cycles, lock_limit, the loss and drain counts, the mid band and TRIM_START) read from the RTL
source, and the count-to-trim table read from `rtl/kt_cal_table.memh`. The cocotb bench checks
that the RTL takes the same band, count and trim as `calibration.cold_start` at three corners and
three references. Each step drives the loop with the registered outputs for one cycle and then
takes the clock edge, whose decision reads the flags of two cycles before.

## Interface

| name | use |
|---|---|
| `model.load_parameters(corner)` | reads `kuntap/parameters/<corner>.json`; ValueError on a missing file, a missing key or a garbled value |
| `model.Loop(parameters, reference_hz=75e6, vctrl=None)` | vctrl None is power-up: 0 V, with the bias and comparator starting as after a standby exit |
| `Loop.cycle(band, trim, preset, pump_en, standby, cal=False)` | advances one reference cycle and returns (vunder, vover) as sampled in it |
| `Loop.reference_hz`, `Loop.parameters` | settable between cycles |
| `Loop.error_s`, `Loop.vctrl` | the last cycle's error T − D and vctrl |
| `model.settle(parameters, band, trim, start_vctrl, periods)` | errors of a run in track from start_vctrl, one entry of periods a cycle |
| `model.step_time_constant(parameters, band, trim)` | time constant in reference cycles after a +0.5 % period step from lock, fitted by `measure.settle_tau` |
| `calibration.cold_start(parameters, reference_hz)` | power-up through the controller's whole sequence: band, calibration count, trim, loop factor and lock time |
| `calibration.relock_seconds(parameters, band, trim, reference_hz)` | standby exit to lock with the kept codes |
| `calibration.read_table()`, `calibration.controller_defaults()` | the count-to-trim table and the controller's counts, from `rtl/` |

## Parameters

Every number below is measured at the corner of the run, through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST` under signoff or `benches/corners/<corner>.spice` locally (`kuntap/blocks.py`).
The line and comparator decks are cut from the line bench's own builders, so they follow its
changes. The window, preset and leakage decks are plain ngspice decks in `benches/model/`.
Each includes `header.spice`, `cells.spice` and `kit_cells.spice` from its run folder, and the
script writes only the stimulus tables beside it (the monitor clocks, the schedule and the loop
capacitor's size).

| symbol | key in the set | meaning | how it is measured |
|---|---|---|---|
| v_preset | `v_preset_v` | preset voltage of kt_bias | kt_bias with its receiving diodes, in each line deck; the lines at v_preset follow it through a bench buffer |
| D(v, band) | `line` | P0-to-P8 delay of the open line | open lines as in the line bench, third edge, four periods: band 3 at 0.5 V, v_preset ± 0.03 V, v_preset ± 0.08 V and 1.2 V, and every band at v_preset, in two decks of seven lines |
| Q_pd(e) | `pdcp` | charge into vctrl in one cycle against the P8 lateness −e | the line bench's comparator deck with vctrl held at 0.79 V, a 5 ps first step and a 50 ps largest step, trims 0, 8 and 15 one after the other in one run: 10 cycles at zero error (2 after each code step), then 0, ±25, ±50, ±100, ±250 and ±1000 ps for two cycles each, charge of the last |
| θ_under, θ_over | `theta_under`, `theta_over` | window thresholds as D/T | window deck: 3 cycles at 0.8 T, 5 from 0.884 to 0.896 T, 5 from 1.137 to 1.149 T, 2 at 1.25 T (steps of 0.003 T), 200 ps maximum step |
| I_sink, I_source | `recovery_sink_a`, `recovery_source_a` | recovery current of the window generator | the same deck, current into the held vctrl over the last cycle at 0.8 T and at 1.25 T |
| τ_preset | `preset_tau_s` | time constant of vctrl through the preset | preset deck: kt_bias, kt_window_gen and the loop capacitor of kt_top, vctrl from 0 V, preset closed with the clocks stopped; fit of log excursion from a half to a hundredth |
| I_leak | `leak_awake_a` | leakage into vctrl, awake | leakage deck: kt_window_gen with vctrl held at v_preset and the preset open, flags valid and clear, clocks stopped; mean over 350 to 450 ns |
| I_leak, standby | `leak_standby_a` | leakage into vctrl in standby | the same deck, kt_window_gen and kt_pdcp with the bias, all in standby, at its operating point before the transient |
| range trips | `range_low_v`, `range_high_v` | vctrl where the range comparators add vunder and vover | window deck, before its transient: operating points of the held vctrl with every clock low, bisected on a 10 mV grid from 0 V and vdd after the committed set's trip and its neighbours, the lowest grid point where each flag has turned |
| C_loop | `c_loop_f` | loop capacitance | preset deck: the loop capacitor of kt_top, with its wire capacitance, charged by 1 µA from 0.79 V |
| I_cal | `cal_current_a` | calibration current into vctrl | leakage deck: kt_pdcp with cal high and the pump off, vctrl held near v_preset |
| g_0 to g_3 | `rail_response` | share of a vctrl step's final change of the compared interval that each edge sees | rail deck (`kuntap.rails`): the line with its bias on the loop capacitor at the 75 MHz lock point, a 40 fC bench pulse into vctrl where the pump delivers its charge, 25 ps step |
| start-up shares | `pd_startup_power_up`, `pd_startup_standby` | comparator charge of each cycle as a share of its settled charge, after power-up and after a standby exit | two comparator decks (`kuntap.startup`) at +100 ps, trim 8 and the lock vctrl, 5 ps first step, run for the committed list's length and six cycles (18 and 24 at most), listed up to the cycle from which the charge stays within 5 % |
| bias restart | `bias_restart_s` | kt_bias restart after standby, ib_pd within 5 % | the kt_bias block deck (`benches/blocks/bias.sp`) |

The pump's idle current in the awake leakage deck (`leak_pump_idle_a`) is recorded but not used,
because the charge of the comparator at zero error already holds it. The awake reading is a few
tenths of a nanoampere and reads larger at tt than at ss_hot, so it is more likely the tail of the
window generator's settling than junction leakage. At 0.33 ps of static error a nanoampere it
does not matter to any figure.

The delay of every band is its delay at v_preset times the shape of band 3 across vctrl,
interpolated as a monotone cubic in log D and extended in log D above the highest point. Below the
lowest measured point the model does not extrapolate. Where a point further down passed no edge
to P8 within its bound, as at every corner so far, the line is dead from the lowest measured point
down. Where the table has no such point, the delay is held at the lowest measured point. The scaling of one
band's shape to the others is an assumption of the bench, which reads the other bands at v_preset
only to keep its time. A check outside the bench (schematic, 21 December 2026) read bands 0 and 7
at tt and band 7 at ff_cold at v_preset ± 0.03 V. The model's delays there were within 2.1 % of
the simulated ones, and its gain, taken as the secant between the two points, was 11 % high for
band 0 at tt, 4 % low for band 7 at tt and 5 % low for band 7 at ff_cold. The loop factor of a
band other than 3 carries that error. The charge at an
unmeasured trim code is the nearest measured curve scaled by (r/r_measured)^p, where r = (17 +
trim)/(37 − trim) is the window ratio of the trim and p is fitted to the measured codes.

## Figures

The band and trim are those the controller would pick at 75 MHz: band search from the mid code 3
on the delays at v_preset, then the trim table. The bandwidth is that of a/(z − 1 + a), with a
from K_pd at that trim, K_dl at the lock vctrl and C_loop. The overshoot comes from the model's
response to a +0.5 % period step after 400 cycles of lock. Relock starts at a standby exit with
the retained band's delay at v_preset just inside the threshold further from T (θ_over at every
corner so far) and counts the bias wait, the preset, two flag-free samples and the acquisition
until the error stays within 100 ps. Cold lock starts at 0 V with the bias wait, the preset, band
search from code 3 and the lock wait.

The controller's waits in these sequences are not measured. We take them from the architecture's
budgets until the RTL gives its counts: a bias wait of 0.4 µs on standby exit (bias 0.3 and
feedback 0.1) and 1 µs from power-up, a preset of five measured time constants, two-flop
synchronisers on the flags, and acceptance after two flag-free samples in a row.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| band and trim picked at 75 MHz | 3, 8 | 3, 8 | 4, 1 | |
| loop factor a | 0.218 | 0.144 | 0.186 | 0.15 to 0.25 (architecture) |
| K_pd at that trim | 51.7 µA | 48.9 µA | 39.3 µA | |
| K_dl at the lock vctrl | 58.5 ns/V | 37.9 ns/V | 69.5 ns/V | |
| bandwidth_mhz | 2.95 | 1.86 | 2.47 | 1.5 to 4.5 (specification) |
| overshoot_pct | 0 | 0 | 0 | no overshoot (specification) |
| relock_us | 0.92 | 1.11 | 1.12 | at most 2 (specification) |
| cold_lock_us | 1.33 | 1.36 | 1.41 | at most 40 (specification) |
| rj_rms_ps | 3.73 | 3.07 | 4.00 | at most 8 (specification) |
| step time constant | 3.69 cycles | 5.86 cycles | 4.09 cycles | |
| static error T − D in lock | −5.8 ps | −6.4 ps | −6.3 ps | |

These come from the model bench in the clean-clone CI run of 21 December 2026 (commit 9ccf6a2,
schematic, with the wider V-to-I stage), on parameter sets measured by `python3 -m kuntap.model
--write-parameters` on the same commit's circuits with the kit's start-up settings; that run read
parameter_drift_pct = 0.00 at every corner. The step time constant here is the model's own, after
400 cycles of lock, which the loop bench uses only to size its step segment. The static error is
the comparator's offset at zero error, about −0.3 fC at every corner.

| value | tt | ss_hot | ff_cold |
|---|---|---|---|
| v_preset | 0.7936 V | 0.7834 V | 0.8051 V |
| θ_under, θ_over | 0.890, 1.143 | 0.890, 1.143 | 0.890, 1.143 |
| τ_preset | 31.9 ns | 39.3 ns | 26.8 ns |
| recovery sink, source | 5.06, 4.90 µA | 5.46, 5.31 µA | 4.95, 4.81 µA |
| leakage awake, standby | +0.36, −3.97 pA | +24.6, −77.9 pA | +0.56, −2.67 pA |
| range trips | 0.45, 1.26 V | 0.43, 1.20 V | 0.48, 1.32 V |
| C_loop (varactor units from 0.79 V) | 13.87 pF | 12.86 pF | 14.71 pF |
| K_pd at trims 1 and 8 | 36.0, 51.7 µA | 32.9, 48.9 µA | 39.3, 60.4 µA |

At ss_hot the high range trip sits at 1.20 V, the end of the vctrl range, as DR-25 of the design
review found.

## Run time

Under signoff the bench runs one ngspice at a time, and `KUNTAP_WORKERS=1` does the same locally.
The minutes of each deck below come from `signoff sim signoff/kuntap.toml model --corner ff_cold`
on 21 December 2026 (schematic), on a machine that ran four to six other simulations at the time,
next to the clean-clone CI run of the same day, in which eight benches ran side by side. The
decks that did not change took about as long in both, so the two loads were alike.

| deck | CI run, ff_cold | this bench, ff_cold |
|---|---|---|
| lines0, lines1 (line bench's builder) | 4.2, 2.1 min | 4.0, 2.3 min |
| pdcp_trim1, pdcp_trim8 (line bench's builder) | 2.5, 2.3 min | 2.3, 1.9 min |
| window (range trips, then the transient) | 14 and 6 min | 4.7 min in all |
| leak | 1.3 min | 1.7 min |
| preset | 0.8 min | 1.2 min |
| noise probe, kicks, pump | 0.4, 5.4, 2.5 min | 0.7, 6.4, 2.4 min |
| noise pump_noise, sources | 0.2, 2.1 min | 0.3, 2.5 min |
| bench as signoff reports it | 43.8 min | 30.5 min |

At tt the same bench took 21.0 minutes (lines 2.0 and 1.4, comparator 1.9 and 1.7, window 3.2,
leak 1.4, preset 1.2 and the noise estimate 8.1). The figures of both runs agree with the CI run
apart from relock at tt (0.92 µs against 0.99, from the line held dead below its table) and
parameter_drift_pct, which reads 101 % at both corners because the committed sets still hold the
standby leakage read in the discharge. Without that key the largest drift is 0.31 % at tt and
4.1 % at ff_cold, in the comparator's charges, as in the CI run. rj_rms_ps read 9.133 and
10.789 ps, as in the CI run.

With the planted loop-capacitor fault applied to a copy of the tree, `signoff sim` of the model
bench at tt read bandwidth_mhz = 0.678 (a = 0.055) against at least 1.5, and relock_us = 2.120
against at most 2, 12.4 minutes into the run, before the noise estimate.

The range trips now take about a minute at ff_cold, and the window transient 17 cycles in place of
27 (4679 time points). The leak deck's transient stops at 460 ns instead of 860 ns, but its
minutes are mostly the kit's model load and the operating points. The bench is still over the 12
minutes a corner that CI can give it. The line and comparator decks, built by the line bench's
own code, take 10 minutes, and the noise estimate 12. Two cuts of the kick transient were
dropped before a full run. With two warm cycles in place of three the line is not yet settled
(its delay moves by 87 ps from the second cycle to the third at tt), and 8 kicks in place of 10 on
s1 and s2 moved the estimate by 5 % at tt in an earlier run (see the noise notes). The line points
in one deck of fourteen in place of two of seven saved a model load, but moved the lock vctrl by
0.17 mV and the jitter estimate by 6 % at ff_cold, so they stay in two decks. The fourteen
`.noise` runs are already one ngspice run. Each one repeats the operating point, which needs gmin
stepping at ff_cold, and that takes most of their 2.5 minutes.

The kicks, the pump transient and the window deck hold 380 to 940 transistors, which cost 7 ms
(pump) to 48 ms (kicks) a time point here, and the window generator alone has 616. The model
itself takes under a second once numba has compiled it (about 10 s the first time, cached after).

## Simulator time cut

CI runs this bench at three corners, and the planted fault runs it at all three again, so its
simulator time counts twice against CI's 200 core-minutes. The decks were made cheaper without
dropping a figure, a tolerance or a check, and no time step is coarser than before.

| deck | cut | why it holds |
|---|---|---|
| comparator | trims 0, 8 and 15 in one deck (`pdcp`) with the trim pins stepped half a period before each code's part; the first code settles 10 cycles from the operating point as before, each later code 2 cycles after its step (`blocks.PD_RESETTLE`); the run ends 0.2 ns after its last read cycle, half a period after the last P0 edge, instead of 1.5 periods after that edge | the pulse-control feedback is up after the first code, and trim 0 is read on the same cycles as before |
| pump transient of the noise estimate | not run; the comparator deck saves the pump's internal nodes, and the estimate reads the window, integration time, levels and K_pd from the trim 8 part at its 0 ps and +50 ps reads | same block at the same code with a converged step control; vctrl is held at 0.79 V instead of the lock vctrl |
| start-up, both cases | run for the committed list's length, the 4 final cycles and 2 more, 18 and 24 at most (10 and 23 at tt, 10 and 22 at ff_cold, 18 and 24 at ss_hot as before); each ends 0.2 ns after its last read | on the CI run's charges this moves every share by under 0.5 %; a start slower than the committed one is run again over twice the cycles, as before |
| window | the range search first tries the committed trips, one grid step under and over them and two under (6 operating points instead of 18); the transient ends after the long state's read cycle, 15 periods after the first launch instead of 16 | the trips come out the same, and the last launch only registered a cycle that nothing reads |
| kicks | the run ends a quarter period after the launch that follows the last kicked cycle, 10.25 periods instead of 11 | the last tap edge read arrives 0.7 ns after that launch; a crossing that one copy makes and the other does not within 50 ps of the end is dropped |
| every transient deck but the line decks | KLU solver (`.options klu`) | same matrices; the time points stayed the same or moved by one in a few thousand, and on the kicks rj_rms_ps moved by 4 ppm |

The figures below come from `python3 -m kuntap.model_bench --corner tt` and `--corner ff_cold`,
run on 24 December 2026 on the schematic, once on a copy of the working tree of commit cc165f5
and once on the same copy with this change, the two side by side at each corner so that both saw
the same load. The runs without the change printed the same figures as the CI run of cc165f5.
The unit tests (`python3 -m pytest -q tests`) pass.

| figure | tt before | tt after | change | ff_cold before | ff_cold after | change |
|---|---|---|---|---|---|---|
| `bandwidth_mhz` | 2.559 | 2.539 | -0.78 % | 2.873 | 2.894 | +0.73 % |
| `overshoot_pct` | 0 | 0 | 0 | 0 | 0 | 0 |
| `relock_us` | 1.280 | 1.280 | 0 | 1.347 | 1.347 | 0 |
| `cold_lock_us` | 2.987 | 3.000 | +0.44 % | 3.280 | 3.280 | 0 |
| `loop_factor` | 0.192 | 0.191 | -0.52 % | 0.213 | 0.214 | +0.47 % |
| `bandwidth_ref_low_mhz` | 2.216 | 2.205 | -0.50 % | 2.629 | 2.634 | +0.19 % |
| `overshoot_ref_low_pct` | 0 | 0 | 0 | 0 | 0 | 0 |
| `relock_ref_low_us` | 1.360 | 1.360 | 0 | 1.648 | 1.648 | 0 |
| `loop_factor_ref_low` | 0.199 | 0.198 | -0.50 % | 0.231 | 0.231 | 0 |
| `bandwidth_ref_high_mhz` | 2.766 | 2.765 | -0.04 % | 3.341 | 3.379 | +1.14 % |
| `overshoot_ref_high_pct` | 0 | 0 | 0 | 0 | 0 | 0 |
| `relock_ref_high_us` | 1.109 | 1.109 | 0 | 1.109 | 1.097 | -1.08 % |
| `loop_factor_ref_high` | 0.180 | 0.180 | 0 | 0.212 | 0.214 | +0.94 % |
| `rj_rms_ps` | 3.612 | 3.609 | -0.08 % | 3.651 | 3.654 | +0.08 % |
| `parameter_drift_pct` | 0.60 | 0.74 | +0.14 of 10 | 1.11 | 1.12 | +0.01 of 10 |
| K_pd at trims 0, 8, 15 (log) | 24.25, 46.92, 82.20 µA | 24.25, 47.02, 81.80 µA | 0.49 % at most | 25.62, 49.88, 82.87 µA | 25.62, 49.75, 83.47 µA | 0.72 % at most |
| Q at 0 ps at trims 0, 8, 15 (log) | -0.247, -0.306, -0.263 fC | -0.247, -0.306, -0.261 fC | 0.76 % at most | -0.223, -0.278, -0.255 fC | -0.222, -0.278, -0.252 fC | 1.18 % at most |
| bias restart (log) | 130.2 ns | 130.2 ns | 0 | 113.2 ns | 113.2 ns | 0 |
| K_pd at 75 MHz (log) | 42.5 µA | 42.2 µA | -0.71 % | 35.8 µA | 36.0 µA | +0.56 % |
| K_dl at 75 MHz (log) | 58.4 ns/V | 58.4 ns/V | 0 | 68.3 ns/V | 68.3 ns/V | 0 |
| step time constant (log) | 3.91 cycles | 3.96 cycles | +1.28 % | 3.54 cycles | 3.51 cycles | -0.85 % |
| static error at 62.5, 75, 87.5 MHz (log) | -10.2, -10.2, -6.6 ps | -10.3, -10.3, -6.6 ps | -0.98 % at most | -8.8 ps | -8.8 ps | 0 |
| band, count, trim at each reference (log) | | | none moved | | | none moved |
| random jitter by source (log) | 2.10, 2.94, 0.06 ps | 2.10, 2.94, 0.06 ps | 0 | 1.96, 3.08, 0.06 ps | 1.96, 3.08, 0.06 ps | 0 |

The three overshoots stay at zero, within their limit of no overshoot. parameter_drift_pct is
compared against its limit of 10 %, of which it moved by 0.14 points at tt. The measured
parameters moved as below. v_preset, the line points, the thresholds, the range trips, C_loop,
τ_preset, the preset's settling time, the calibration current and the bias restart moved by
under 0.001 %.

| parameter | tt | ff_cold |
|---|---|---|
| comparator charges, largest change against the largest charge (as the drift) | 0.81 % | 0.95 % |
| comparator charges, largest change of one point against itself or K_pd·25 ps | 1.19 % (trim 15, +250 ps) | 2.82 % (trim 15, -100 ps) |
| recovery sink, source | +0.14 %, 0 | 0, 0 |
| leakage awake, pump idle, standby | -0.001 %, 0, 0 | -0.003 %, 0, 0 |
| rail response g_0 to g_3 | 0.20 % at most | 0.07 % at most |
| start-up shares after power-up, after standby | 0.11 %, 0.68 % at most | 0.28 %, 0.66 % at most |

The largest change, 2.82 % at ff_cold, falls on the read at -100 ps of trim 15, which comes after
+100 ps. That read is a second cycle that still moves by 15 % from the first at ff_cold, so it
carries the history of the run more than any other.

Simulator core-minutes deck by deck, from the end of each log. The CI column is the clean-clone
CI run of cc165f5. Decks that did not change differ by up to 30 % between the two runs of a pair
(lines1 at tt), so only the totals of a pair compare well.

| deck | tt, CI | tt, before | tt, after | ff_cold, CI | ff_cold, before | ff_cold, after |
|---|---|---|---|---|---|---|
| lines0, lines1 | 0.88, 0.55 | 1.21, 0.84 | 1.14, 0.59 | 1.89, 1.27 | 2.16, 1.80 | 1.85, 1.34 |
| pdcp_trim0, 8, 15 (after: pdcp) | 1.25, 1.11, 1.12 | 1.21, 1.18, 1.39 | 2.28 | 1.27, 1.32, 1.28 | 1.44, 1.06, 1.12 | 2.62 |
| window | 1.00 | 1.14 | 0.73 | 1.93 | 1.98 | 1.15 |
| leak | 1.13 | 0.87 | 0.67 | 1.16 | 1.28 | 0.76 |
| preset | 0.30 | 0.32 | 0.26 | 0.50 | 0.38 | 0.44 |
| bias | 0.01 | 0.01 | 0.02 | 0.02 | 0.02 | 0.02 |
| start-up, power-up and standby | 0.64, 0.91 | 0.71, 0.89 | 0.33, 0.62 | 0.68, 0.95 | 0.90, 0.97 | 0.46, 0.80 |
| rails | 0.91 | 0.80 | 0.58 | 1.14 | 1.29 | 0.93 |
| noise probe, kicks | 0.28, 2.07 | 0.39, 2.34 | 0.21, 1.70 | 0.28, 2.45 | 0.40, 3.65 | 0.41, 2.37 |
| noise pump, pump_noise, sources | 0.91, 0.08, 0.33 | 0.96, 0.10, 0.31 | none, 0.08, 0.30 | 0.81, 0.13, 0.97 | 1.07, 0.10, 1.41 | none, 0.12, 1.31 |
| bench | 13.5 | 14.7 | 9.5 | 18.1 | 21.0 | 14.6 |

Side by side the change took 35 % less core time at tt and 30 % less at ff_cold. An earlier pair
of runs, whose decks gave the same results as these, took 17.2 and 12.0 core-minutes at tt and
20.4 and 15.0 at ff_cold (30 % and 26 % less). A run at ss_hot with the change alone, not beside
a run without it, gave every printed figure within 1.2 % of the CI run (loop_factor_ref_low
0.171 against 0.169) and parameter_drift_pct 0.83 against 0.35, in 10.0 core-minutes against the
CI run's 13.9. At ss_hot trims 8 and 15 now start from a settled comparator, where before they
were read from the 11th cycle after the operating point.

Some cuts were not taken. The power-up start-up case run at the head of the comparator deck, in
place of the comparator's own settling, moved K_pd at trim 0 by +1.5 % at tt and +2.2 % at
ff_cold in runs of that deck alone. KLU on lines0 alone at tt moved the delays by up to 53 ps
(0.8 %), and the noise estimate follows the lock vctrl closely, so the line decks keep the default
solver, as do the `.noise` decks, which KLU breaks. The rail deck's second run from the operating
point could be a `stop` and `resume` of one transient, but ngspice then prints "simulation
interrupted", which `spice.run` takes for a failure. Skipping the direct Newton iteration of the
fourteen `.noise` operating points (`noopiter`) gave no steady gain.

The rail deck first read six shares instead of nine, since g_3 to g_5 lie within 1 % of 1 on the
design. The clean-clone CI run of commit c41e6f8 (24 December 2026) showed the cost of that. With
the planted loop-capacitor fault, C_loop four times larger, the line's delay had not settled
within the last three of six launches at ff_cold, the bench stopped there, and the fault was not
caught, because signoff takes a corner without a value as an error rather than a failed row. The
model bench reads nine shares again, so the rail figures in the tables above come from six shares
and the rail deck costs what it did in the CI column.

## Failures met

**Leakage lost in trapezoidal ringing.** The first leakage deck held vctrl with an ideal source
and used trap. After every edge in the deck the current into the held node rang from one time
step to the next by several microamps, and the mean over 100 ns read 3.6 µA in standby, where an
operating point gives 0.4 pA. The vctrl deck now uses Gear integration.

**An in-window burst that was not in the window.** The flags of the leaking and presetting window
generators are made valid by a short burst of monitor edges. With the burst's line at exactly T,
P8 rises on the sampling edge and the window generator read vunder. The burst now runs at 1.05 T.
Note that the vunder pin also carries the range comparator, which is set with vctrl at 0 V, so the
deck checks the window generator's own flag flops instead of its pins.

**A stale vover after standby.** Before the burst, a standby pulse alone was used to clear the
flags with the clocks stopped. The over flop is a clear-type flop behind a NOR with the clear
(see below), so over_q rose as standby fell and the source current, 4.9 µA at tt, flowed into the
held vctrl. The burst of valid samples fixed the reading.

**Line gain from points too far apart.** With band 3 read at v_preset ± 0.08 V only, the monotone
cubic put K_dl at the tt lock point at 138 ns/V, because the line's delay triples from 0.85 to
0.77 V. Points at ± 0.03 V bring it to 87 ns/V, close to the 95 ns/V of band 3 at tt in the
Design review of the kuntap plan (DR-22). The lock point at any reference the band search lets through lies within about
0.03 V of v_preset on this line.

**A minute to load the models.** Every ngspice run here spends about a minute loading the
kit's models before it simulates, even for an operating point. The bench therefore takes v_preset
from a kt_bias inside the line decks instead of a run of its own, and reads the thresholds and
both recovery currents from one window deck.

**A DC sweep of the whole vctrl deck.** The range trips were first swept at DC inside the vctrl
deck, which held three window generators, the pump and four biases. Every DC point solved all of
them, and the sweep took 190 s against 20 s for the range comparator's window generator alone
(tt, 21 December 2026, load average 7 on 8 cores). The sweep now runs on the window deck's own
window generator before its transient, with every clock low as the old deck had them.

**Large decks cost more than their parts.** The vctrl deck spent 120 s in subcircuit expansion
and 196 s in its transient (2333 time points). Split into a preset deck and a leakage deck, the
same circuit took 18 s and 34 s of expansion and 51 s and 74 s of transient, at about the same
machine load. The expansion of the kit's transistors is paid in every run, about 20 ms a
transistor on an idle machine (7.6 s for the 372 of a line deck), so the window generator (616 transistors) now appears in three
decks instead of four, and the range comparator's deck is gone.

**K_pd of the noise estimate's pump run depends on the time step.** At tt the pump transient gave
K_pd = 37.6 µA at a 20 ps step, 36.7 µA at 50 ps and 34.6 µA at 33 ps. The current into the held
vctrl rings under trap, and K_pd comes from the difference of two cycle charges of a few
femtocoulombs. The run keeps its 20 ps step.

**A DC sweep that stepped gmin at every point.** The range trips came from a DC sweep of the held
vctrl in 190 steps of 10 mV. At ff_cold every point needed dynamic gmin stepping (190 notes in
the log against 9 at tt), and the sweep took 14 minutes of the 20 that the window deck took in
the clean-clone CI run. The deck now solves both ends and bisects each trip on the same grid,
18 operating points in all, which gave the same trips at tt (0.45, 1.26 V) and ff_cold (0.48,
1.32 V) in 27 s and 62 s of the whole run. A trip that is not bracketed by a point one grid step
below fails the bench.

**Standby leakage read in a discharge.** The standby leakage was the mean over 750 to 850 ns, 250
ns after standby began. The current into the held vctrl was still falling there, roughly as 1/t:
at tt it read 0.42 nA at 750 ns, 0.16 nA at 1 µs and 0.014 nA at 4.5 µs in a run held to 4.5 µs.
It is the discharge of the window generator's nodes after the standby edge, about 0.1 fC in all,
not a leakage. The deck now reads standby at its operating point, with the window generator,
the pump and their bias all in standby, and the transient stops after the awake read. At tt the
reading moved from +0.353 nA to −0.004 nA (the pump's −3.8 pA and −0.15 pA of the window
generator).

**Delay extrapolated below the measured table.** Between the lowest measured point of the shape
band (v_preset − 0.03 V) and the dead point below it (v_preset − 0.08 V), the model extended the
curve in log D with the slope of its lowest interval, so the bands' reach and the relock start
leaned on delays that no run had read. The line is now dead below the lowest measured point. On
the committed sets this raised the lowest reference that some band reaches from 30.1 MHz (band 7
at ff_cold) to 38.6 MHz (band 7 at ss_hot), so the logic bench's unreachable reference below every
band moves from 24.1 to 30.9 MHz. The drift targets of bands 0 and 1, which lie below their reach,
move too (band 0 at tt from 53.8 to 67.1 MHz), while the drift case's band 4 keeps 220.4 MHz. The
relock figure fell from 0.99 to 0.91 µs at tt and from 1.09 to 1.05 µs at ss_hot, because a
delay of θ_over·T is now met at the lowest measured point of band 3. ff_cold, on band 4, does
not move. The logic bench (`python3 -m kuntap.logic`, 21 December 2026) gave the same result
before and after the change: no failures, band_fail flagged once, and the same three listed misses
(unreachable_50mhz, unreachable_100mhz and drift_out_of_band). The cases below every band still
end in band_fail at their new reference.

## Differences from the circuits

The model's flags follow kt_window_gen as it now stands: no recovery current while the preset is
closed, flags held off for two valid samples after standby, vunder and the sink only after two
under samples in a row, and pwin and vover on a single sample. What the model still leaves out:

- The comparator's charge is measured with vctrl held at 0.79 V at every corner, close to the
  lock vctrl at tt (0.7865 V), not at each corner's own lock vctrl (0.8075 V at ff_cold in the
  line notes).
- The bias and the comparator's feedback start at once in the model. The comparator's slow start
  after power-up and after a standby exit (doc/notes/pdcp.md) is not in the model.

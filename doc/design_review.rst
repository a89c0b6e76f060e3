Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the specification and
working concrete cases through it at the worst corner. Each fault found is listed below with the
case that shows it, how serious it is, the fix taken into the design, and the bench or test that
covers it. Where the covering part is not built yet, the row says so and the part stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The integrators were held at zero until the next P0 edge, so with P8 leading (67 ps after a
       +0.5 % period step) both ran for the same time and the pump delivered nothing.
     - serious
     - The decision resets the integrators and a fixed delay later releases them, at least 5 ns
       before the earliest next edge, so each starts at its own edge.
     - Phase-comparator part of the line bench (both signs of e, monotonic); loop bench, which
       starts with P8 early and steps the period both ways.
   * - DR-2
     - A pump saturating at K_pd times 100 ps made relock from the worst retained band take
       2.15 us.
     - serious
     - Saturated charge at least K_pd times 250 ps; window thresholds within T/64.
     - ``pd_qsat_over_kpd_ps`` of the line bench at every corner, and ``relock_us`` of the model
       bench, which starts from the largest preset error that band search lets through.
   * - DR-3
     - Free-running clocks on about 40 controller flops draw 76 uA, over the 50 uA standby row.
     - serious
     - Every flop behind a kit clock gate; the controller's standby share is 5 uA.
     - Structure of ``rtl/kt_controller.sv`` and ``rtl/kt_controller_regs.sv`` (kit clock gates
       on the sequencer, the reset logic and the register block), and the standby bench (row
       standby_current at tt), which simulates the flow's synthesised netlist of the controller
       with ``kt_top``: the controller draws 1.6 uA in standby with the reference running
       (``doc/notes/standby.md``).
   * - DR-4
     - The range rows counted range that band search cannot reach (ss_hot, band 0 at 87.5 MHz).
     - serious
     - Range rows count only what the loop can acquire from the measured thresholds; end bands
       try to lock before band_fail; the code 0 to 1 step stays under the window ratio.
     - ``fout_min_mhz``, ``fout_max_mhz`` and ``band_overlap_min_pct`` of the line bench, from
       measured thresholds, and the logic bench's cold locks at 62.5 and 87.5 MHz with every
       corner's parameters.
   * - DR-5
     - A comparator pair with a tail device has no headroom at ff_cold, where the integrator
       peaks sit near 0.62 V.
     - serious
     - Comparator devices with grounded sources; current difference scaled by the trim; set
       point from a replica device.
     - Phase-comparator part of the line bench at every corner, and the bandwidth row of the
       model bench.
   * - DR-6
     - The lock figure passed a dead loop frozen at 500 ps of error.
     - moderate
     - Locked also needs a mean error under 100 ps and under a tenth of the start error.
     - ``tests/test_measure.py``, the frozen-trace case.
   * - DR-7
     - The closed-loop run could take 9 to 18 minutes a corner.
     - moderate
     - 50 steps a 600 MHz cycle; time a short run at each corner first; two-run form where a
       corner would pass 30 minutes.
     - Loop bench run times, recorded in the README.
   * - DR-8
     - P8 carried a load that P1 to P7 did not, adding about 2.8 ps a fF to cell 8.
     - moderate
     - Every cell drives its own identical tap and monitor buffers; the comparator and window
       generator read only monitors.
     - Structure of ``kt_delay_cell`` and ``kt_delay_line``, and the taps bench (row tap_spacing,
       twenty mismatch samples at tt): 0.85 to 2.56 % of T/8 before trim (``doc/notes/taps.md``).
       The planted fault ``line_dummy_from_p7`` feeds the dummy from P7 and reaches 7.3 %.
   * - DR-9
     - Bandwidth was quoted as a·f_ref/2π instead of the -3 dB point of the sampled loop.
     - lesser
     - The exact -3 dB point of a/(z - 1 + a).
     - ``tests/test_model.py``, the bandwidth against its closed form.
   * - DR-10
     - Net leakage on vctrl costs I·T/K_pd of static error.
     - lesser
     - K_pd and C_loop raised together.
     - Static phase error row at ss_hot, in the loop bench.
   * - DR-11
     - v_preset needs a source of 2 kOhm or less, off in standby.
     - lesser
     - Divider of kit poly resistors behind a supply switch in ``kt_bias``.
     - Block bench ``benches/blocks/bias.sp``, and the relock row of the model bench with the
       preset time constant that its own deck measures.
   * - DR-12
     - The controller's clock behind the standby gate could never wake it.
     - lesser
     - The controller is clocked from ref_in ahead of the receiver's gate.
     - Structure of ``kt_top``, and the logic bench's standby and wake cases.
   * - DR-13
     - Cold lock can take five search trials.
     - lesser
     - Budget updated.
     - ``cold_lock_us`` of the model bench, whose cold start runs the controller's band search.
   * - DR-14
     - Committed parameter sets can drift from the circuits.
     - lesser
     - A row of the project's own fails CI past 10 %.
     - ``parameter_drift_pct`` of the model bench, held by ``model_parameters`` in
       ``signoff/kuntap.toml``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - A band accepted near the top of the window keeps under 1 % of reach. After standby at
       87.5 MHz, vctrl pins at its upper end with P8 still 0.75 ns late, both flags stay low, and
       the controller reports lock.
     - serious
     - The window generator also flags vover while vctrl stays above its usable range and vunder
       while it stays below.
     - The window generator's range comparators (``window_static`` block deck), and the logic
       bench's drift cases. One of them, a drift out of the kept band, is a listed miss in
       ``tests/cases/logic_misses.toml``, because every band of the present line reaches far
       enough that no new search follows.
   * - R2-2
     - A flip-flop pulse generator that is armed at an arbitrary time pairs P0 with the P8 edge
       of the same launch, so it reads D instead of D - T, and the pairing persists. The
       behavioural loop showed it from a 650 ps start: vctrl ran to its upper end.
     - serious
     - The pulse generator is armed only in the middle of the cycle and held cleared while pwin
       is low, so P8 of launch k-1 always pairs with P0 of launch k.
     - Loop bench from a start with P8 early, and the whole transistor loop at tt from an empty
       line 9T/64 short (``python3 -m kuntap.loop --corner tt --full --start-ratio 0.859
       --cycles 68``, outside CI, recorded in ``doc/notes/loop.md``): every compared pair was
       P8 of the launch before P0's, and the error settled within 10 ps.
   * - R2-3
     - Static phase error is never simulated with mismatch. With a 1 ns reset delay, 5 % of
       integrator mismatch alone gives 50 ps.
     - serious
     - A fixed-seed mismatch bench of ``kt_pdcp`` printing its input-referred time offset, and a
       row of our own holding that offset plus the nominal static error to 60 ps.
     - The mismatch bench (``python3 -m kuntap.pdcp_offset``, row pdcp_offset_mismatch and the
       goal pdcp_offset_and_static_error_ps, twenty samples at tt). Both are missed and stand in
       ``signoff/pending`` with their best figures.

Review of the first transistor loop
-----------------------------------

The first transistor loop was read as netlists and waveforms, run through CI on a clean clone, and
run again at tt with other stimuli (a start below the line's working range, 87.5 and 62.5 MHz at
40 and 60 % duty, one reference pulse dropped in lock, a 1 us reference stop).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-15
     - vctrl below the line's working range at tt: no edge leaves cell 0, mon0 never clocks the
       window generator, and vunder, vover and pwin all stay low, so the controller sees
       neither flag.
     - serious
     - The window generator is clocked from the reference ahead of the line, and a line that
       delivers no P8 edge in time reads as too slow (vover, source current) at any vctrl.
     - Loop runs from vctrl at 0 V and at vdd at tt and ss_hot (``python3 -m kuntap.window
       dead``, 230 and 260 cycles), recorded in ``doc/notes/window.md``: the right flag at both
       rails until pwin opens, in cycle 77 to 213, and then lock with no flag.
   * - DR-16
     - During band search the 5 uA recovery current flows through the preset switch and moves
       vctrl by 13 to 16 mV at ss_hot, so a band near a threshold toggles its flag.
     - serious
     - No recovery current while the preset is closed.
     - Window generator, bias and loop capacitor at ss_hot with the preset closed and the line at
       0.85 T, 40 cycles (``python3 -m kuntap.window preset-recovery``): vctrl within 0.003 mV of
       v_preset.
   * - DR-17
     - At every standby exit a cleared flop raises vover with its source current until the first
       mon0 edge, and the first sample then reads vunder.
     - serious
     - Flags and recovery held off until two valid samples after reset or standby.
     - Window generator at tt through a standby exit, six periods, no .nodeset
       (``python3 -m kuntap.window standby``): no false flag with the line in the window.
   * - DR-18
     - The preset recharges about 17 pF through about 2.7 kOhm (45 ns at tt, 62 ns at ss_hot),
       so 0.1 us leaves vctrl 0.1 to 0.2 V short.
     - serious
     - The controller holds the preset for at least five time constants and releases it after
       two flag-free samples; the model takes the measured preset time.
     - kt_top at ss_hot from vctrl at 0 V through the preset (``python3 -m kuntap.window
       preset-time``): 58 ns, within 3 mV after 316 ns. The model's relock figure uses the
       time constant that its own bench measures.
   * - DR-19
     - Standby entry can leave a starved node floating mid-rail with crowbar current (inferred).
     - serious
     - The controller drops pump_en and waits three periods before it raises the one standby
       pin. The receiver gates the reference on that edge, and ``kt_vcdl_bias`` cuts the line's
       bias only after the RC time of a delay node (69 ns at ff_cold to 130 ns at ss_cold), so
       the edges in flight leave the line first; the exit is not delayed.
     - Four-phase block bench of ``kt_top`` (``python3 -m kuntap.standby entry --corner C``,
       outside CI), recorded in ``doc/notes/standby.md``: before the change every phase left
       starved nodes mid-rail at tt, ff_cold and ss_cold (up to 56 uA more at ff_cold); after it
       none, and every phase settles within 2 uA of the idle-line current. The standby bench of
       CI takes four copies of ``kt_top`` into standby on the synthesised controller's own edge,
       at four phases of their references, and reads no node mid-rail at tt.
   * - DR-20
     - One reference pulse lost in lock pairs P8(k) with P0(k+2); the loop run at tt gave +407 ps
       and about 20 cycles to recover.
     - serious
     - The pulse latches clear when the second edge of a pair is more than T/4 late, and the
       window generator raises vunder and its sink current only after two under samples in a
       row, while pwin still closes on the lone sample after a long period.
     - Whole loop at tt in lock with reference pulse 14 dropped (``python3 -m kuntap.pdcp
       loop_drop --corner tt --band 3 --trim 8 --vstart 0.7865 --cycles 28 --drop 14
       --maxstep 16.5``),
       recorded in ``doc/notes/pdcp.md``: no flag, vctrl moved by 0.1 mV at most, and the error
       stayed within +7.2 ps (+7.8 ps on the later 8.5 um stale-pair ramp), where the netlist
       without the second under flop reached +234 ps;
       ``tests/test_model.py`` for the model's flag rule.
   * - DR-21
     - The step segments were judged against the first start error, so a loop that ignored the
       period steps still read locked.
     - moderate
     - Each step segment is judged against its own step.
     - The loop bench's settling run judges each segment against its own starting error.
   * - DR-22
     - The line worked near threshold: band 3 gain 66, 95 and 128 ns/V over the corners, and
       v_preset followed vdd, so at ff_cold no band acquired below 573 MHz.
     - serious
     - A V-to-I stage in ``kt_vcdl_bias`` and v_preset from its replica in ``kt_bias``.
     - Line bench at every corner (range rows, gain at the lock point): 39 to 70 ns/V at lock
       over the corners, against 66 to 128 before. The short transistor run at ff_cold once at
       reltol=1e-3 and once at 1e-4 (``doc/notes/reltol.md``): static error 4.54 and 4.97 ps,
       dj 44.8 and 46.1 ps pp, so the tolerance is not what set the wander.
   * - DR-23
     - The loop ran band 3 at every corner, at a loop factor near 0.6 at ff_cold.
     - serious
     - The loop bench picks the band by the controller's rule from its own block measurements and
       the trim from the trim table.
     - The loop bench prints the band and trim it used at each corner.
   * - DR-24
     - The transistor loop costs 15 to 24 s of one core a reference cycle here, so CI ran 70
       minutes.
     - serious
     - The specification's two-run form: settling on the model with the corner's block
       measurements, and a short transistor run started at the probed lock point with one
       period step. The whole transistor run stays as ``make loop-full``.
     - CI's time per bench, recorded in the README.
   * - DR-25
     - The upper threshold is 8T/7, the range rows counted vctrl where no edge passed, power was
       averaged over time points, and the comparator offset was measured at trim 8 only.
     - lesser
     - Measured thresholds; range counted only where the line delivers every edge; power
       integrated over time; offset measured at the corner's trim.
     - Line bench, loop bench, and ``tests/test_bands.py``.
   * - DR-26
     - At ss_hot the loop factor was near 0.1 at trim 8 and the error settled toward +18 ps.
     - moderate
     - The band-indexed trim cannot tell tt from ss_hot, since both lock in band 3, so the corner
       spread is taken out in the loop itself: the loop capacitor is a thin-oxide varactor, whose
       capacitance falls at ss and rises at ff with K_pd and K_dl, and the comparator's window is
       an RC time of high_po and small MIMs with a capacitor trim in place of a ramp on the bias
       current. The trim table holds 8 for band 3 and 1 for band 4. The offset is measured at the
       trim code and lock vctrl of the band that band search takes.
     - Block runs recorded in ``doc/notes/loop_factor.md`` (three attempts), the line bench's
       transfer at each corner's trim, and the model bench in the clean-clone CI run of 21
       December (commit 9ccf6a2, with the wider V-to-I stage): loop factor 0.218, 0.144 and 0.186
       and bandwidth 2.95, 1.86 and 2.47 MHz at tt, ss_hot and ff_cold (model).

Review of the converged comparator
----------------------------------

The comparator's transfer and the loop bench's readings were checked against the simulator's time
step and against a whole-loop run from a preset start.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-29
     - The comparator's block runs stepped at 50 ps and the loop at 33 ps, where the transfer is
       off by up to half at single errors and not monotonic at small errors, so K_pd, the loop
       factors and the model agreement rested on a numerical error.
     - serious
     - Every comparator run that gives a figure (the model's sweep, the line bench's transfer,
       and the start and drop benches on the same deck) steps at 5 ps, where every charge of the
       model's sweep lies within
       0.8 % of a 2.5 ps run at every corner and both trim codes; the parameter sets were
       measured again at that step.
     - The convergence table in ``doc/notes/pdcp.md``; the loop's own step in
       ``doc/notes/loop.md``.
   * - DR-30
     - The charge at ff_cold and trim 1 fell from +500 to +1000 ps, and at two crossing
       corners the earlier comparator gave almost no charge at 2000 ps.
     - serious
     - At the converged step the charge grows with the error out to 2000 ps at every sign-off
       corner and both codes of the trim table, so the fall at ff_cold was numerical. At ff_hot
       and ss_rc_low the stale-pair clear fired before the later edge of a 1.5 to 2 ns pair; its
       ramp is now an 8.5 um MIM, 2.6 ns after a lone edge at ff_hot. The line bench sweeps out
       to 2 ns with 750 and 1500 ps added, at every code of the trim table.
     - The rows ``pdcp_saturation_hold`` (least charge beyond saturation, at least 80 % of the
       saturated charge) and ``pdcp_grows_to_saturation`` in ``signoff/kuntap.toml``; the
       crossing corners in ``doc/crossing_corners.md``.
   * - DR-31
     - The static error was the mean of the last six errors after one +0.5 % step, where the
       step had not decayed (0.3 to 2.6 ps against about +6 ps from a preset start), and the
       loop bench took its band from the committed parameter set.
     - serious
     - The short run steps the period by +0.5 % and back, each for at least three of the model's
       time constants, and reads the static error on the two records averaged cycle by cycle,
       which must wander by under 5 ps over the last six cycles or the loop is not counted
       locked; the jitter is read on the last six cycles of each step. The bench takes its band
       from its own line probe at v_preset by the controller's search, and runs at 16.5 ps,
       because at 33 ps the static error at tt moved by a quarter of itself.
     - The whole loop at tt from a preset start (``python3 -m kuntap.loop --corner tt
       --preset-start --cycles 80 --maxstep 16.5e-12``) settled at +4.55 ps against the loop
       bench's 4.51 ps at the same step; both recorded in ``doc/notes/loop.md`` with the 33 ps
       figures; ``tests/test_loop_settle.py``.
   * - DR-27
     - The loop capacitor was seventeen cap_var_lvt varactors, whose capacitance moves with vctrl
       (about 10.3 pF at 0.5 V against 12.8 pF at the lock point at ss_hot) and whose model
       carries no gate leakage at 125 C.
     - serious
     - One cap_mim_m3_1 of 80 by 80 um, 12.9 pF at tt, 14.4 pF at ss_hot and 11.5 pF at
       ff_cold. The spread of the loop factor over corners and references is left to the trim
       calibration (DR-28).
     - The model, line and loop benches in CI on the MIM; the planted fault
       ``model_loop_cap_units`` now draws the MIM at twice its side.
   * - DR-28
     - The trim is a table by band, so the loop factor follows whichever band the reference and
       the corner select.
     - serious
     - The trim is a calibration. After the first lock the controller stops the pump, drives
       about 0.55 uA into vctrl from kt_pdcp (pin cal) and counts reference cycles until vunder;
       a N is about K_pd ln(1/theta_under)/I_cal at any corner, band or reference, and a
       count-to-trim table read by the RTL and the model picks the code. The trim spans 3.4 to
       1 of K_pd (window units and the pump mirror's gain bit). On the committed sets a is 0.161
       to 0.231 at three corners by three references. The line and loop benches take band and
       trim from the controller's sequence on the model and fail where their own line takes
       another band.
     - Model bench rows of the project's own: loop factor 0.15 to 0.25 and bandwidth 1.5 to
       4.5 MHz at 62.5, 75 and 87.5 MHz; the cocotb bench's calibration cases, RTL against the
       model at nine points; the band check in the line and loop benches.
   * - DR-32
     - The model's relock and cold lock follow another sequence than the controller's, without
       the comparator's start-up.
     - moderate
     - ``kuntap.calibration.Sequencer`` is the controller's state machine cycle by cycle, with
       its counts read from the RTL source. The model carries the comparator's measured
       start-up after power-up and after a standby exit, and the bias block's measured restart,
       all three measured by the model bench at its corner.
     - relock_us at 75 MHz and relock_ref_low_us at 62.5 MHz (row of the project's own); the
       cocotb bench's count and trim against the model's.
   * - DR-33
     - The model is first order, while vbp and vbn follow vctrl about a cycle behind.
     - moderate
     - A rail bench (``kuntap.rails``) measures the share of a vctrl step that each compared
       edge sees, 0.29 to 0.46 for the edge in flight and 0.87 to 0.98 for the next, where the
       model had assumed 0.75 and 1. The model weights the delay at the vctrl of the last four
       cycles by those shares.
     - model_agreement at every corner (loop bench).

Review of the loop across the reference range
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-34
     - With trim 8 everywhere, the whole loop at 62.5 MHz and ff_cold (band 5, a = 0.52)
       overshot a +0.5 % period step by 7 % and the step back by 10 %, and at 87.5 MHz and ss_hot
       (band 2, a = 0.12) the error decayed by only 14 % a cycle. The overshoot row is judged at
       75 MHz only, and the first-order model printed none.
     - serious
     - The trim calibration (DR-28) holds a within 0.15 to 0.25 at both ends, and the model
       carries the rails' lag (DR-33). With the calibrated codes (trim 1 and 14) both ends settle
       without overshoot on transistors (schematic, loop bench at commit 837a92e, 23 December
       2026), with time constants within 4 % of the model's.
     - Rows of the project's own, overshoot_ref_low and overshoot_ref_high, held at none (model
       bench); ``make loop-reference`` at 62.5 MHz ff_cold and 87.5 MHz ss_hot, recorded in
       ``doc/notes/loop.md``.
   * - DR-35
     - At ff_hot band 7, the slowest, reads 0.80 T at v_preset at 62.5 MHz, so band search accepts
       no band and the loop locks, if at all, through the end band's try at a vctrl that the
       preset never visits. The calibration must still hold the loop factor there.
     - moderate
     - The model bench now runs through at ff_hot and ss_cold (late line points run again with a
       longer bound; an unsettled comparator start-up runs again over twice the cycles). On the
       model (model bench, 23 December 2026) the calibration there gives trim 1 at ff_hot and
       62.5 MHz (a = 0.100) and trim 11 at ss_cold and 87.5 MHz (a = 0.346), because I_cal follows the beta multiplier's current while K_pd
       does not. Three calibration sources were tried against K_pd over I_cal at seven corners
       (comparator notes); none holds it within 15 % at every crossing, so the point stays open
       in ``signoff/pending`` (crossing-calibration).
     - Preset starts on transistors (schematic, 23 December 2026), recorded in
       ``doc/crossing_corners.md``: ss_cold at 87.5 MHz
       locks at +2.0 ps, 7 cycles after release; ff_hot at 62.5 MHz had not locked 44 cycles
       after release (-90 ps, closing 11 to 18 ps a cycle), and from that run's last vctrl it
       holds about +16 ps.
   * - DR-36
     - The imports ran in a circle through line, model, blocks and noise, and the benches read
       the trim table from the model.
     - moderate
     - The calibration (``kuntap.calibration``) and the parameter sets (``kuntap.model``,
       ``kuntap/parameters/``) sit below the benches and import none of them. The benches
       import them at the top of the file.
     - ``tests/test_imports.py`` reads every module's imports and fails on a circle or on a
       bench imported from the model side. CI installs Icarus Verilog where it is missing.
   * - DR-44
     - On an eight-core 2.0 GHz machine the clean-clone CI of 697848a ran 12 to 13 ngspice at once
       throughout, and the line, model and loop benches passed their 60-minute time-outs. signoff
       ran eight jobs at a time while the line and model benches ran two decks each and the
       comparator's configuration ran eight of its own, and every comparator deck stepped at a
       fixed 5 ps, most of CI's simulator time.
     - serious
     - Every ngspice takes one of the cores less one simulator slots, lock files with a ticket
       queue, and the comparator's configuration runs one check at a time on the last core. The
       comparator decks let the truncation-error control (trtol 0.3) take up to 50 ps between edges,
       within 1.3 % of the fixed step at every corner (comparator notes). The loop bench queues
       ahead, keeps its slots between its decks and runs its probes side by side. The loop, model
       and most line decks use KLU, which moves no loop figure by more than 0.2 % (loop notes), and
       the model and line benches run their comparator codes in one deck each, every printed
       figure within 3 % at tt and ff_cold but the comparator's monotonic flag, which sits on its
       bound (model and line notes). Each bench prints its decks' wall and core minutes. The
       simulations fell from about 310 to 132 core-minutes alone, and the longest bench to 14.4
       minutes.
     - Clean-clone CI runs of 23 December 2026 on eight cores: e539a4d alone in 37.5 minutes and
       f181b2a, the same code, with two single-core simulations beside it in 40.1 minutes. Of 24
       December: 1b06102 alone in 22.7 minutes and 132 core-minutes, and 75883e8, the same code, with two
       single-core simulations beside it in 37.0 minutes and 188 core-minutes. At most seven
       simulators at once in every run; ``tests/test_spice.py`` holds the slots to their count, the
       queue's order and a bench's kept slots.
   * - DR-45
     - With kt_pdcp's extraction in place of its schematic the loop does not lock at tt, ss_hot or
       ff_cold, and every macro bench simulated the schematic.
     - serious
     - Not mended yet.
     - ``signoff/pending`` (pdcp-extracted).

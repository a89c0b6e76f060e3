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
     - ``pd_qsat_over_kpd_ps`` of the line bench at every corner. The relock case of the model is
       not built yet.
   * - DR-3
     - Free-running clocks on about 40 controller flops draw 76 uA, over the 50 uA standby row.
     - serious
     - Every flop behind a kit clock gate; the controller's standby share is 5 uA.
     - Standby bench, not built yet (controller not built).
   * - DR-4
     - The range rows counted range that band search cannot reach (ss_hot, band 0 at 87.5 MHz).
     - serious
     - Range rows count only what the loop can acquire from the measured thresholds; end bands
       try to lock before band_fail; the code 0 to 1 step stays under the window ratio.
     - ``fout_min_mhz``, ``fout_max_mhz`` and ``band_overlap_min_pct`` of the line bench, from
       measured thresholds. Logic bench cases at 62.5 and 87.5 MHz are not built yet.
   * - DR-5
     - A comparator pair with a tail device has no headroom at ff_cold, where the integrator
       peaks sit near 0.62 V.
     - serious
     - Comparator devices with grounded sources; current difference scaled by the trim; set
       point from a replica device.
     - Phase-comparator part of the line bench at every corner. The bandwidth row waits for the
       model.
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
     - Structure of ``kt_delay_cell`` and ``kt_delay_line``; the taps bench is not built yet.
   * - DR-9
     - Bandwidth was quoted as a·f_ref/2π instead of the -3 dB point of the sampled loop.
     - lesser
     - The exact -3 dB point of a/(z - 1 + a).
     - Model, not built yet.
   * - DR-10
     - Net leakage on vctrl costs I·T/K_pd of static error.
     - lesser
     - K_pd and C_loop raised together.
     - Static phase error row at ss_hot, in the loop bench.
   * - DR-11
     - v_preset needs a source of 2 kOhm or less, off in standby.
     - lesser
     - Divider of kit poly resistors behind a supply switch in ``kt_bias``.
     - Block bench ``benches/blocks/bias_*.sp``; relock row waits for the model.
   * - DR-12
     - The controller's clock behind the standby gate could never wake it.
     - lesser
     - The controller is clocked from ref_in ahead of the receiver's gate.
     - Structure of ``kt_top``; logic bench standby case not built yet.
   * - DR-13
     - Cold lock can take five search trials.
     - lesser
     - Budget updated.
     - Model, not built yet.
   * - DR-14
     - Committed parameter sets can drift from the circuits.
     - lesser
     - A row of the project's own fails CI past 10 %.
     - Model, not built yet.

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
     - See ``signoff/pending``; the retune and drift cases belong to the logic bench, not built
       yet.
   * - R2-2
     - A flip-flop pulse generator that is armed at an arbitrary time pairs P0 with the P8 edge
       of the same launch, so it reads D instead of D - T, and the pairing persists. The
       behavioural loop showed it from a 650 ps start: vctrl ran to its upper end.
     - serious
     - The pulse generator is armed only in the middle of the cycle and held cleared while pwin
       is low, so P8 of launch k-1 always pairs with P0 of launch k.
     - Loop bench from a start with P8 early; a start from an empty line 9T/64 short is not in
       CI yet.
   * - R2-3
     - Static phase error is never simulated with mismatch. With a 1 ns reset delay, 5 % of
       integrator mismatch alone gives 50 ps.
     - serious
     - A fixed-seed mismatch bench of ``kt_pdcp`` printing its input-referred time offset, and a
       row of our own holding that offset plus the nominal static error to 60 ps.
     - Not built yet; listed in ``signoff/pending``.

Design review: findings and what covers them
============================================

The plan was reviewed before design work (three reviewers with no part in it, reading the
requirements and the plan; hand arithmetic, no simulation). A second review of the plan listed
further cases; those that held are entered below (second review, case 1). Each row names the
test or the run that covers it. "Run" means a bench of ``signoff/argel.toml``; "test" means a
test of ``tests/``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - Trim bank driven straight by the two's-complement code: the step from code -1 to 0
       switches all 15 units, moving the common-mode source drop; the outer thresholds jump by
       about 15 mV and one comparator steps backwards. Parallel conductances alone give steps
       from 1 to 36 mV.
     - blocks trimmed_transitions, enob_after_trim
     - Complementary offset-binary drive (u = C + 8 under the INP device, ~u under the INN
       device, four local inverters in each comparator), 15 units on at every code, base of
       about 20 units. Steps measured 5.0 to 15.6 mV at tt, 1.4 to 20.8 mV over the corners (run B
       of the README; wider than the plan's 6 to 10: the
       units were enlarged to keep the trim range at ss -40 C, see second review case 1).
     - Run ``flash`` prints ``step_min_mv``, ``step_max_mv`` and ``monotonic_faults`` at every
       corner; row ``trim_monotonic`` (project's own) holds ``monotonic_faults`` at 0. Test
       ``tests/test_meas_curve.py`` (a made-up non-monotonic curve must fail).
   * - R2
     - Threshold searches spanning only +-150 mV read a threshold outside the window as the
       window's edge: codes vanish from the ramp while the error figures read about 0; mismatch
       samples above +150 mV can never fail.
     - blocks convert rows; false passes of three rows
     - Every search spans its own ideal transition, a result within one step of an end is no
       crossing, and the bench fails. The plan's +-160 mV in eleven steps missed the extreme codes
       at the crossing ff 1.08 V 105 C (a threshold 161 mV from ideal; the bench failed, as it
       should): the window is now +-320 mV in twelve steps, still 0.156 mV.
     - Tests ``tests/test_meas_probes.py`` (a threshold outside the window raises; one at ideal +
       140 mV is found within 0.2 mV). Runs ``flash``, ``mismatch``, ``resolve``, ``drift`` all
       search through ``meas.probes.threshold``.
   * - R3
     - Trim search rounding by a fixed bias of 2.5 staircase steps: the error lands anywhere in
       [-3.9, s - 3.9] mV for a local step s; at fast (steps about 15 mV) an offset of +11 mV
       stays at code 0.
     - blocks trimmed_transitions at fast
     - Unbiased successive approximation that keeps the signed distance of the last kept and
       last dropped trial codes and returns the nearer. Until the RTL search exists, the
       stand-in in ``meas.curve.nearest_code`` picks the nearest code from the measured curve.
     - Not built yet: the RTL search and its bench cases (local steps 5, 11 and 15 mV), listed in
       ``signoff/pending`` (trim_search). The stand-in: ``tests/test_meas_curve.py``
       (nearest code with the answer on either side).
   * - R4
     - ``resolve`` times a conversion whose SR latch output may already hold the new decision,
       so no crossing, no figure or a wrong edge; and only one direction is timed.
     - blocks resolve_time
     - One conversion at -50 mV (or +50 mV) from the threshold before each timed one; +2 mV and
       -2 mV both timed; the slower printed.
     - Run ``resolve`` at slow prints ``resolve_rise_ns`` and ``resolve_fall_ns``. Test
       ``tests/test_meas_timing.py`` (an output that never crosses, or already sits past its
       level, raises).
   * - R5
     - CI time: with a flip-flop on each pin the whole-circuit bench is about 746 devices and
       one ``flash`` run is 31 to 45 min of serial work, over the run limit.
     - costs CI time; blocks rows on a time-out
     - Inverter pin loads; transitions read off the ramp (+-0.78 mV); each comparator's 16 codes
       in one ngspice run, seven workers; ``minutes`` set; no fault on a ``flash`` row.
     - README section "Run time" (time points per conversion, CPU of each bench, CI's wall time).
   * - R6
     - Mismatch budget: nominal thresholds at -4 +- 20 mV with sigma 10 mV leave 3.0 sigma for
       every one of 40 samples: one seed set in ten misses.
     - costs margin on untrimmed_outer_mismatch
     - sigma <= 8 mV, nominal thresholds within -4 +- 15 mV.
     - Run ``mismatch`` at slow, -40 and 105 C, 40 samples; worst sample and sigma in the README.
   * - R7
     - Drift budgets inconsistent (40 mV over -40..105 C implies 21.5 mV over 27..105 C).
     - costs margin (stretch, trim range)
     - -40..105 C swing <= 30 mV.
     - Run ``drift`` (stretch) at tt; the nominal thresholds at -40 and 105 C from ``mismatch``
       and the block runs, in the README.
   * - S1
     - Second review, case 1: steps of 5 mV at a corner leave correctable offsets of -40 to
       +35 mV; a die whose outer comparator sits at -54 mV untrimmed passes the untrimmed row
       and cannot be trimmed. Held: the first bank (0.15 um units) gave +35/-35 mV at ss -40 C.
     - blocks trimmed_transitions on a die that passes untrimmed_outer_mismatch
     - Units enlarged to 0.31/0.52 um. ``flash`` prints ``trim_up_mv`` = t(-8) - t(0) and
       ``trim_down_mv`` = t(0) - t(7), the smallest over the seven comparators.
     - Rows ``trim_range_up`` (at least 54 mV) and ``trim_range_down`` (at least 46 mV) of
       ``signoff/argel.toml`` at every corner. Test ``tests/test_meas_curve.py`` (trim_range on a
       known curve).

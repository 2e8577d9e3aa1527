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
       about 20 units. The first cut's steps, 5.0 to 15.6 mV at tt and 1.4 to 20.8 mV over the
       corners (run B), led to D1; with the bank of D1, 6.9 to 15.4 mV over the three corners
       (run C of the README).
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
       should): the window was widened to +-320 mV in twelve steps; it is now +-256 mV in eleven
       (0.25 mV) for CPU (design review D6), which still holds the crossing's extreme thresholds
       (at most 161 mV from ideal).
     - Tests ``tests/test_meas_probes.py`` (a threshold outside the window raises; one at ideal +
       140 mV is found within 0.2 mV). The command benches (``flash``, ``reach``, ``drift``,
       ``trim_mismatch``) read their searches through ``meas.probes``; the plain decks
       ``mismatch`` and ``resolve`` print no figure when the search ends within a step of its
       window's edge (reading of benches/mismatch.sp and benches/resolve.sp).
   * - R3
     - Trim search rounding by a fixed bias of 2.5 staircase steps: the error lands anywhere in
       [-3.9, s - 3.9] mV for a local step s; at fast (steps about 15 mV) an offset of +11 mV
       stays at code 0.
     - blocks trimmed_transitions at fast
     - Unbiased successive approximation that keeps the signed distance of the last kept and
       last dropped trial codes and returns the nearer (``rtl/trim_search.sv``); when a comparator
       ends at u = 0, one extra pass measures code -8 so that the nearer of -8 and -7 is returned
       too (doc/notes/trim_search.md).
     - Bench ``logic`` (row ``search_bench``): the RTL on the model over the cases of
       ``tests/cases/search`` (local steps 5, 11 and 15 mV, uneven steps, offsets where
       truncation or a fixed bias picks the farther code, the ends of the range, staircases that
       start mid-ramp), each within half its local step plus 0.78 mV. The planted logic fault
       ``tests/faults/trim_search_rounding_signed.patch`` (the rounding truncates) must fail it.
       ``flash`` trims with this search on the model at every corner; ``make trim-mismatch``
       trims 80 mismatched dies with it (README).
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
     - sigma <= 8 mV, nominal thresholds within -4 +- 15 mV. **Sigma missed by the first cut,
       met since E2**: 10.4 and 12.1 mV extracted (run C); with the 3/0.3 um latch 6.45 and
       7.57 mV (run M3 of the README). **Nominal thresholds missed**: at -40 and 105 C the means
       lie at -26.95 and +13.76 mV from ideal, -6.6 +- 20.4 mV (R7: the swing over temperature
       is larger than planned); the window's extremes, mean -/+ 3 sigma, still stand 7.7 mV and
       9.5 mV inside the row (own row outer_window_3sigma).
     - Run ``mismatch`` at slow, -40 and 105 C, 40 samples; own rows ``outer_offset_sigma``
       (8 mV) and ``outer_window_3sigma``; worst sample, mean and sigma in the README.
   * - R7
     - Drift budgets inconsistent (40 mV over -40..105 C implies 21.5 mV over 27..105 C).
     - costs margin (stretch, trim range)
     - -40..105 C swing <= 30 mV. **Missed**: 38 mV in run C; 40.7 mV for cmp_p150 with the
       present sizes (the mismatch means of run M3) (the outer pairs' swing is the threshold's gain with the pair's overdrive,
       not fixed by re-centring; ``make centre``, 00:11 UTC: 40.75 and 41.5 mV for cmp_p150 and
       cmp_m150, 18 to 30 mV for the inner ones). The stretch row ``drift_105c`` is met
       by 0.125 mV in run M3 (24.875 mV at tt).
     - Run ``drift`` (stretch) at tt; the nominal thresholds at -40 and 105 C from ``mismatch``
       and the block runs, in the README.
   * - S1
     - Second review, case 1: steps of 5 mV at a corner leave correctable offsets of -40 to
       +35 mV; a die whose outer comparator sits at -54 mV untrimmed passes the untrimmed row
       and cannot be trimmed. Held: the first bank (0.15 um units) gave +35/-35 mV at ss -40 C.
     - blocks trimmed_transitions on a die that passes untrimmed_outer_mismatch
     - First fix: units enlarged to 0.33/0.52 um; the present bank (D1) has 0.15/0.52 um units
       over a base of about 25 units. ``flash`` prints ``trim_up_min_mv`` = t(-8) - t(0) and
       ``trim_down_min_mv`` = t(0) - t(7), the least over the seven comparators.
     - Rows ``trim_range_up`` (at least 54 mV) and ``trim_range_down`` (at least 46 mV) of
       ``signoff/argel.toml`` at every corner. Test ``tests/test_meas_curve.py`` (trim_range on a
       known curve).

Review of the first cut (D1 to D9)
----------------------------------

The first cut that landed was reviewed against the specification and its own figures (design
review, second table). Each row names its fix and the test or run that covers it; the figures
are those of run C of the README (``.ci/run`` from a fresh clone) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - D1
     - Trim step coarse and uneven where the die is fast: largest step 20.8 mV at fast, 27.0 mV
       at ff 1.08 V 105 C; the bank base was 9.1 units, so the end steps were 1.75 times the
       centre ones. A die halfway between two codes 19 mV apart sits 9.5 mV off.
     - blocks trimmed_transitions on mismatched dies at fast
     - Units 0.15/0.52 um, base of about 25 units (MOS in triode in parallel with rppd, scaled
       per comparator to its branch current), so that steps stay within a factor 1.3 from slow to
       fast (doc/notes/comparator.md, failure 15).
     - Run ``flash`` prints ``step_min_mv``, ``step_max_mv``, ``trim_up_min_mv``,
       ``trim_down_min_mv`` at tt, slow and fast; own rows ``trim_step_max`` (16 mV),
       ``trim_step_min`` (3 mV), ``trim_range_up`` (54 mV), ``trim_range_down`` (46 mV).
       ``make trim-mismatch`` (outside CI): 40 mismatched dies of cmp_p150 at fast and at slow,
       each trimmed by the search on its own partial model; README.
   * - D2
     - Block runs 4.5 mV from the whole circuit at fast (2.7 at tt): the model would fail
       model_agreement (5 mV) as soon as it exists.
     - blocks model_agreement; costs margin on trimmed_transitions
     - Block runs carry what the whole circuit has: one replica per sibling read from its
       netlist, with its wire loads; the real clock driver and the siblings' clock load; trim
       pins through kit inverters (doc/notes/comparator.md, failure 11).
     - Locked row ``model_agreement`` (``flash.model_error_mv``: the model's transitions at the
       search's codes against the ramp's, at every corner), with ``model_whole_error_mv``
       printed against the closed-loop searches. ``flash`` prints ``block_error_mv``, the block runs against the whole circuit's
       transitions found by a closed-loop search in the whole circuit (0.125 mV; the staircase's
       +-0.78 mV reading left too little of the 2.5 mV, doc/notes/comparator.md, failure 16),
       and ``block_ramp_error_mv``, the same against the ramp; own row ``block_agreement``
       (2.5 mV) at every corner. Test ``tests/test_benches.py`` (the
       replicas are read from the netlists; benches/siblings_p150.inc is up to date).
   * - D3
     - Trim gate lines not static: T3B dipped 240 mV at every clock edge; the carry step 1.41 mV
       against 6.6 to 8.4 mV; benches drove the pins from ideal sources.
     - costs margin; the benches did not represent silicon
     - Per bit two inverters inside the comparator sized per unit of weight, 2 um^2 of MOS
       decoupling per unit on every line; every bench drives the pins through a kit inverter and
       10 fF (doc/notes/comparator.md, failure 10).
     - ``flash`` prints ``carry_dev_pct``; own row ``trim_carry`` (30 %). Bench ``trim_dip`` of
       ``signoff/cmp_p150.toml`` (extracted, code 0) prints the lines' dip; its row
       ``trim_line_dip`` (20 mV) at tt, slow and fast.
   * - D4
     - Transitions read off the 1.5625 mV staircase as whole steps: 13.2 mV from ideal reads
       12.5 mV and passes.
     - a row could pass a failing circuit
     - Every error is reported as a bound: the distance read plus half a step (0.78 mV).
     - Test ``tests/test_meas_ramp.py`` (a transition 13.2 mV from ideal must read over
       12.5 mV); ``flash`` prints ``trim_error_mv`` and ``block_error_mv`` as bounds.
   * - D5
     - A fused code does not hold over supply: the bank follows VDD through its gate drive (at
       ff 105 C the outer step is 15.2 mV at 1.32 V, 19.8 mV at 1.08 V).
     - costs margin; the datasheet must say it
     - Measured and stated, not reduced: ``make supply-table`` (trimmed at 1.2 V 27 C by the
       search on the model, every threshold at 1.08 and 1.32 V, -40 and 105 C and the four
       combinations, block runs): up to 34.6 mV at 1.32 V 105 C, a gain of the whole threshold
       set (datasheet, "A fused code over supply and temperature"). The reduction the review
       asks "where the circuit allows" was not tried; it stays in ``signoff/pending``
       (supply_table).
     - ``make supply-table`` and its datasheet table and plot; its own stretch row
       (``signoff/supply/argel_supply.toml``, outside CI) is missed.
   * - D6
     - CI cost 193 to 231 CPU-minutes; every ``flash`` corner hit its 40-minute limit.
     - a landing could time out
     - One transient per search (stop, alter, resume), fewer probes where the resolution allows,
       reltol 1e-3 in the block runs and the plain decks, the ramp at 2e-3 and 300 ps once the
       block-to-whole distance came from a whole-circuit search, shorter power and mismatch
       runs; rows unchanged (doc/notes/comparator.md, failures 12, 14 and 16).
     - ``.ci/run`` under ``time`` from a fresh clone: README, run C (54.3 CPU-minutes, 7 min 55 s
       wall) and run J with the model, the trim search and its flow (51.0 CPU-minutes, 8 min 32 s
       wall).
   * - D7
     - The seven comparators generated by cells/gen_cmp.py.
     - conformance
     - Seven hand-written netlists, one a file, each with its sizing comments; the generator
       and its test are gone; benches read sizes from the netlists.
     - Reading cells/ (done for this entry); ``tests/test_benches.py`` reads the replicas from
       the netlists.
   * - D8
     - Documents disagreed with the netlists (base size, unit size, clock driver's fingers, trim
       step, trim polarity stated nowhere).
     - documentation
     - Sizing summary in doc/notes/comparator.md rewritten from the netlists; the datasheet
       states the polarity (a positive code lowers the threshold) and the steps per corner.
     - Reading.
   * - D9
     - meas/cli.py used by no bench.
     - dead code
     - Removed, with its 12 tests.
     - Reading.

Third review: the landed design (E1 to E5) and the plan beyond the specification (B1 to B5)
-------------------------------------------------------------------------------------------

E1 to E5 were found in the design that landed with the specification met; their fixes are in,
with the figures of run M3 of the README (``.ci/run`` from a fresh clone) unless a row names
another run. B1 to B5 were found in the plan's background trim against an auxiliary SAR (the
specification's later mode, not built yet): the plan carries each fix, and the tests that must
cover them are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - E1
     - ``power`` at +-175 mV: cmp_m150 at code 0 tripped at -180.4 mV at tt, so THERM0 never
       fell and CODE0 never toggled, while the deck and the datasheet said every output
       toggles.
     - costs margin and a false statement
     - The input alternates at +-250 mV, beyond every code-0 threshold at every corner; the deck
       reads each THERM and CODE pin before each capture edge and counts those that took a full
       level and changed at every measured conversion (doc/notes/power-and-latch.md).
     - Run ``power`` prints ``toggled_pins`` and prints ``power_mw`` only when all ten toggled
       (10 pins and 0.423 mW at tt, run M3); a copy of the deck at +-120 mV counted 8 and printed no power (ngspice,
       00:02 UTC).
   * - E2
     - Offset sigma of the extracted outer comparator 10.4 / 12.1 mV at slow (budget 8): the
       untrimmed row's +46 mV edge was 2.5 sigma away; at fast a 3-sigma die needed about
       84 mV of downward range where the least of the seven had 79; trim_reach (25 mV) rested
       on the budget, not on the measured sigma.
     - costs margin on untrimmed_outer_mismatch; trim yield at fast
     - Latch cross pairs 3/0.3 um in four fingers (three times the area) in all seven; every
       comparator drawn and re-centred on its extraction, the outer two placed for 27 mV of
       reach (doc/notes/comparator.md, failure 18). Sigma 6.45 and 7.57 mV at -40 and 105 C (run M3); trim_reach
       covers all seven at every corner, its bound 25 mV, above three times the measured sigma.
     - Run ``mismatch`` (own rows ``outer_offset_sigma`` at 8 mV and ``outer_window_3sigma``);
       row ``trim_reach`` on flash's block runs of all seven at every corner (``flash.reach_mv``;
       least 26.4 mV, at fast, run M3); ``make trim-mismatch`` (outside CI) on the new sizes,
       README.
   * - E3
     - Estimated wire loads missing on schematic nets that cross a block: the SR latch's inner
       nodes, DP/DN to the latch, trim and CODE routes in the macro.
     - the schematic runs were lighter than silicon
     - Loads from the drawn comparator's extraction (0.25 fF/um in a bundle, 0.1 fF/um alone) on
       QI, QBI, QBX, NA, NB, NO, ND, DP/DN (2 fF, also in the block runs), TRIM (5 fF) and CODE
       (4 fF) (doc/notes/power-and-latch.md). The comparators, drawn, bring their extraction.
     - Reading cells/sr_latch.spice and cells/argel.spice; run ``sr_latch_tb`` (row
       ``latch_hold``) with the loads; every ``argel`` bench includes them.
   * - E4
     - The datasheet said that a decision cut short by the precharge keeps the previous THERM;
       with the NAND latch DP = DN = 0 forces Q = 1 and the precharge then releases SB and RB
       together. Nothing simulated it.
     - false statement; metastability at the consumer
     - Simulated. At the threshold +-0.1 uV the comparator finished every decision (at worst
       during the precharge's first 0.3 ns) and THERM stood at a full level; driven both-low in
       a deck of the latch alone and released with a skew, it lands on 0 or 1 by the skew and is still
       between levels at the next edge within about 8 ps of the balance. The datasheet now
       states this outcome and its rate (about 1 in 80,000 conversions at slow cut unfinished,
       an estimate on the regeneration time constant); the latch was not changed (its reset
       path keeps 1.5 ps of its 150 ps budget at slow).
     - Run ``undecided`` (slow; row ``latch_undecided``, undecided outputs at the next edge,
       0 in run M3), which could not fail (fourth review, F1); replaced by the bench
       ``unfinished`` and its rows ``unfinished_rate``, ``unfinished_dp_dn`` and
       ``unfinished_codes``, with a new SR latch; doc/notes/power-and-latch.md, F1; datasheet,
       "An unfinished decision".
   * - E5
     - Documents behind the design: the layout note's "not done yet" list, the comparator note's
       opening (a generator that was removed), R6 and R7 given as met.
     - misleads the next designer
     - Layout note rewritten for the seven drawn cells (its "not done yet" list names what was
       done and what is open); the comparator note's opening mended; R6 and R7 above marked
       missed or met with their figures.
     - Reading doc/notes/layout.md, doc/notes/comparator.md and this table.
   * - B1
     - The tracker's estimate assumes an input spread evenly over its window: a current sense
       idling at 0 mV with 1 mV rms of noise reads e = 24.6 mV and moves the code the wrong way;
       a sine's density at +-150 mV makes the outer codes toggle.
     - blocks the background mode
     - Binned estimate: each bin's disagreement fraction times its width, summed between ideal
       and the threshold; a bin with too few samples leaves e undecided and moves nothing
       (architecture, "Tracking rule").
     - Not built yet (the background trim): a model bench with a DC input plus 1 mV rms of seeded noise at
       each ideal transition, and a steady sine: no code change over 2^20 conversions once
       converged.
   * - B2
     - A fixed hysteresis of 8 mV against a 17.9 mV step leaves a mid-step transition moving at
       every block; with 350 window samples a code at +7.5 mV moves falsely in 31 % of blocks.
     - blocks the background mode; breaks the error budget
     - Move only when abs(e) exceeds h by three standard errors of its own count, the count
       capped at 16384; h per comparator at half its own step, learned from its own moves.
       Budget 8.95 + 0.45 + 2.0 + 0.5 = 11.9 mV.
     - Not built yet (the background trim): the model bench of B1 at every corner, with each
       comparator's largest step.
   * - B3
     - A SAR offset fused at one condition drifts with temperature (the flash comparators'
       sigma moved 10.4 to 12.1 mV from -40 to 105 C): a 3-sigma die moves about 0.9 mV.
     - costs the error budget
     - A zero conversion (top plates tied to the common mode) every second SAR sample; the
       tracker subtracts its running mean.
     - Not built yet (the background trim): the SAR bench at every corner prints the zero conversion's
       code; the model's SAR carries the offset and its drift.
   * - B4
     - The SAR's whole 256-step staircase in co-simulation is 4096 clock periods, 14 to 29
       CPU-minutes a corner, over the CI budget.
     - costs CI time
     - At the corners, the steps within +-W of the seven transitions only; the whole staircase
       at tt as a make target outside CI, recorded.
     - Not built yet (the background trim): the README's CPU table.
   * - B5
     - Ungated soft logic: about 270 flip-flops on the 200 MHz clock take 0.16 to 0.5 mW, above
       the SAR's 0.1 mW.
     - costs power
     - Clock-gate ``trim_track`` on ``valid`` and ``sar_logic`` outside its active periods.
     - Not built yet (the background trim): the flow's power report with that activity, printed by the
       flow bench.

Fourth review: the seven comparators drawn (F1 to F7)
-----------------------------------------------------

F1 to F7 were found in the design with the seven comparators drawn (SIGNOFF PASS on every
configuration, run M3 of the earlier README); each was checked by the reviewer against the files
and, where a run could settle it, by a run outside the project. Their fixes are in; the figures
are from the runs named in each row and in the README's results (run P, ``.ci/run`` on commit
fb52a4d).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - F1
     - The row latch_undecided could not fail: the threshold moves with the previous decision by
       3 to 14 uV, so no decision cut short reached the latch. With the clock's high phase cut
       short, the SR latch flipped up to 4.33 ns after the clock edge; its core regenerated in
       about 0.77 ns per factor e at slow (0.3 um feedback devices against the output NAND's
       2.5 um gate), against 2.4 ns from the precharge to the capture edge: a THERM bit short
       of a full level at the capture edge of the order of 1e-8 a conversion at slow, and CODE
       then possibly outside the two right answers (cmp_m100, cmp_p50).
     - a code error beyond one LSB several times a second at slow (estimate); a row that could
       not fail
     - A new SR latch: Q's set and reset paths off the core (SB raises Q in one stage, RB lowers
       it in two), the core a NOR pair behind input inverters, its nodes carrying only each
       other's gates; at its final sizes (12 um core, 1/2 um input inverters, after the output
       stage below) the core regenerates in 0.085 ns per factor e at ss -40 C; set 105.5 ps,
       reset 144.9 ps at slow (budget 150). The bench ``unfinished`` (cmp_p50 extracted with
       the latch, the encoder held at its transition, the pins' loads) measures the
       comparator's time constant (normal clock) and the latch's (clock cut short, the input
       bisected to the boundary and stepped away; the cut transient at reltol 1e-6, where 1e-5
       left the fit 30 ps of scatter) and estimates the rate: log10 -12.60 at slow, -47.0 at tt,
       -187.7 at fast; -8.51 at slow with the old latch (doc/notes/power-and-latch.md, F1, with
       every attempt). latch_undecided and its bench are replaced by the new rows. DP and DN
       were both below half VDD in about one conversion in 100 at tt and fast (the
       comparator's output stage): see the row below.
     - Run ``unfinished`` at every corner: rows ``unfinished_rate`` (at most -12),
       ``unfinished_dp_dn`` (0) and ``unfinished_codes`` (0); stretch row
       ``unfinished_code_rate`` (CODE at the capture edge less the encoder's delay, missed:
       -7.74 at slow; on ``signoff/pending``); ``sr_latch_tb`` (``latch_hold``).
   * - F1 (DP, DN)
     - DP and DN both below half VDD for 0.1 to 0.3 ns while the comparator decides inputs
       within 0.2 to 0.4 mV of its threshold, at tt and fast (found by the bench ``unfinished``;
       the same with either latch): the O nodes fall together below the first output
       inverter's switching point before they split.
     - breaks the plan's rule (never both asserted); the latch rides through it
     - Checked on the waveforms: the latch's metastable level (0.556 / 0.502 / 0.639 V at tt /
       slow / fast) lay below the first inverter's switching point (0.620 / 0.551 / 0.686 V). The
       first output inverter is NMOS-heavy and its NMOS long (switching 54 to 125 mV below that
       level), the second NMOS-heavy: DP and DN never both below half VDD at any corner (the
       higher of them at least 1.12 / 1.01 / 1.24 V; doc/notes/comparator.md, failure 21). It
       loads O1 and O2 more: the comparator's regeneration slowed (157 against 127 ps at slow)
       and the rate at slow fell to -11.17; the comparators' cross pairs at 6/0.3 um in four
       1.5 um fingers (145 ps; doc/notes/comparator.md, failure 22) and the SR latch's 12 um
       core with stronger input inverters bring it to -12.60 (F1 above).
     - Run ``unfinished`` (row ``unfinished_dp_dn``) at every corner.
   * - F2
     - The extraction's wiring capacitors (Magic's fixed values) stayed nominal at slow (wcs)
       and fast (bcs), where the kit's cparasitic moves by +-10 %: about +-1.5 mV of threshold
       and part of the decision time never simulated.
     - margins thinner than the corner's effect not shown
     - layout/merge_fingers.py writes every wiring capacitor with ngspice's multiplier
       ``m={cap_cpara}``, the kit's capacitance corner factor (1.1 at wcs, 0.9 at bcs); the
       forms ``c={...*cap_cpara}`` and a kit cparasitic instance were refused by signoff's
       extraction check, this one is read (Magic's nominal 153 fF) and reaches the simulation
       (an RC of 1 kohm and 1 pF: 1.000, 1.100, 0.900 ns at typ, wcs, bcs). On the seven it
       moves the codes' -8 and +7 thresholds away from zero by 0.25 to 1.25 mV at slow and
       toward zero by 0.25 to 1.5 mV at fast: trim_reach 32.6 -> 33.1 mV at slow, 27.9 -> 29.4 mV
       at fast (doc/notes/layout.md, failure 8).
     - ``tests/test_merge_fingers.py``; every bench on the extractions (flash, reach, the
       comparators' own configurations) at slow and fast.
   * - F3
     - ``make trim-mismatch`` trimmed only cmp_p150; the trim yield of five comparators was
       never shown, and cmp_m150 at fast (least reach) left one code of range on 40 dies.
     - trim yield shown for one comparator of seven
     - One sample is one die: its seven comparators' block runs take disjoint parts of the
       seed's mismatch draw (found: without it the seven drew the same numbers, device by
       device), all seven trimmed by the trim search on the die's partial model; a summary per
       corner. 80 dies (commit ae6173f): every trim within +-12.5 mV, worst die 5.125 mV (slow)
       and 6.875 mV (fast) from ideal; least margin to an end of the range one code (cmp_m150
       and cmp_p150 at fast). The largest sigma measured over the seven, 8.63 mV (cmp_m50,
       fast), sets trim_reach's bound at 26 mV (was 25). On the comparators of run P (commit
       fb52a4d): 78 of 80 dies finished (two block runs failed, listed in the note), every
       finished trim within +-12.5 mV, worst 4.50 mV (slow) and 6.13 mV (fast).
     - ``make trim-mismatch`` (outside CI; README and doc/notes/trim_mismatch.md, failures
       too); ``tests/test_meas_trim.py``; rows ``trim_reach`` and ``reach_margin`` at 26 mV.
   * - F4
     - The stretch row drift_105c read 24.875 mV against 25 from block runs whose search
       brackets 0.25 mV, stated as met by 0.125 mV with the reading and the block-to-whole
       distance uncounted.
     - a stretch figure stated with more certainty than it has
     - ``drift`` prints its figure as a bound (half its 0.25 mV bracket added) and says it is a
       block-run figure; the README states the source and the block-to-whole distance beside it.
     - Run ``drift`` (stretch row ``drift_105c``); the README's results row.
   * - F5
     - Layout asymmetry cancelled by sizing: the O lines ran O2B, O1, O2, O1B, so O2 lay nearer
       CLK (0.27 against 0.17 fF) and O1B loaded DP 0.23 fF more than O2B did DN, a -7 mV
       offset common to the seven; cmp_z0's pair INP 2 x 1.0 um against INN 4 x 0.595 um
       (about 30 mV of narrow-width term); no end dummies.
     - systematic offset that silicon will not repeat; spends trim reach
     - O1 and O2 swap tracks beside the axis, O1B and O2B on one track as mirror images, the
       latch block's halves exact mirror images (the left stood 0.06 um further out): O1 and O2
       within 0.01 fF and their CLK coupling within 0.03 fF in all seven. cmp_z0 as two
       identical 4 x 0.55 um devices about a common centroid, its X straps swapped at the axis:
       code 0 at -3.7 mV at tt on its own bench before re-centring (its balance at 0, code 0 at -delta/2). An
       end dummy finger at each end of every pair row. All seven re-centred; the mirror pairs'
       wide devices then differed by 0.04 um (0.34 to 0.72 um before), and by at most 0.02 um
       once re-centred again with the 6/0.3 um cross pairs (doc/notes/layout.md, failures 7 to
       10; doc/notes/comparator.md, failures 20 and 22).
     - ``make extracted`` prints the matched lines' wiring and fails when O1 and O2 differ by
       more than 0.05 fF (meas/wiring.py, ``tests/test_meas_wiring.py``); ``make centre``.
   * - F6
     - CI took 61.9 CPU-minutes from a fresh clone (run R4), over its 60; 16 to 18 ngspice
       processes on 8 cores while flash's corners ran side by side.
     - a budget overrun before the SAR is added
     - Each bench corner runs at most a quarter of the cores' ngspice workers
       (``argelsim.corner_workers``) and ``make signoff`` runs signoff with ``-j`` = cores - 4 x
       (workers - 1), so that the run holds no more ngspice processes than cores. Not enough:
       with the bench ``unfinished`` (F1) and the larger SR latch, run P took 69.1
       CPU-minutes; open on ``signoff/pending`` (ci_cpu), with what takes the time.
     - ``.ci/run`` under ``/usr/bin/time -v`` from a fresh clone (README, run time).
   * - F7
     - Project files spoke of the work's roles, sessions and issues.
     - conformance
     - Rephrased in the project's own terms (a part not built yet is named by what it is).
     - Reading; ``grep -rIE "lead|helper|session|issue"`` over the documents and
       configurations finds none of these uses.

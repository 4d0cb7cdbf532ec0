..
   ==========================================================================
   design_review.rst  design review findings of adc_clock and their cover
   ==========================================================================

==================================
adc_clock design review findings
==================================

1. Scope
========

The ``adc_clock`` block is a current-starved ring VCO with its bias block, built by sulvo on
SKY130 at 1.8 V and later on SG13G2 at 1.2 V. Its plan ("Sulvo architecture") was reviewed in one
round before any design work, and the twelve faults found (R1 to R12) are described in "Design
review of the sulvo plan", section 2. The plan was changed to remove each of them, and no limit of
the specification was eased. A second review of the plan added two cases (S1 and S2), which are kept in section 4 of this document and
in ``signoff/pending``.

This edition stands at the end of step 5 of the plan's order of work ("Sulvo architecture",
section 11), after the bench windows were sized to the expected frequency and the repairs found by
running the project as a new user were made (section 7), and after the redesign for the mismatch
row (section 8). The bias block, the output buffer, the ``adc_clock`` top and the range, tune, push, power and mc
benches are built on SKY130, and every row of the specification but the stretch rows extraction_drop
and jitter is measured after extraction.
The primitives ``Array``, ``Mirror``, ``Pair`` and ``GuardRing``, the command ``sulvo prim`` and the
project's own guard-ring check are built, and ``signoff/prims_sky130.toml`` signs off the mirror and
the pair. The block sits in its guard ring (a deep n-well with its n-well ring on VDD, and a p+ ring
on VSUB), which the own check holds in CI. The tiler draws the stage current sources and sinks with
the mirror references as two common-centroid arrangements. ``signoff/pending`` holds the rows that
are not met, with their figures. A finding whose part is not built yet names the step that will
cover it. The review of the drafted issues ("Design review of the sulvo
plan", section 3) is taken up in section 5, the cases of its third turn that this step covers
in section 6, the repairs in section 7 and the mismatch redesign in section 8.

2. Tests and runs
=================

The tests and runs that exist at this step are listed in the following table. Figures of a run
are given in ``README.md`` and ``doc/datasheet-sky130.md``, each with the run and commit that made
it.

.. list-table::
   :header-rows: 1
   :widths: 28 52 20

   * - Test or run
     - Content
     - Figure
   * - ``tests/test_measure.py``, ``tests/test_bench.py``
     - The frequency measure with no crossing, one crossing and many crossings, just under and over
       the 50 MHz floor; steps_down and kvco_ratio with steps just inside and outside the 100 to
       300 MHz band and unequal Kvco values in both orders; missing, garbled and short inputs,
       which must fail through the command line.
     -
   * - ``tests/test_window.py``
     - The window rule of the post scripts: 4 and 5 whole periods counted in a short window, just
       above and below 6/7 of the expected frequency; windows and steps that follow the rule and
       ones that miss it by 2 ps or 0.01 %; missing and garbled window lines; the tune rule with
       the previous point above and below 100 MHz. The range deck on behavioural rings at exactly
       300 MHz, at 6/7 of it, at 225 and 150 MHz (run again in the floor window) and stopped; the
       tune deck on a table that rises and falls by more than a seventh; the schematic ring in the
       window of its own frequency.
     -
   * - ``benches/point.inc``
     - One transient in the window of the expected frequency (3 settling periods but at least
       40 ns, and 7 running periods),
       run again in the floor window (3 settling and 5 counted periods of 50 MHz, 160 ns) where
       fewer than 5 whole periods lie between the first and last rising crossing. The maximum step
       is 0.003 of the period that sizes the run, never below 10 ps. Every run prints its expected
       frequency, window and step, which the post scripts check.
     -
   * - ``benches/range.sp``
     - Two transients of the extracted ``adc_clock``, OUT on 50 fF: VCTRL = 0.1 VDD in the floor
       window with the step sized for the row's 100 MHz, and 0.9 VDD in the window of 300 MHz.
     - range_low and range_high at every corner of the run
   * - ``benches/tune.sp``
     - 33 transients over the VCTRL grid, each in the window of the previous point's frequency,
       or in the floor window for the first point and after a point below 100 MHz;
       ``sulvo.bench`` prints steps_down and kvco_ratio and writes the curve for the datasheet.
     - monotonic and kvco_ratio at every corner of the run
   * - ``make crosscheck``
     - range_high at tt 27 C read again from a plain ngspice transient of the extracted block, by
       ``meas`` between the 2nd and 7th rising edges after 60 ns. It must agree within 5 %.
     - the ratio of the two readings
   * - ``tests/test_faults.py``
     - The half_wpcs patch halves the stage-to-reference width ratio exactly, open_stage leaves out
       the wire of n3, and no_guard_ring leaves out the deep n-well, keeps VSUB and makes the own
       check print ``guard.closed = 0``. Every patch says it is a deliberate test bug and applies
       to the sources, and a patch in ``tests/faults`` that no test applies fails the test.
     -
   * - ``tests/test_spec.py``
     - The limits module reads each row and the corner order of both locked files. A value just
       past either end of a row, a missing or garbled file, a missing row, a file of another kit
       and the kit ``nokit`` are checked, and the figures that the specification gives in words
       are compared with its wording.
     -
   * - ``tests/test_lef.py``
     - Every port of every cell carries a role, and the LEF writes DIRECTION and USE from it. An
       unknown role, a port without one, a port added twice and two equal cells with other roles
       are refused.
     -
   * - ``make osc``, ``tests/test_osc.py``
     - The extracted ring core alone at VBP = 1.05 V with PREF and NREF on VBN, against
       f0 = I_D / (N C_TOT VDD) within a factor of 2. The deck is built in the port order of the
       netlist and is tested against the committed view and against copies with a port added,
       renamed or dropped.
     - the ratio, 1.03 at commit 930a162
   * - ``tests/test_bias.py``
     - The shipped bias block of ``configs/adc_clock.toml`` and the rejected degeneration on VDD:
       devices and the output ``Array`` on their nets, checked on the drawn metal, no mirror
       reference left in the block, the outputs' shared centroid, its pins and labels, that stage
       sizes never change it, and that a missing size is named.
     -
   * - ``benches/push.sp``, ``benches/power.sp``, ``benches/mc.sp``
     - The shared search to 200 MHz or 300 MHz, every step in the window of the target, then VDD
       -5 % and +5 % in the same window (push) or the mean supply current over the counted window
       (power); the kept 200 MHz point with mismatch off and then on, each in the window of
       200 MHz (mc). ``tests/test_search.py`` and ``tests/test_mc.py`` hold the measurement code and the
       decks on behavioural VCOs.
     - pushing, supply_current, mismatch and their point rows at every corner of the run
   * - ``make supply-check``
     - The supply current at tt 27 C against N C_TOT VDD f plus the bias block's current from an
       operating point and the buffer's, within a factor of two. f at 1.71, 1.80 and 1.89 V from
       plain transients of the extracted block at the push bench's tt 27 C point, counted by
       ``meas`` over 15 periods after 60 ns at a 10 ps step, against the push bench's f at the
       same supplies within 0.1 % each (U5).
     - the readings and their ratios
   * - ``make mismatch-budget``, ``tests/test_mismatch.py``
     - The mc bench at the nine corners, then the budget bench (``sulvo/studies/mismatch.py``) at
       tt 27 C and at the worst corner of row 5. The budget groups every MOS of the extracted
       block by model, size, gate and drain and source nets, shifts the delvto of each group by
       +5 mV and -5 mV at the kept 200 MHz point, and weighs the central difference of ln f with
       the kit's own sigma(Vt) at each device's size. ``doc/mismatch-sky130.md`` is written only
       if the budget's total lies within 25 % of the mc bench's sigma/mean at the same corner. The
       tests cover the grouping, the kit's coefficients and NMOS geometry factor, the arithmetic on
       a worked case, a stand-in block simulated against a hand figure, the worst corner in both
       orders, the 25 % check just inside and outside on both sides, and missing or garbled
       inputs.
     - the budget against the mc bench, section 8
   * - ``make rc``, ``tests/test_rc.py``
     - The range and power benches at ss -40 C, ss 125 C, ff -40 C and ff 125 C on the rc and on
       the capacitance-only extraction of one build (``-D parasitics=rc``), and
       ``doc/rc-sky130.csv`` with both figures and their ratio, which ``sulvo/studies/rc.py``
       reads for later tools. A plain transient of the rc netlist at ss 125 C read 283.60 MHz
       against signoff's 283.75 MHz on the block before the redesign.
     - range_high and the supply current with wire resistance, section 8
   * - ``make pushing-terms``, ``tests/test_edges.py``
     - The push bench and the edges bench (``sulvo/studies/edges.py``) at ss -40 C, tt 27 C and
       ff 125 C. The edges bench runs the extracted block at the kept 200 MHz point at VDD -5 %,
       nominal and +5 % with VCTRL held, reads the channel currents of one plain stage's devices
       from ngspice's [id] and a copy of its starving devices with the drain at VDD/2, and splits
       the pushing into six terms of the stage's two edges. The section of
       ``doc/pushing-sky130.md`` is written only if the terms add up to the pushing of the same
       runs within 0.25 and that pushing meets the push bench's within 0.05. The tests cover the
       stage's devices in both terminal orders, a stage that drives the buffer, the replicas, the
       charges of a synthetic stage against its known currents, each term on a worked case in both
       orders of the runs, both bounds just inside and outside, and missing or garbled inputs.
     - the terms against the push bench, section 9
   * - ``make pushing-candidates``, ``tests/test_variants.py``
     - The range, push and power benches of the CI run, run again by ``sulvo/studies/variants.py``
       on edited copies of its extracted netlist with the kit's own ngspice initialisation: the
       inverter pair's threshold flavour or length, and the ring's PMOS side on an ideal rail.
       The variant base makes no edit and must give the run's figures back within 1e-6. The tests
       cover each edit on a small netlist (the buffer left alone), an edit that finds nothing, the
       least range_high and greatest supply current in both orders, each row just past its limit,
       a missing 200 MHz or 300 MHz point, and the kit's initialisation missing.
     - the candidates table, section 9
   * - ``benches/output.sp``, ``make output-check``
     - The clock output at 200 MHz under ``signoff sim`` at the short form's corners: duty cycle,
       rise and fall time, start-up from the release of OSC and the VCTRL input capacitance from a
       20 mV step. ``make output-check`` reads them again at tt 27 C (Cox W L of the VCTRL gates, a
       plain transient of the buffer's schematic on 50 fF, ngspice ``meas`` of one period), with
       Kvco at 200 MHz from a difference over three grid steps and the tuning curve's current from
       the power testbench. ``tests/test_output_bench.py`` and ``tests/test_output_check.py`` hold
       the measurement code on synthetic waveforms.
     - the readings and their bands, in ``.ci/run``
   * - ``doc/pushing-sky130.md``
     - The pushing study, written by ``sulvo/studies/pushing.py`` from signoff runs of every variant.
     -
   * - ``benches/startup.sp``, ``tests/test_startup.py``
     - Three transients of the extracted block: VDD and VCTRL ramped from 0 V in 10 ns with no
       operating point, VCTRL raised in 20 ns after a rest at 0.1 VDD, and a power cycle with 1 us
       off, each read over the 50 ns before 2 us after its last step, where no step may exceed
       10 ps. The tests cover the post script on synthetic runs (each timing line, level and
       window step just past its limit, both sides of the floor, the first edge after the ramp,
       missing and garbled files) and the deck on a behavioural ring that runs and on one that
       never starts.
     - range_high_powerup and range_high_from_bottom at every corner of the run
   * - ``tests/test_arrays.py``
     - On the placed core for N = 5, 13 and 21, the references' centroid lies on the sources'
       centroid within one grid step in x and y, in both arrangements. Every unit carries its
       current the same way, and each line ends in a dummy at both ends. A core whose references
       are moved off their columns is seen off centre, and the offset is checked by hand on three
       small cases.
     -
   * - Short-form signoff
     - ``signoff/adc_clock_sky130_ci.toml``: drc, lvs, pex, lef, rebuilt, lock, spec and faults on
       ``starved_stage``, ``ring_core``, ``bias_block``, ``out_buffer`` and ``adc_clock``.
     -
   * - Faults
     - ``cut_spacing`` must fail drc, ``open_stage`` must fail lvs, its second entry
       ``open_stage_osc`` and ``half_wpcs`` must fail spec:range_high, and the command fault
       ``no_guard_ring`` must make ``make guard-check`` print ``guard.closed = 0``.
     -
   * - ``tests/test_prims.py``
     - Centroids of common-centroid rows coincide within one grid step (mirror ratios from 1:1 to
       16:16, the ABBA pair), ``AABB`` and ``ABAB`` are reported off centre by two and one pitch,
       every mirror row from 1:1 to 16:16 is a palindrome, bad patterns, ratios and kinds stop
       with one line, two different mirrors share one GDS, and ``sulvo prim`` stops with exit 2
       and writes nothing on bad input.
     -
   * - ``tests/test_guard_ring_check.py``
     - The own guard-ring check on drawn test rings: a gap of one grid step, a missing side, a
       device outside the ring, a contact gap of one pitch and one grid step, an n-well that misses
       the deep n-well's edge by one grid step, and a missing file, cell or kit or a garbled GDS,
       which are errors.
     -
   * - ``make guard-check``
     - ``sulvo check guard-ring`` on the ringed 1:4 mirror of each polarity and on ``adc_clock``.
     - ``guard.closed``
   * - ``benches/mirror.sp``, ``benches/pair.sp``
     - The 1:4 mirror at 10 uA in with OUT held at V(IN), and the ABBA pair at a 20 uA tail with
       40 kohm loads, whose balancing input is found by at most eight secant steps on operating
       points.
     - mirror_ratio, pair_offset and both mismatch rows at every corner of the run
   * - ``make mirror-check``
     - mirror_ratio at tt 27 C read again from a plain operating point of the schematic, with the
       output current summed from the output devices' drain currents. It must agree within 5 %.
     - the agreement of the two readings
   * - ``tests/test_pair_bench.py``
     - The pair bench on the committed schematic reads a known shift of +2 mV and -2 mV in series
       with GA back within 0.2 mV and with its sign, and a pair that never balances fails the run.
     -
   * - Primitive signoff
     - ``signoff/prims_sky130.toml``: drc, lvs, pex, lef, rebuilt, lock and spec on the ringed 1:4
       mirror of each polarity and the ABBA pair, with wire resistance on the benched cells.
     -
   * - ``.ci/run``
     - Runs ``make test``, builds the block, runs the short form whole, ``make crosscheck``,
       ``make supply-check`` and ``make output-check``, then ``make guard-check``, the primitive
       signoff whole and ``make mirror-check``, and prints ``signoff/pending``. It must end within 60 minutes on
       2 cores, and within 30 minutes for SKY130 so that the SG13G2 short form fits beside it.
     - the wall time, 2423 s on 2 cores for the run of commit e1d3f36, over the 30 minutes
       of the SKY130 share since the start-up bench (about 1430 CPU-s at five corners)

3. Findings
===========

The findings of the first review are listed in the following table. The last column gives the step
of the plan's order of work that completes the cover, where step 1 is this one.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 27 28 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
     - Step
   * - R1
     - At VCTRL = 0.1 VDD the V-to-I device is subthreshold, and the ring crawls at kHz or stops.
       A window counted in ring periods then outlasts the 30-minute run limit of signoff, and four
       rows fail at every corner.
     - high
     - Every transient is bounded: a window of 3 settling (at least 40 ns) and 7 running periods
       of the expected frequency, and where that counts fewer than 5 whole periods a second run in the floor
       window of 3 settling and 5 counted periods of 50 MHz (160 ns). The frequency comes from
       interpolated crossings, fewer than two crossings print 0, and no ngspice measure can fail.
     - The measure is covered by ``tests/test_measure.py``, ``tests/test_bench.py`` and
       ``tests/test_window.py``. A stopped or slow ring ends in the floor window, as under the
       ``open_stage_osc`` and ``half_wpcs`` faults, where range_high comes from that run.
     - 1, 2
   * - R2
     - Nine corners with 40 mismatch samples each, a bisection in every sample and faults that
       rerun whole sweeps came to about 130 minutes on 2 cores for SKY130 alone.
     - high
     - CI runs the short form whole (tt 27 C and the four extremes, 40 samples at tt 27 C), and the
       full table runs outside CI. Searches take 4 secant steps from a kept bracket. The plan holds
       a CPU budget ("Sulvo architecture", section 10).
     - The wall time of ``.ci/run`` on 2 cores is given in section 2, and each later step must
       measure it again, because the benches and the second kit carry most of the budget.
     - 1 to 8
   * - R3
     - Both range_high faults reran the whole tune sweep at nine corners under the 60-minute fault
       time-out of signoff, and the open ring ran every point to its bound.
     - high
     - range_low and range_high come from a range bench of two transients, and the faults fail
       range_high.
     - The faults ``open_stage_osc`` and ``half_wpcs`` fail range_high and run only the two
       transients of the range bench at each corner inside ``.ci/run``.
     - 2
   * - R4
     - The reference devices were sized from ``wpcs``, so halving ``wpcs`` halved the reference
       too and the stage current stayed. A patch on the configuration would also stop applying
       after ``close``.
     - high
     - The reference is sized apart from the stage devices, and the patch halves the stage
       current-source units of the tiler.
     - The references stand in the ring's arrangements as units of their own size (``wrp``,
       ``wrn``, one unit in each row), and the patch ``half_wpcs`` draws the stage's Mpcs units at
       half their width. ``tests/test_faults.py`` shows that the patched netlist has exactly half
       the stage-to-reference width ratio, and the fault fails range_high in the short form.
     - 2
   * - R5
     - A search whose target lies beyond the window stops at its edge, so the row is judged at
       another frequency (280 MHz instead of 300 MHz at ss 125 C).
     - high
     - The rows pushing_point, supply_point and mismatch_point hold the found frequency within 1 %
       of its target.
     - The push and power benches print the frequency of the final point of their search, and the
       mc bench that of its kept point, so the three point rows judge it. ``tests/test_search.py``
       runs the search on a behavioural VCO with the target inside the bracket, beyond it on either
       side and out of reach at both window edges, where the point row fails. In the short form of
       step 4 all three point rows are met at every corner. On the rc extraction of the block
       before the redesign the 300 MHz search at ss 125 C stopped at the top of the window at
       283.7 MHz, and ``doc/rc-sky130.csv`` marks such a current with the frequency it was read
       at. The redesigned block reaches 300 MHz there on both extractions (section 8).
     - 4
   * - R6
     - With f0 = I_D / (N C_TOT VDD) the pushing is S_I - 1, so a supply-independent starving
       current gives about -1 and fails the pushing row. Cascoded stage sources make it worse.
     - high
     - The degeneration of the V-to-I device is split between an NMOS in triode gated by VDD and
       one gated by VCTRL, so the supply-proportional fraction is a share of the V-to-I current
       and vanishes with it at 0.1 VDD (T4). The pushing study sizes the fraction and the inverter
       pair, because this ring adds a VDD sensitivity of its own. ``sulvo hand`` reports S_I - 1.
     - ``doc/pushing-sky130.md``: with the whole degeneration on VDD the push bench measures -0.14
       to +1.10 over the short-form corners against S_I - 1 of -0.27 to -0.38, so the relation
       does not hold for this ring. Its own part is +0.2 at ff 125 C and +1.4 at ss -40 C. The
       block takes the whole degeneration on VCTRL and Mn and Mp twice as wide, which gives
       -0.55 to +0.54, and the pushing row stays open. ``make supply-check`` no longer compares
       with S_I - 1 (U5). ``sulvo hand`` comes with step 6.
     - 2, 4, 6
   * - R7
     - A samples row without a corner list runs only at the first typical corner.
     - medium
     - The locked mismatch rows list their corners (nine in the full table, tt 27 C in the short
       form).
     - ``report.json`` of the full run of step 4 (``make signoff KIT=sky130``) shows 40 samples of
       the mc bench at each of the nine corners. The full run of commit db5321a meets the row at
       all nine, from 1.02 % (ss 125 C) to 1.41 % (ff -40 C).
     - 4
   * - R8
     - Six layouts for six unknowns per net fit with zero residual by construction, and unlabelled
       inner nets take coordinate names in Magic that change with every re-tile.
     - high
     - Each size is moved by two steps (11 layouts), one more layout is held out of the fit, and
       every known net is labelled on metal.
     - The closure report's held-out error and a unit test that the fit reproduces a held-out
       capacitance, with ``sulvo close`` in step 6. The ring core already labels its stage nodes on
       met1.
     - 6
   * - R9
     - ``close`` wrote a report and a build, but CI builds from ``configs/adc_clock.toml``, and a
       worse re-tile had no consequence.
     - medium
     - The closed sizes go into the configuration only when every worst-corner row is no worse.
       Otherwise ``close`` exits 1 and leaves the file alone.
     - A unit test with a forced worse result that exits 1 and leaves the file unchanged, with
       ``sulvo close`` in step 6.
     - 6
   * - R10
     - Every closure evaluation reloaded the models and ran a bisection, which came to 95 minutes
       on 2 cores for four corners.
     - medium
     - One ngspice process is kept per worst corner, sizes change by ``alterparam``, the count of
       evaluations is fixed, and one run must end within 30 minutes on 2 cores.
     - The run time in the closure report, with ``sulvo/bench/ngspice.py`` and ``sulvo close`` in step 6.
     - 6
   * - R11
     - A whole sign-off run took most of an issue, so sizing loops did not fit.
     - medium
     - Sizing loops use ``signoff sim`` with chosen corners and samples, every issue ends with one
       whole run, and benches and sizing are separate issues.
     - The runs named in ``README.md`` and in the datasheet. Every step ends with the whole
       short-form run of ``.ci/run``.
     - 1 to 8
   * - R12
     - SG13G2 models need the OSDI start-up lines of the kit, which an empty HOME and a fresh run
       folder lack. Plain ngspice also draws a new mismatch sample at every ``reset`` unless the
       deck sets ``.option seed=N``.
     - medium
     - ``sulvo/bench/ngspice.py`` writes the start-up lines into every run folder. Under signoff
       the mc deck sets no seed of its own, because signoff gives each sample its seed and keeps
       its draw across ``alterparam`` and ``reset``. A standalone run of the deck must set
       ``.option seed=N`` for its sample.
     - The SG13G2 comparison of ``sulvo hand`` in CI with an empty HOME (step 7). The mc bench's
       standalone tests in ``tests/test_mc.py`` set ``.option seed=N`` and get the same draw twice
       from one seed and another draw from another seed.
     - 4, 6, 7

4. Second review
================

The two cases of the second review are listed in the following table. S1 is not built yet, and S2
is covered on SKY130.

.. list-table::
   :header-rows: 1
   :widths: 5 32 35 20 8

   * - No.
     - Failing case
     - Rule for the part
     - Cover
     - Step
   * - S1
     - On SG13G2 the mc bench searches with ``mc_mm_switch`` set to 0, but that parameter belongs
       to the SKY130 models and does not turn mismatch off. SG13G2 selects mismatch by the library
       section ``mos_tt_mismatch``, so the search retunes every sample to 200 MHz and the mismatch
       row passes any block.
     - On SG13G2 the search runs with the plain MOS section of the corner, and the sample then runs
       at the found VCTRL with the mismatch section. The bench fails if turning mismatch on leaves
       f unchanged.
     - The mc bench of the SG13G2 step.
     - 7
   * - S2
     - No gate of the plan runs the locked primitive rows (``signoff/prims_KIT``, mirror ratio
       within 2 %, pair offset within 1 mV) or the guard-ring check of the project on the good
       block. A mirror 5 % off or an opened tap ring could then ship green.
     - ``.ci/run`` and ``make signoff`` also run signoff on ``prims_KIT`` and the guard-ring check
       on the built blocks. On SG13G2 they also run the KLayout rule script of the project and
       the KLayout LVS of the kit.
     - ``.ci/run`` and ``make signoff KIT=sky130`` run ``signoff/prims_sky130.toml`` whole and
       ``make guard-check`` on the ringed mirrors and on ``adc_clock``. The SG13G2 checks come with
       step 7.
     - 3, 7

5. Review of the drafted issues
===============================

The cases of the review of the drafted issues that this step covers are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 22 8

   * - No.
     - Failing case
     - Fix
     - Cover
     - Step
   * - T1
     - A ``[[bench]]`` that reads only the GDS is voided at every corner, and with VSUB drawn only on
       the ring, deleting the ring's call also deletes the VSUB pin, so the faulted build crashes
       in the LEF writer and the crash counts as no catch.
     - The fault ``no_guard_ring`` is a ``command`` fault that runs ``make guard-check`` in the
       faulted copy and expects ``guard.closed = 0``. VSUB keeps a pad of its own outside the
       rings.
     - ``no_guard_ring`` among the faults of the short form in ``.ci/run``, and the test of
       ``tests/test_prims.py`` that builds the top without its rings, writes its views (the LEF
       with its VSUB pin) and gets ``guard.closed = 0`` with exit 1.
     - 3
   * - T2
     - Around an NMOS mirror the p+ ring and the body are both the substrate, and around a PMOS
       mirror the n+ ring sits in the devices' n-well. A ring port beside B is shorted to it, and
       extraction refuses the cell.
     - Around a primitive the ring is the body tie and carries B. Only a ring over a deep n-well
       (``GuardRing`` with ``dnw``) has a net of its own.
     - LVS of the ringed 1:4 mirror of each polarity in ``signoff/prims_sky130.toml``, and the ring
       polarity test of ``tests/test_prims.py``.
     - 3
   * - T3
     - With primitive views in ``views/sky130`` the block's ``[[rebuilt]]`` entries find more
       committed files than built ones. Two different mirrors under one generic name collide in
       one GDS.
     - Primitives build into ``build/prims`` and are committed in ``views/sky130/prims``, each
       folder with its own ``[[rebuilt]]`` entries. Cell names carry the device, the ratio or
       pattern and the sizes, and two different cells of one name are refused.
     - ``rebuilt`` of both configurations in ``.ci/run``, and the tests of ``tests/test_prims.py``
       that build one top with two different mirrors and refuse two different cells of one name.
     - 3
   * - T4
     - A supply-proportional part that ignores VCTRL still flows at 0.1 VDD and can hold the ring
       above 100 MHz at ff, so range_low fails where the pushing is fixed.
     - The part is a share of the V-to-I current (the degeneration gated by VDD), and the study
       gives f at 0.1 VDD at both ff corners beside the pushing of every fraction. Rows 1 and 2
       are measured again in the bench issue's CI run.
     - ``doc/pushing-sky130.md`` (range_low 0 MHz at ff -40 C and ff 125 C for every fraction), and
       rows 1 and 2 in the short form of ``.ci/run``.
     - 4
   * - T5
     - Each of 40 mismatch samples repeated the search with mismatch off, a deck could not tell
       ss -40 C from ff -40 C, and the bisection had no bound.
     - A search takes at most 4 secant and 2 bisection steps and stops within 0.5 % of its target.
       It picks its bracket from ``temper`` and VBP at VCTRL = 0.9 V. The mc bench starts from a
       kept point and runs no search, and ``make points`` keeps the splits, brackets and points.
     - ``tests/test_search.py`` (bracket holds, misses on either side, out of reach, a forced
       bisection, every split just below and above), ``tests/test_mc.py`` and ``tests/test_points.py``,
       and the CPU time of each bench, measured again at every step.
     - 4

6. Third turn
=============

The cases of the third turn ("Design review of the sulvo plan", section 4) that this step covers
are listed in the following table, with one finding of the project's own CI runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 22 8

   * - No.
     - Failing case
     - Fix
     - Cover
     - Step
   * - W1
     - Every transient ran the 160 ns window of the 50 MHz floor at a 10 ps step, so a point at
       200 MHz counted 20 periods and a stopped ring took 16,000 steps. CI13 took 2858 s on
       2 cores, 2476 s of it in the short form's spec check, and left no room for the SG13G2
       short form.
     - Each transient runs in the window of its expected frequency, with the step at 0.003 of the
       period that sizes it, and only a point with too few periods runs again in the floor window.
     - The wall time of ``.ci/run`` on 2 cores, 2858 s in CI13 before and 935 s after at commit
       5f26a5b. Section 2 gives the latest run.
     - 5
   * - U2
     - A window of exactly 5 periods holds 5 rising crossings and so 4 counted periods at almost
       any phase. The rule "rerun on the floor window below 5 counted periods" would rerun nearly
       every point.
     - 3 settling and 7 running periods, which hold at least 5 whole periods down to 6/7 of the
       expected frequency. The post scripts refuse a short window with fewer, and a window that
       is neither the floor's nor derived from the printed expected frequency.
     - ``tests/test_window.py``: 5 and 4 periods just above and below 6/7, a behavioural ring at
       exactly 300 MHz whose crossings fall on both ends of the window, and the schematic ring in
       the window of its own frequency.
     - 5
   * - U1
     - A reference unit at 1:k of a stage has 1/k of its gate area at the same current density, so
       its sigma(Vt) grows by the square root of k, and a fraction taken to save current makes the
       mismatch row worse.
     - The references stay at 1:1 with units of the stage's size. Current is taken first from the
       cascode bias feeds, which set no stage current: mbn feeds the PMOS cascode bias at an eighth
       of the reference and mcp the NMOS cascode bias at a quarter, where both fed half of it
       before.
     - ``doc/mismatch-sky130-before.md`` and ``doc/mismatch-sky130.md``, the budget before and
       after, and the full table of commit db5321a (section 8).
     - 5
   * - U5
     - The pushing half of ``make supply-check`` compared with S_I - 1 on its sign, so it could not
       gate: the relation does not hold for this ring, and a good design whose pushing sits near 0
       would fail on its sign.
     - A second simulation in place of the relation: plain transients at 1.71, 1.80 and 1.89 V at
       the push bench's tt 27 C point, whose f must each agree with the push bench's within
       0.1 %. A swapped supply step or a factor of two fails, and the sign of the pushing plays
       no part.
     - ``make supply-check`` in ``.ci/run``, and its tests on a behavioural ring with the bench's
       figures swapped and doubled.
     - 5

7. Repairs
==========

The faults found by running the project as a new user and by reading it whole are listed in the
following table. Each of the first five has a test that failed before its repair.

.. list-table::
   :header-rows: 1
   :widths: 5 34 33 28

   * - No.
     - Failing case
     - Fix
     - Cover
   * - N1
     - ``make osc`` instantiated ``ring_core`` with 6 nodes after the cell had grown to 8 ports.
     - The deck places each cell in the port order read from its netlist, with PREF and NREF on VBN.
     - ``tests/test_osc.py`` against the committed view and altered copies, and ``make osc``.
   * - N2
     - ``sulvo ring ... --out ''`` exited 0 and wrote 16 files into the working folder.
     - A blank ``--out`` stops with one line and exit 2 before anything is built.
     - ``tests/test_prims.py`` with ``''`` and ``' '`` for each command, in an empty folder.
   * - N3
     - A width of 1e9 um or a configured width of 1e11 nm ended in a traceback from the GDS box.
     - ``Mos`` refuses a width, length or diffusion length above 1 mm, and ``Mirror`` more than 16
       dummies.
     - ``tests/test_mos.py``, ``tests/test_prims.py`` and ``tests/test_ring.py``.
   * - N4
     - ``--config`` with an absolute path printed ``configs//...``, and the guard-ring check given a
       folder said "no such file".
     - Both messages name what was looked for. A configuration that is not text or whose kit entry
       is not a table is reported as such.
     - ``tests/test_ring.py`` and ``tests/test_guard_ring_check.py``.
   * - N5
     - ``tests/test_faults.py`` left ``no_guard_ring.patch`` out of its patch check.
     - Every patch is applied and checked, and a patch that no test applies fails.
     - ``tests/test_faults.py``.
   * - N6
     - The LEF wrote every pin as INOUT and VSUB as a signal.
     - Ports carry a role where they are added, and the LEF writes DIRECTION and USE from it.
     - ``tests/test_lef.py``, and ``lef`` and ``rebuilt`` of both configurations.
   * - N7
     - The bias block defaulted to the rejected degeneration on VDD, the ring to other buffer
       widths than the configuration, and a stage without a reference was sized from its own
       devices.
     - The configuration is the only source of sizes, and a missing size or reference is an error.
     - ``tests/test_bias.py`` and ``tests/test_ring.py``, which build the shipped sizes.
   * - N8
     - Limits, corners, the control window, the floor and the Kvco band were typed again in four
       modules, and ``make points`` ignored ``KIT``.
     - ``sulvo/bench/spec.py`` reads the locked limits files and holds the worded figures once.
     - ``tests/test_spec.py``, and ``make -n points`` for both kits.
   * - N9
     - After a power-up, a power cycle or a rest at 0.1 VDD, the cascode bias loop stayed without
       current.
     - A start-up circuit pulls the PMOS cascode gate down.
     - The startup bench's two rows.

8. Mismatch redesign
====================

Before this step the mismatch row read 1.43 % to 2.60 % over the nine corners (full run of commit
6d1b6dd), against a limit of 1.5 %. The budget of ``make mismatch-budget`` put 52 % of the variance
at tt 27 C on the two PMOS reference units, 19 % on the NMOS reference units and 18 % on mop, all
of them pfet_01v8_lvt or nfet_01v8 units 0.5 um long (``doc/mismatch-sky130-before.md``). The
stages, averaged over the ring, carried about 4 %.

The block now uses units 1.5 um long on VBP and VBN, 6 um wide for the PMOS (stage sources,
references, mop and mcp) and 2 um wide for the NMOS (stage sinks, references and mbn). In strong
inversion the current error of a unit falls with its length at a given overdrive, and the width
sets the overdrive, which range_high needs at ss 125 C. The mirror units' drain headroom had to be
restored with the longer units, because the old cascode gate biases left the references and mop in
triode, where the cascode bias devices carried 63 % of the variance at ff -40 C (candidate D
below). mbp is now 0.5/5 um and mcn 0.42/6 um, which keeps every mirror unit saturated at the
kept points of all nine corners. mop is drawn as four units of mcp's 3 um width, so mcp can feed the
NMOS cascode bias at a quarter of the reference and mbn the PMOS cascode bias at an eighth, where
both fed half of it before. mvi and mdegc are twice as long at the same ratio of width to length.

After the redesign the budget reads 1.255 % at tt 27 C against the mc bench's 1.213 %, and 1.447 %
against 1.403 % at ff -40 C, the worst corner of the full run (``doc/mismatch-sky130.md``, made by
``make mismatch-budget`` at commit 9ca8d9a). The PMOS reference units still carry 47.5 % of the
variance at tt 27 C, mop 19.6 % and the NMOS reference units 19.4 %. The full run of commit db5321a,
with the 40 ns settling below, meets the row at all nine corners, from 1.02 % to 1.41 %, and the
supply current at 300 MHz fell from 412.9 to 461.6 uA to 279.9 to 317.9 uA.

The candidates measured on the way are listed in the following table. Each was built, extracted
by signoff and run with ``signoff sim`` on configurations that were not committed; the mc figures
are sigma/mean of 40 samples at the corner's own 200 MHz point.

.. list-table::
   :header-rows: 1
   :widths: 10 30 15 15 30

   * - Name
     - Units (PMOS, NMOS) and cascode bias
     - range_high at ss 125 C
     - mc at tt 27 C and ff -40 C
     - Outcome
   * - before
     - 4/0.5, 2/0.5, old bias
     - 310.4 MHz
     - 2.01 %, 2.60 %
     - the block of commit 6d1b6dd
   * - A1
     - 8/1, 4/1, old bias
     - 425.5 MHz
     - 1.67 %, 1.92 %
     - the larger units need less current for 200 MHz, so the references' gm/ID rises
   * - C
     - 4/1, 2/1, old bias
     - 314.9 MHz
     - 1.29 %, 1.70 %
     - fails at ff -40 C
   * - D
     - 4/1.5, 2/1.5, old bias
     - 310.6 MHz
     - 1.07 %, 1.72 %
     - mirror units in triode, cascode bias devices 63 % of the variance at ff -40 C
   * - H
     - 6/1.5, 2/1.5, new bias
     - 356.7 MHz
     - 1.21 %, 1.40 %
     - taken
   * - I
     - 8/1.5, 2/1.5, new bias
     - 380.3 MHz
     - 1.31 %, 1.50 %
     - the wider PMOS units raise gm/ID again
   * - J
     - 8/2, 2.67/2, new bias, V-to-I 1.5 times longer
     - 449.7 MHz
     - not measured
     - ``make points`` left a corner outside its point band in two runs
   * - K
     - H with stage units 4/1 and 1.33/1
     - 229.8 MHz
     - not measured
     - range_high fails

Two further levers of the plan were measured and not taken. A regular-Vt PMOS unit has a mismatch
coefficient of 5.86 mV um against 10.89 mV um for pfet_01v8_lvt, but two 4/0.5 units need a VSG of
1.47 V at 70 uA and tt 27 C against 0.95 V for the low-Vt device (1.56 V against 1.08 V at
ss -40 C), which leaves VBP too low for the V-to-I device. Units 2 um and 2.5 um long (J and a
10/2.5 um variant) raised f at a given current further, put the 200 MHz point at 0.72 V to 0.93 V of
VCTRL, close to the V-to-I device's threshold, and left ``make points`` without a point at one
corner.

The larger starving units have two costs. The stage needs less current for a given frequency
(A1 against the block before), so the references' gm/ID at 200 MHz rises and part of the gain in
area is lost, which is why tt 27 C reads 1.21 % and not the 1.0 % aimed at. The pushing row moved
from -0.55 to +0.54 to -2.20 to +0.67, most negative at the hot corners. A scratch deck held VBP at
a fixed VSG and VBN at its operating point and read -2.21 at ff 125 C for the ring alone, against
-2.22 with the bias block, so the sensitivity is the ring's own, and the ring's only change is the
size of its starving units. The row stays open for the row 3 work.

With wire resistance (``make rc`` at commit 9ca8d9a) range_high is 313.2 MHz at ss 125 C, 0.878
times its capacitance-only figure, and 330.1 to 446.8 MHz at the other three extreme corners. The
supply current at 300 MHz is 288.6 to 353.4 uA there, up to 11 % above the capacitance-only
figure. A closure that keeps 300 MHz on the rc extraction must therefore hold 341.6 MHz on the
capacitance-only one at ss 125 C ("Design review of the sulvo plan", section 4, U4).

After the release of OSC at tt 27 C, VBP settles within 1 mV of its final value in 20 ns and VBN in
25 ns, with a time constant of about 10 ns, where the block before settled within its first whole
period (5.5 ns). f over 7 periods read from 15 ns, the end of the old 3 settling periods at
200 MHz, lies 0.27 % above its final value, 0.09 % from 25 ns and 0.016 % from 40 ns (a scratch
transient of 200 ns of the extracted block). ``make supply-check`` caught the first: its plain
transients read f at the push bench's point 0.25 % to 0.31 % below the bench in the CI run of
commit addb21a, against its 0.1 % bound. The short windows now settle for at least 40 ns, which
lengthens each transient at 200 MHz from 50 ns to 75 ns and at 300 MHz from 33 ns to 63 ns.
The clock output bench of the CI run of commit db5321a (``doc/datasheet-sky130.md``, section 5)
reads the ring's period within 1 % of its mean from 5.6 ns to 29.8 ns after the release over the
short form's corners (15.4 ns at tt 27 C), against 0.5 ns to 0.6 ns for the block before, and the
VCTRL input capacitance at 103.7 fF at tt 27 C against 29.4 fF, from the larger V-to-I device.

The budget tool corrected two assumptions of the plan. The kit multiplies the nfet_01v8 mismatch
draw by a factor that depends on W and L (the budget reads 1.285 at 2/0.5 um and 4.147 at
0.42/0.15 um), so
sigma(Vt) is read from the kit's own delvto expression. A source in series with the gate overstated
the sensitivity of the pfet_01v8_lvt units (-3.69 /V against -2.83 /V through delvto at tt 27 C),
so the budget shifts delvto, which is where the mc bench draws its mismatch.

The following items of the redesign are open. A 5-stage ring no longer builds, because the wider
bias block leaves its P1 and N1 pins no room under the references of so short a ring, and the test
of that bound is a listed miss. The mop units are 3 um fingers where the ring's references are
6 um fingers, so a systematic offset between the two branches is possible; it was not measured.

9. Pushing terms and candidates
===============================

The row 3 work began on the block of the mismatch redesign, whose pushing runs from +0.670 at
ss -40 C to -2.209 at ff 125 C in the full run of commit db5321a. ``make pushing-terms`` (section
6 of ``doc/pushing-sky130.md``, at commit 8487cc7) splits the pushing of the extracted block into
six terms of one stage's two edges. At ss -40 C, tt 27 C and ff 125 C the terms add up to the
pushing of the same runs within 0.011, 0.010 and 0.165, and that pushing equals the push bench's
at each corner. Two terms carry the spread, as the plan's probe found: the charge stored on the
starving nodes (+1.60 at ss -40 C, +0.31 at tt 27 C, -1.11 at ff 125 C) and the crowbar (-0.19,
-1.35, -2.49). The swing term moves against them (-2.24, -1.19, -0.40), and the shape of the
starving current in the edge is large and steady (+1.89 to +2.29).

The terms show why the larger starving units made the row worse. On the rising edge at tt 27 C
the starving node gives 8.63 fC of the 11 fC that the output takes, and the starving device only
2.85 fC, so the delay follows a small difference of large charges, and each of them moves with
VDD. At ff 125 C the inverter PMOS turns on before the input crosses VDD/2 (the output has risen
by 0.31 V by then), so more of the stored charge is spent before the edge as VDD rises, and the
falling edge loses 2.47 fC to the inverter PMOS, which the input turns off late at low |Vtp|.

The output node's capacitance is the hand check of the terms. At tt 27 C the edges bench reads
12.76 fF on the rising edge of stage 6. The extracted wiring on that node is 3.54 fF. The four gates
on it (the next stage's inverter pair and the load inverter, 0.804 um2 at 8.33 fF/um2 from the
kit's 4.148 nm oxide) give 6.70 fF. The two drains give 1.38 fF, from the kit's area and sidewall
junction coefficients at half VDD of reverse bias. That adds up to 11.6 fF, 0.91 of the bench's
figure. The rest is within the overlap and Miller capacitance that the sum leaves out.

The candidates are in section 7 of ``doc/pushing-sky130.md`` (``make pushing-candidates``), each
an edit of the extracted block of the CI run, simulated by the row benches and not drawn. None
of the changes to the stage meets the row. The inverter PMOS on pfet_01v8_hvt removes most of
the crowbar at ff 125 C (-0.46) but moves ss -40 C to +1.16. A longer inverter pair narrows the
spread (0.85 at 0.25 um) but puts every corner above +1.1 and range_high far below 300 MHz. The
ring's PMOS side on an ideal rail of its own, with its PMOS bias a diode on the rail fed from
VBN, bounds what a regulator could give: the pushing lies within +-0.02 at the five corners at
1.6 V and at 1.7 V. That rail costs range_high at ss 125 C (285 MHz at 1.6 V and 317 MHz at
1.7 V, against 356.6 MHz on VDD) and raises the supply current at 300 MHz, with the rail's
current drawn from VDD, to 550 uA and 457 uA at ss -40 C. At 1.6 V the power bench finds no
300 MHz point at the slow corners. A wider V-to-I device adds 3 % of range_high. A wider inverter
pair lowers it, and with it the pushing rises again (up to +0.49 at twice the width), because
the 200 MHz point moves up the V-to-I device's characteristic towards triode, where its current
follows VDD.

A regulated ring therefore needs three things before its regulator: the ring must reach
341.6 MHz at ss 125 C on its own rail, so that the rc extraction keeps 300 MHz; the supply
current must stay below 500 uA with the regulator's own current; and the rail must hold within
the line regulation that the ring's pushing against its own rail allows. The variant
rail_1v7_track reads that pushing from -1.60 at ff 125 C to +1.12 at ss -40 C, so for the
0.4 aimed at, the rail's relative change must stay within a quarter of VDD's (-12 dB). The dropout at VDD -5 % decides the rail: 1.7 V leaves 10 mV at 1.71 V, so the
pass device would be in triode at the low supply step and the rail would fall by its on
resistance times the ring's current. None of this is built. The row stays open with the figures
of the full run of db5321a. Three attempts on the stage are recorded in section 7 of the pushing
study. The regulated ring is not an attempt yet, because no regulator has been designed.

The variants tool found that the project's own ngspice runs outside signoff read the kit's models
without the kit's ngspice initialisation (``set ngbehavior=hsa``), which signoff sets for its
runs. On the range deck and extracted netlist of ff 125 C, range_high read 471.34 MHz without it
against 471.87 MHz with it. The second readings (``make crosscheck``, ``supply-check``,
``output-check``, ``mirror-check`` and ``osc``) and the variants now write the kit's own
initialisation, named in the kit table, into their run folders. Under signoff, which names its
own, they write none.

Fewer stages give the ring the speed it needs on a rail. An 11-stage build (``make ring
STAGES=11``, its schematic views copied over the committed 13-stage ones in a scratch worktree so
that signoff can name the extracted nets, then ``signoff sim signoff/adc_clock_sky130_ci.toml
range push power`` at the short form's corners and ``python3 -m sulvo.studies.variants`` on that
run, at commit fab9c4c) reads the following. On VDD, range_high is 419.8 MHz at ss 125 C and the
pushing runs from -2.56 at ff 125 C to +0.54 at ss -40 C. On an ideal 1.7 V rail, range_high is
373.8 MHz at ss 125 C, the pushing lies within +-0.026, and the supply current at 300 MHz is at
most 352.9 uA. On an ideal 1.6 V rail, range_high is 335.6 MHz. Against a rail that follows VDD,
the pushing runs from -2.08 to +0.92, so the regulator must hold the rail's relative change within
a fifth of VDD's (-14 dB). At VCTRL = 0.9 VDD the starving devices are in triode (a scratch
transient at ss 125 C holds the starving PMOS node within 0.2 V of its supply), so range_high on
a rail follows the stage count and the load per node, and not the V-to-I current or the inverter
width. The mismatch row of an 11-stage ring was not measured.

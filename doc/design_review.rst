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
the specification was eased. A second review of the plan, filed as issue 5, added two cases (S1 and
S2).

This edition stands at step 1 of the plan's order of work ("Sulvo architecture", section 11), the
first central cells on SKY130. The kit table, the cell views, ``Mos``, the starved stage and the
two-row ring core are built. The bias block, the ``adc_clock`` top and every bench of the
specification are not, so every specification row stands on a row of ``signoff/pending``. A
finding whose part is not built yet names the step that will cover it.

2. Tests and runs
=================

The tests and runs that exist at this step are listed in the following table. No other test or
run exists yet.

.. list-table::
   :header-rows: 1
   :widths: 28 52 20

   * - Test or run
     - Content
     - Figure
   * - ``tests/test_measure.py``
     - Unit tests of the frequency measure in ``sulvo/measure.py`` with no crossing, one crossing,
       many crossings and garbled input.
     -
   * - ``benches/ring_osc.sp``
     - Oscillation of the extracted ring core at tt 27 C with bias voltages from the bench. The
       window is fixed at 3 settling and 5 counted periods of the 50 MHz floor (160 ns), and f is
       taken from interpolated crossings by ``sulvo/measure.py``.
     - f = 206.9 MHz at VBP 0.45 V and VBN 0.95 V (``make osc KIT=sky130`` at commit 6dcac8d)
   * - Hand estimate
     - f0 = I_D / (N C_TOT VDD) from ``sulvo/hand.py`` for the same ring. It must agree with the
       oscillation bench within a factor of 2.
     - f0 = 214.7 MHz from I_D = 19.76 uA and C_TOT = 3.93 fF, ratio 0.96 (same run)
   * - Short-form signoff
     - ``signoff/adc_clock_sky130_ci.toml`` with drc, lvs, pex, lef, rebuilt, lock and faults on
       ``starved_stage`` and ``ring_core``.
     -
   * - Fault ``cut_spacing``
     - A patch that cuts poly.2 in the kit table. It must fail drc.
     -
   * - Fault ``open_stage`` (lvs)
     - A patch that leaves out the output wire of one stage in the tiler. It must fail lvs.
     -
   * - ``.ci/run``
     - Runs ``make test``, builds the cells, runs the short form whole and prints
       ``signoff/pending``. It must end within 60 minutes on 2 cores.
     - 38 s on 2 cores with an empty HOME (clean clone of commit 6dcac8d under ``taskset -c 0,1``)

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
     - Every transient has a fixed window of 3 settling and 5 counted periods of the 50 MHz floor.
       The frequency comes from interpolated crossings, fewer than two crossings print 0, and such
       measures are listed in ``may_fail``.
     - The measure is covered by ``tests/test_measure.py``, and the oscillation bench already uses
       the fixed window. The range bench at ss -40 C and under the second ``open_stage`` entry,
       each ending in its window, comes with step 2.
     - 1, 2
   * - R2
     - Nine corners with 40 mismatch samples each, a bisection in every sample and faults that
       rerun whole sweeps came to about 130 minutes on 2 cores for SKY130 alone.
     - high
     - CI runs the short form whole (tt 27 C and the four extremes, 40 samples at tt 27 C), and the
       full table runs outside CI. Searches take 4 secant steps from a kept bracket. The plan holds
       a CPU budget ("Sulvo architecture", section 10).
     - The wall time of ``.ci/run`` on 2 cores is given in section 2. Each later step gives it
       again, because the benches of steps 2 and 4 and the second kit of step 7 carry most of the
       budget.
     - 1 to 8
   * - R3
     - Both range_high faults reran the whole tune sweep at nine corners under the 60-minute fault
       time-out of signoff, and the open ring ran every point to its bound.
     - high
     - range_low and range_high come from a range bench of two transients, and the faults fail
       range_high.
     - The faults check of the short form runs ``cut_spacing`` and ``open_stage`` (lvs) inside
       ``.ci/run``. The range_high entries of ``open_stage`` and ``half_wpcs`` come with the range
       bench of step 2.
     - 1, 2
   * - R4
     - The reference devices were sized from ``wpcs``, so halving ``wpcs`` halved the reference
       too and the stage current stayed. A patch on the configuration would also stop applying
       after ``close``.
     - high
     - The reference is sized apart from the stage devices, and the patch halves the stage
       current-source units of the tiler.
     - A unit test that the patched netlist has exactly half the stage-to-reference width ratio of
       the clean one, and ``half_wpcs`` failing range_high at ss. Both come with the bias block of
       step 2.
     - 2
   * - R5
     - A search whose target lies beyond the window stops at its edge, so the row is judged at
       another frequency (280 MHz instead of 300 MHz at ss 125 C).
     - high
     - The rows pushing_point, supply_point and mismatch_point hold the found frequency within 1 %
       of its target.
     - Those rows, which stand on pending rows now, and a bench test with an unreachable target
       whose point row fails. Both come with the push, power and mc benches of step 4.
     - 4
   * - R6
     - With f0 = I_D / (N C_TOT VDD) the pushing is S_I - 1, so a supply-independent starving
       current gives about -1 and fails the pushing row. Cascoded stage sources make it worse.
     - high
     - The bias block carries a deliberate part of the starving current that grows with VDD,
       sized in the pushing study, and ``sulvo hand`` reports S_I - 1.
     - The hand estimate of f0 is held to the oscillation bench now (section 2). The push bench
       against the hand figure at one point, within a factor of 2 and with the right sign, needs
       the bias block of step 2, the push bench and pushing study of step 4 and ``sulvo hand`` of
       step 6.
     - 2, 4, 6
   * - R7
     - A samples row without a corner list runs only at the first typical corner.
     - medium
     - The locked mismatch rows list their corners (nine in the full table, tt 27 C in the short
       form).
     - ``report.json`` of a full run showing 40 samples at each of the nine corners, after the mc
       bench of step 4.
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
     - The run time in the closure report, with ``sulvo/ngspice.py`` and ``sulvo close`` in step 6.
     - 6
   * - R11
     - A whole sign-off run took most of an issue, so sizing loops did not fit.
     - medium
     - Sizing loops use ``signoff sim`` with chosen corners and samples, every issue ends with one
       whole run, and benches and sizing are separate issues.
     - The runs named in each closing note. This step ends with the whole short-form run of
       ``.ci/run``.
     - 1 to 8
   * - R12
     - SG13G2 models need the OSDI start-up lines of the kit, which an empty HOME and a fresh run
       folder lack. Plain ngspice also draws a new mismatch sample at every ``reset`` unless the
       deck sets ``.option seed=N``.
     - medium
     - ``sulvo/ngspice.py`` writes the start-up lines into every run folder, and every Monte Carlo
       deck of the project sets ``.option seed=N`` for its sample.
     - The SG13G2 comparison of ``sulvo hand`` in CI with an empty HOME, and a study case that
       gives identical numbers when run twice with the same seed. Nothing of this step runs
       SG13G2 or Monte Carlo.
     - 6, 7

4. Second review
================

The two cases of the second review are listed in the following table. Both hold for the plan and
are not built yet, and both parts are listed in ``signoff/pending``.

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
     - The step that builds the primitives and the guard ring, with the SG13G2 checks in step 7.
     - 3, 7

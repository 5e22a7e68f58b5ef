.. ===========================================================================
.. design_review.rst    Review findings of the Kowtap plan and their runs
.. ===========================================================================

=====================================
Kowtap design review of the plan
=====================================

1. Findings
===========

The plan was reviewed before any circuit existed, by reviewers who had the
specification and the plan only. Each finding below was shown with a worked
case. A second reading of the plan later added findings 12 to 14, and a
review of the first cut findings 15 to 24. The table
gives each failing case, its severity, the fix taken into the design and the
test or run that covers it. A run named "later stage" is not built yet and
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An inverter under a series PMOS source needs about 2.4 V at ss,
       1.71 V and -40 C, so the source falls into triode and gm collapses.
     - serious
     - Push-pull pair with separately biased, AC-coupled gates. The NMOS
       gate comes from a constant-gm replica and the PMOS gate from a slow
       loop that holds X at mid-rail.
     - Operating-point table at tt and ss from the ``oppoint`` bench
       (``doc/operating_points.rst``), and the ``blk_lnta`` bench.
   * - 2
     - DC-coupled to X, the mixer switches have no overdrive at ss and
       -40 C, and no input pair accepts 0.8 V of common mode.
     - serious
     - X is AC-coupled to the mixer node Y by 40 pF. Y and the baseband
       nodes sit near 0.5 V, set by the TIA common-mode loop, with PMOS
       inputs in the TIAs and comparators.
     - Switch overdrive in the operating-point table at ss.
   * - 3
     - The gain chain counted gm where a matched stage gives gm - 1/Rin, so
       the ff corner falls below 24 dB and the carrier spans 62 LSB.
     - serious
     - The chain is budgeted with gm - 1/Rin and both current splits, RF is
       3.9 kohm, the bench match steps Rin up to about 110 ohm, and the DAC
       full scale is sized from its own split.
     - ``gain`` row at every corner, and the span in LSB printed by the
       ``cancel`` and ``system`` benches.
   * - 4
     - A sign-only SAR truncates, so each axis keeps up to 1 LSB.
     - serious
     - A half-weight unit per polarity and axis, raised by HALF, so the
       final code is a mid-rise level.
     - Logic case "0.9 LSB above a level" in ``tests/logic``, and the
       ``cancel`` rows.
   * - 5
     - A model code applied without feedback needs the model's leakage
       vector within 5.6%, which small-signal gm and a random divider
       phase cannot give.
     - serious
     - The ``cancel`` bench measures the leakage and DAC axis vectors on the
       same netlist, corner and sample, and the search runs on them. The
       divider wakes into one state.
     - ``cancel`` rows. The model agreement test of the leakage vector is a
       later stage.
   * - 6
     - The TSPC divider floats in power-down, draws 10 uA or more at ff and
       wakes in a random phase.
     - serious
     - Reset devices hold every dynamic node and all phases low while
       EN_CORE is low.
     - ``powerdown`` bench from mid-rail dynamic nodes, and the wake-up from
       two start states in the ``blk_lo_gen`` bench.
   * - 7
     - The core and the logic act on different versions of EN, so a 20 ns
       EN drop leaves DONE high with a wrong code.
     - serious
     - EN_CORE comes from the synchronised EN, so every power-down is seen
       and every wake-up restarts the search.
     - Logic cases for a short EN pulse and for EN falling mid-search.
   * - 8
     - The TIA sees the mixer's switched source, so its op-amp noise gain is
       about 14, and the LO line was under-counted.
     - serious
     - TIA at 46 dB open-loop gain at 1 MHz and 1.5 nV/rtHz, about 3 mA
       each. Power and noise tables recomputed.
     - ``nf`` and ``power`` rows, and the ``blk_tia`` bench.
   * - 9
     - The sign-off run exceeds its CPU budget.
     - serious
     - Budget in simulated time, benches from the operating point, segments
       in one transient, a 20 ps maximum step.
     - CPU time per bench in the CI log (section 2).
   * - 10
     - A frozen-LO noise run gives the TIA the wrong source impedance.
     - moderate
     - Two-part estimate with the TIA's source impedance from a transient,
       and a known-answer test of the combining code.
     - ``tests/test_noise.py`` and the ``nf`` row.
   * - 11
     - A sign-sign step from 63 wraps the magnitude to 0.
     - moderate
     - The sign-sign steps saturate at 63.
     - Logic cases at and beyond full scale on one axis.
   * - 12
     - EN falls and CLK stops before two edges, so the synchroniser never
       passes the low level and the core draws about 20 mA in sleep.
     - serious
     - EN low clears the synchroniser, EN_CORE and the search at once.
       EN high is released through the two flops.
     - Logic case "EN low with CLK stopped powers the core down".
   * - 13
     - With HALF raised before the sign-sign steps, an odd start error
       makes four whole steps end 0.9 LSB from the best level (32.6 and
       19.6 LSB with 3 degrees of skew end at 33.5).
     - serious
     - The four decisions are taken with HALF low. Three move one LSB, and
       the fourth raises HALF and moves half an LSB its way.
     - Logic case "32.6 and 19.6 LSB with 3 degrees of skew".
   * - 14
     - The mismatch rows give the search nominal comparators, so a chip
       with 60 mV of comparator offset passes sign-off at 24.2 dB.
     - serious
     - The ``cancel`` bench forces the core's own TIA outputs along a slow
       ramp through zero while both comparators are strobed, in every
       corner and sample, and gives their thresholds and the TIA outputs'
       offset to the model's search.
     - ``cancel`` rows (``threshold_i_mv``, ``threshold_q_mv``,
       ``offset_i_mv``, ``offset_q_mv``), and ``tests/test_measure.py``.
   * - 15
     - The TIAs wake slowly from power-down: the first-stage load line
       holds 40 pF fed with 16 uA, and the inputs recover through RF, so
       the first strobes of the search read dead outputs.
     - serious
     - The TIA has its own wake sequence: a boosted follower drives the
       load gates, the first stage is held at its working level and the
       inputs at the common mode until the load gates reach their
       reference, and CF is halved.
     - ``blk_tia_wake`` at every corner, the ``wakeup`` row, and the
       ``system`` bench's first strobe.
   * - 16
     - The RF-DAC compresses at ss, so the carrier spans about 70 LSB
       against a reach of 63.5.
     - serious
     - See section 4.
     - ``blk_rfdac`` at every corner, and the span printed by ``cancel``.
   * - 17
     - The RF-DAC's axes are 64 to 95 degrees apart.
     - serious
     - See section 4.
     - ``axis_skew_deg`` of ``cancel`` and ``blk_rfdac`` at every corner.
   * - 18
     - Minimum-size references put the LNTA current at the mercy of
       mismatch (28% sigma).
     - serious
     - Long beta-multiplier devices in strong inversion, a replica of
       eight whole fingers of the LNTA's NMOS device, and larger DAC
       reference devices.
     - ``blk_bias`` over fixed-seed samples, and the ``cancel`` mismatch
       rows with the span of each sample.
   * - 19
     - Power-down current of 9.8 uA at ss and 6.8 uA at ff.
     - serious
     - At ss the bench read a decay from its own mid-rail start; at ff the
       RF-DAC's 0.15 um logic PMOS and the TIAs' switches leak. See
       section 4.
     - ``pd_current`` row at every corner.
   * - 20
     - TIA overload recovery of 114 ns against one search step.
     - moderate
     - CF halved to 2.05 pF and a clamp from each input to the opposite
       output that keeps the loop closed in overload.
     - ``blk_tia`` (``recov_ns``) at every corner, and the ``system``
       bench's outputs at each strobe.
   * - 21
     - Active power of 44.1 mW leaves no margin.
     - moderate
     - A per-block power table at tt (section 4).
     - ``power`` row and the ``power_blocks`` bench.
   * - 22
     - The sign-off run costs four times its CPU budget.
     - serious
     - CPU time from the kernel, one run a core, one transient for the
       cancel bench, shorter segments. See section 3.
     - The CPU table in the CI log.
   * - 23
     - Every bench but three starts from the operating point, so none
       could show finding 15, and the system bench was read for its first
       microsecond only.
     - serious
     - The ``system`` bench prints the outputs and the code at every
       strobe and writes the search for a plot; the ``wakeup`` bench
       watches every bias line of every block until each is flat.
     - ``system`` and ``wakeup`` at every corner, and the plot of the
       search at tt.
   * - 24
     - The first decision of the search has no margin over the wake-up.
     - serious
     - The ``system`` bench prints no cancellation figure when its first
       strobe disagrees in sign with the carrier it extracts after DONE.
     - ``system`` at every corner (``first_agrees``), and ``wakeup`` at
       ss against 350 ns.

2. Runs of this stage
=====================

The review asked for runs that the first cut can already give. Each was run
at tt on the schematic; the figures below name their run.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Case
     - Run
     - Result
   * - Saturated TIA keeps its sign and recovers (finding 8, and the
       search's sign decision)
     - ``signoff sim signoff/kowtap.toml blk_tia --corner tt``
     - ``sign_ok`` = 1: the outputs keep the input's sign through a
       0.7 mA overload. ``recov_ns`` = 114.3 ns to within 10 mV of the
       final output, against 60 ns: not met, listed in
       ``signoff/pending`` as ``tia_overload_recovery``.
   * - The divider wakes into one state from two start states (finding 6)
     - ``signoff sim signoff/kowtap.toml blk_lo_gen --corner tt``
     - ``first_edge_diff_ps`` = -0.006 ps between the two start states,
       so both wake into the same phase. The run was stopped by its
       10-minute time-out after these figures were printed; the time-out is
       now 30 minutes.
   * - Power-down from mid-rail dynamic nodes (finding 6)
     - ``powerdown`` row at every corner of the sign-off run
     - see the results table of the README
   * - Short EN pulses, EN falling mid-search, EN low with CLK stopped,
       full scale on one axis, 0.9 LSB above a level, the skewed case of
       finding 13 (findings 4, 7, 11, 12 and 13)
     - ``make logic`` (``tests/logic/kowtap_cal_tb.sv`` in Icarus and in
       Verilator)
     - 19 checks, 0 failures in both simulators. The random sweep of
       targets is printed, not gated: worst error 0.669 LSB, 11 axes over
       0.6 LSB.

3. Sign-off CPU time
====================

The architecture (Kowtap receive front end: architecture, section 6) budgets
the whole sign-off run at 150 CPU-minutes, from a probe of 250 transistors that cost 0.32 CPU-seconds per simulated nanosecond. The
first-cut core has about 3000 circuit equations and costs 0.8 CPU-seconds
per simulated nanosecond at tt when it runs alone (``iip3``, 1250 ns in
995 s) and 1.4 to 1.5 when eleven runs share the eight cores (``cancel`` at
tt, 1440 ns in 1967 s; ``system`` at tt, 1980 ns in 2971 s), so the run
cannot close that budget. The table below gives the CPU time of each bench in
the sign-off run of ``make test`` on a clean clone of commit 79f9ac3, which
took 66 minutes of wall time on eight cores; ``make test`` prints the same
table in the CI log.

.. list-table::
   :header-rows: 1
   :widths: 30 15 20

   * - Bench
     - Runs
     - CPU-minutes
   * - ``cancel``
     - 8
     - 268.3
   * - ``system``
     - 3
     - 147.7
   * - ``gain``
     - 3
     - 49.7
   * - ``wakeup``
     - 3
     - 40.1
   * - ``powerdown``
     - 3
     - 25.5
   * - ``iip3``
     - 1
     - 16.6
   * - ``s11``
     - 3
     - 16.3
   * - ``power``
     - 1
     - 4.5
   * - ``noise``, ``stability``, ``startup``
     - 12
     - not printed in that run
   * - total
     - 37
     - 568.6

The whole run costs about 570 CPU-minutes, 3.8 times the budget. Two
figures are low: ``s11`` runs three transients after one another and
ngspice's ``rusage`` reports the last only, so its true cost is about three
times the figure, and the decks of ``noise``, ``stability`` and ``startup``
printed no CPU time in that run (they do now; all three are AC or bias-only
runs of a minute or less).

The overrun comes from the core, not from the benches. Every bench that the
locked rows need is run. The benches were made cheaper where the figure does
not depend on it:

* every deck solves with KLU, which gave the same result as the default
  solver on a 40 ns core transient and was about 30% faster;
* LO2X is a tanh-shaped sine with edges of about 40 ps rather than a pulse,
  which removed the breakpoints at every edge and a third of the timepoints
  of that transient; the 20 ps maximum step stays, because 30 ps and 40 ps
  moved the mean output of that transient by 3% and 8%;
* the ``cancel`` bench averages each segment over 32 LO cycles rather than
  the 64 of the architecture's section 5, with the same settling time. Both are whole numbers of LO cycles, so
  every LO harmonic falls out of the mean either way, and each of its eight
  runs is 280 ns shorter;
* ``signoff run`` is given eleven slots (``make test``), so the three
  ``system`` runs, the longest of the run, start with the eight ``cancel``
  runs instead of after them;
* the ``gain`` bench fits a DC term and the 1 MHz beat over half its period
  (500 ns) instead of transforming a whole period, which gave the same gain
  within 0.02 dB at every corner and is 500 ns shorter;
* the ``system`` bench overrides the trtol of 1 that XSPICE forces on any
  deck with ``A`` devices, which had tripled its timepoints (see the failure
  note on the system bench's timestep).

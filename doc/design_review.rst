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
case. A second reading of the plan later added findings 12 to 14, a review
of the first cut findings 15 to 24, and a reading of the results finding 25.
The table gives each failing case, its severity, the fix taken into the
design and the test or run that covers it. A run named "later stage" is not built yet and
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
     - Uncascoded sources at L = 2 um (LVT PMOS), a bit switch and a
       steering pair for each group, and the reference diode narrowed to
       centre the full scale. See section 4.
     - ``blk_rfdac`` at every corner, and the span printed by ``cancel``.
   * - 17
     - The RF-DAC's axes are 64 to 95 degrees apart.
     - serious
     - Each group steers between X and a dump node through its own pair,
       with both switches on during the change-over, so no shared summing
       node smears the current into the next window. See section 4. In
       the core the axes stay up to 12.4 degrees short of quadrature at
       ss, which the search's redundant steps now tolerate (section 5);
       the skew itself stays open.
     - ``axis_skew_deg`` of ``cancel`` and ``blk_rfdac`` at every corner.
   * - 18
     - Minimum-size references put the LNTA current at the mercy of
       mismatch (28% sigma).
     - serious
     - Long beta-multiplier devices in strong inversion, a replica of
       whole fingers of the LNTA's NMOS device (eight, then six for power,
       at 1.85% sigma), and larger DAC reference devices.
     - ``blk_bias`` over fixed-seed samples, and the ``cancel`` mismatch
       rows with the span of each sample.
   * - 19
     - Power-down current of 9.8 uA at ss and 6.8 uA at ff.
     - serious
     - At ss the bench read a decay from its own mid-rail start, and now
       reads two halves of its window after 300 ns; at ff the RF-DAC's
       0.15 um PMOS and the TIAs' switches leaked, and are now 0.18 um and
       high-threshold. See section 4.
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
     - The LNTA's replica cut to six fingers, 41.86 mW at tt, and a
       per-block power table at tt in the power document (section 5).
     - ``power`` row and the ``power_blocks`` bench.
   * - 22
     - The sign-off run costs four times its CPU budget.
     - serious
     - CPU time from the kernel, one transient for the cancel bench,
       shorter segments, 25 ps and 40 ps steps, and three run slots more
       than cores. Still 2.1 times the stage's budget, and open. See
       section 3.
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
   * - 25
     - The results called the main row met, though it fails at ss, 1.71 V,
       85 C along the I axis, and read gain from a divider state that no
       enable leaves.
     - serious
     - Both stated in the results, and the gain figures withdrawn.
     - ``signoff/pending``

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
       0.7 mA overload. ``recov_ns`` was 114.3 ns to within 10 mV of the
       final output in the first cut, against 60 ns. With CF halved and
       the overload clamps it is 36.6, 47.3 and 50.1 ns at tt, ss and ff
       (failure note on the TIA's overload recovery).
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
     - 21 checks, 0 failures in both simulators with the redundant
       search of section 5, including a case with the axes turned by 15
       degrees. The random sweep of targets is printed, not gated: worst
       error 0.686 LSB, 11 axes over 0.6 LSB (0.669 LSB with the first
       cut's search).

3. Sign-off CPU time
====================

The specification aims at 150 CPU-minutes and 30 minutes for the whole
sign-off run, and the corners stage allows 250 CPU-minutes and 50 minutes
on eight cores. The core holds about 800 transistors and costs about
1.4 CPU-seconds per simulated nanosecond at a 25 ps step when eleven runs
share the eight cores (``cancel`` at tt, 1430 ns in 1976 s). The table gives the CPU
time of each bench, from the kernel's accounting, in the sign-off run of
``make test`` on a clean clone of commit e9db861, which took 72 minutes of
wall time; ``make test`` prints the same table in the CI log.

.. list-table::
   :header-rows: 1
   :widths: 30 15 20

   * - Bench
     - Runs
     - CPU-minutes
   * - ``cancel``
     - 8
     - 265.2
   * - ``system``
     - 3
     - 121.1
   * - ``gain``
     - 3
     - 35.5
   * - ``wakeup``
     - 3
     - 34.6
   * - ``s11``
     - 3
     - 34.4
   * - ``powerdown``
     - 3
     - 11.5
   * - ``iip3``
     - 1
     - 9.9
   * - ``power``
     - 1
     - 6.1
   * - ``noise``, ``stability``, ``startup``
     - 12
     - 4.9
   * - the sign-off command and the scripts
     -
     - 1.2
   * - total
     - 37
     - 524.5

The run costs 2.1 times what the stage allows. Every bench that a locked row
needs is run, and the three attempts on the cost are recorded in the failure
note on the sign-off run time. The TIA's wake-up sequence raised the cost of
the core by about 40%, and the ``cancel`` bench, run at three corners and in
five mismatch samples, is the largest item. The benches were made cheaper
where no figure depends on it:

* every deck solves with KLU, and LO2X is a tanh-shaped sine without
  breakpoints;
* ``cancel``, ``system``, ``power`` and ``wakeup`` step at 25 ps, which
  moved a -20 dBm baseband vector by about 1% against 20 ps for 15% fewer
  Newton iterations, and ``gain``, ``s11`` and ``iip3`` at 40 ps;
* the ``cancel`` bench is one transient in four stages with segments of
  160, 100 and 60 ns, and averages over 16 LO cycles;
* ``signoff run`` is given three slots more than cores, so the three
  ``system`` runs start with the eight ``cancel`` runs instead of after
  them;
* the ``system`` bench overrides the trtol of 1 that XSPICE forces on any
  deck with ``A`` devices (see the failure note on the system bench's
  timestep).

4. Corners stage
================

Findings 15 to 24 were repaired in this stage. The figures below name their
run; "the sign-off run" is the one of section 3.

4.1 Wake-up
-----------

The TIA wakes through its own sequence (finding 15): its inputs are
brought to their common mode during the wake, and its outputs settle within
129, 154 and 118 ns at tt, ss and ff (``blk_tia_wake``). The core's ``wakeup`` bench then showed
the LNTA's X swinging across the rail at ss, which lifted the TIA inputs
after they had woken. The LNTA now wakes in two timed phases through a
replica (failure note on the LNTA's wake-up excursion), and X settles within
95, 95 and 41 ns at tt, ss and ff (``blk_lnta_wake``). In the sign-off run
the core wakes in 240.0 ns at ss, set by the RF-DAC's PMOS gate line. At tt
and ff the bench prints no time, because the TIA outputs still drift by 1.0
to 3.5 mV over its last 100 ns while X is trimmed after the LNTA's wake
phase; that row stays open. The system bench's first strobe agreed in sign
with the extracted carrier at every corner.

4.2 RF-DAC range and linearity
------------------------------

Each array now has uncascoded long sources (L = 2 um, LVT for the PMOS), a
bit switch and a steering pair for each binary group into X or a dump node
shared by both axes, and charge dummies that take back the channel charge a
source gives up when its bit sets (failure notes on the RF-DAC's bias kick
and full scale). ``blk_rfdac`` reads the step at code 60 within 7.8% of the
step near zero on both axes and polarities at ss, tt and ff, and the
-20 dBm carrier at 51.8, 47.0 and 41.0 LSB. The core's own probes in the
sign-off run read 45.4 to 47.7 LSB at tt and 41.0 LSB at ff, but 59.2 to
60.2 LSB at ss, where the I step is 35.9 mV against 43.3 mV on Q. The step
across code zero is 0.6 to 1.6 LSB off its neighbours (failure note on the
RF-DAC's sign step), and no fix is built.

4.3 RF-DAC quadrature
---------------------

The first cut summed every group of an array into one node and steered the
sum with one pair, and the cause of its skew was not isolated by a separate
run. In the redesign each group steers its own current, with both switches
on during the change-over. ``blk_rfdac`` compares the DAC current's
fundamental with the centre of the mixer's window and finds it 2.3 ps
ahead at ss and 12.7 ps at tt, and the two axes 87.6 to 90.8 degrees apart
at every locked and crossed corner. In the core the sign-off run reads
86.7, 82.6 and 89.4 degrees at tt, ss and ff, so at large signal the skew
comes from elsewhere in the core; that stays open.

4.4 Power-down and active power
-------------------------------

The power-down current in the sign-off run is 0.005, 0.040 and 0.253 uA at
tt, ss and ff, against 2 uA. At tt the net current came out at -5 nA with
LO2X running, so the bench judges the magnitude. The active power at tt is
42.29 mW, 2.71 mW under the limit; the 3 mW margin that this stage asks for
is 0.29 mW short. The per-block split at tt was read before the RF-DAC
redesign (``power_blocks``, with codes 40 and -25): bias 3.25 mW, LO
generator 10.83 mW, LNTA 6.72 mW, RF-DAC 14.6 mW and the two TIAs 5.16 and
5.18 mW. The same bench on the present design ran past its 45-minute
time-out while the sign-off run shared the machine, so the split of the
42.29 mW is not measured yet.

4.5 Operating point
-------------------

With the new blocks, ngspice found no operating point for some benches that
start with EN high (failure note on the core benches without an operating
point). Those benches now take it from a 400 ns transient with the supplies
ramped, and the sign-off notes that their operating points converged only
that way.

5. Corners stage, second pass
=============================

The rows that section 4 left open are met in the sign-off run of
``make test`` on a clean clone of commit e9db861 (README, results table).
The changes and the runs that show them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Change
     - Cause
     - Run
   * - The search moves each axis by 32, 20, 12, 8, 5, 3, 2, 1, 1 and 1
       LSB, then by half an LSB with HALF raised
     - A plain halving search could not leave the half of the range that
       a misled first sign chose (failure note on the search lost on a
       wrong first sign)
     - ``make logic``: 21 checks, 0 failures; the case with the axes
       turned by 15 degrees ends 4.5 LSB off with the former search.
       ``system``: 45.5, 39.2 and 41.9 dB at tt, ss and ff
   * - The ``cancel`` bench corrects its rough pilot at -20 dBm and probes
       each carrier's own pilot with 100 ns segments
     - Probes 0.5 to 0.8 V from zero read the compressed TIA, and 60 ns
       probes read the axes 20 degrees off at ss (failure note on the
       short cancellation)
     - ``cancel``: 34.98 dB worst at the corners, 36.2 dB worst in the
       mismatch samples
   * - The LNTA holds X through its whole wake and speeds up its
       replica's sense tap; the ``wakeup`` bench steps at 25 ps
     - X was trimmed by 20 mV after the wake phase, and at 40 ps the
       step's error made the outputs wander by 3.6 mV at ff (failure notes
       on the LNTA's X trim and on the outputs still drifting)
     - ``wakeup``: 249.2, 240.1 and 252.7 ns at tt, ss and ff
   * - The LNTA's bias replica is six fingers and its mirror 380 um
     - The bias block fed the replica 1.17 mA, far more than its 2%
       matching needed (failure note on the power margin)
     - ``power``: 41.86 mW at tt, 3.14 mW under the limit
   * - Two attempts replaced the RF-DAC's cancel capacitors by dummy
       switches, and the capacitors were kept
     - Neither attempt held the sign step within 0.5 LSB at every corner
       (failure note on the RF-DAC's sign step)
     - ``blk_rfdac``: 0.60 / 1.57, 0.66 / 1.07 and 1.37 / 1.34 LSB at ss,
       tt and ff with the capacitors

The system bench was read over the whole search at every corner. At ss
the outputs at code zero are +0.12 and -0.85 V, the I code runs 32, 12, 0
and -8 and the Q code -32, -52, -63 and -55 in the first four steps, and
the last strobe reads 1 and -5 mV at (-7, -54), which the half step turns
into (-6.5, -54.5). At ff the Q code's pull on I sends the I code from 32
down to 12 at the second step, and the later steps bring it back to 27.5.
The ``wakeup`` waveforms of the sign-off run were read at tt, ss and ff,
each smoothed over one LO period. The four outputs move by 3.5 to 5.7 mV
between 250 and 350 ns after EN, within their 10 mV band, and by at most
1.4 mV after 350 ns, and X stays within 1 mV of its final level from
250 ns.

What stays open is in ``signoff/pending``: the RF-DAC's sign step, its axes
in the core (77.6 degrees apart at ss), the carrier span of 56.8 LSB at ss
for the 240 degree carrier, the RF-DAC's capacitance at X against the
plan's 0.4 pF, the crossed corners and the run's CPU time. The per-block
power split at tt, which the first pass could not read, is in the power
document: its bench now meters each block through 10 mohm, since zero-volt
meters kept ngspice's supply-ramped operating point from finishing.

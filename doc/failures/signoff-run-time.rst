.. ===========================================================================
.. signoff-run-time.rst    Sign-off run past CI's two hours
.. ===========================================================================

Sign-off run past CI's two hours
================================

1. Failure
----------

The sign-off run of ``make test`` on a clean clone did not finish within
CI's limit of 7200 s, so CI stopped it during ``signoff run``. The
specification's aim is 150 CPU-minutes and 30 minutes of wall time, and the
corners stage allows 250 CPU-minutes and 50 minutes on eight cores.

2. Cause
--------

Two changes of this stage met. The TIA's wake-up sequence added about 100
devices to each TIA, and the core's first 100 ns at tt took 175.8 s against
125.3 s with the former TIA, both runs sharing the machine with three
others (scratch decks of the core, schematic). At the same time the
``make test`` run was given one run a core. The sign-off starts its runs in
the order of the rows, so the eight ``cancel`` runs took all eight cores
and the three ``system`` runs, the longest of the run, started only as they
ended.

3. Attempts
-----------

Three attempts have been made on the run's cost. None reaches the
specification's 250 CPU-minutes, so the figure stays open in the pending
list.

1. First cut: KLU in every deck, a tanh-shaped LO2X without breakpoints,
   32-cycle means in the ``cancel`` bench, ``trtol`` restored in the
   ``system`` bench, and eleven run slots. The run cost about 570
   CPU-minutes and took 66 minutes.
2. Stage of the wake-up: CPU time from the kernel, the ``cancel`` bench as
   one transient in three stages with shorter segments, 40 ps steps in
   ``gain``, ``s11``, ``wakeup`` and ``iip3`` (the gain moved by 0.16 dB).
   The larger TIA outweighed these, and with one run a core the run passed
   two hours.
3. This stage: a 25 ps step in ``cancel``, ``system`` and ``power``, which
   took 66046 Newton iterations for the first 305 ns of the core against
   77810 at 20 ps and moved its baseband vectors by about 1%; the
   ``cancel`` segments shortened from 200, 120 and 70 ns to 160, 100 and
   60 ns, so each of its eight runs simulates 1150 ns instead of 1310 ns;
   and eleven run slots again. Loosening ``abstol`` and ``vntol`` saved 2%
   of the iterations and moved the vectors by 1%, and ngspice's device
   bypass changed the baseband outputs by more than 1 V, so neither is
   used.

4. Evidence
-----------

The sign-off run of ``make test`` on a clean clone of commit b0e468c
finished in 83 minutes and cost 548.9 CPU-minutes: 238.5 for the eight
``cancel`` runs (1793 s for the one at tt), 139.6 for the three ``system``
runs and 170.8 for the rest. CI's two hours now hold, but the run is still
2.2 times the stage's 250 CPU-minutes and 1.7 times its 50 minutes.

The sign-off run of ``make test`` on a clean clone of commit e9db861 cost
524.5 CPU-minutes in 72 minutes. Its ``cancel`` bench runs four stages of
1430 ns instead of three of 1150 ns, because its probes must sit where
each carrier is cancelled, and its ``wakeup`` bench steps at 25 ps instead
of 40 ps; both were needed for a correct figure.

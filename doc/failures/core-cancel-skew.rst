.. ===========================================================================
.. core-cancel-skew.rst    Cancellation short at ss and at 240 degrees
.. ===========================================================================

Cancellation short at ss and at 240 degrees
===========================================

1. Failure
----------

In the sign-off run of ``make test`` (commit b0e468c, schematic) the
closed loop reaches 38.7 dB at tt and 44.5 dB at ff but 22.7 dB at ss
(``system``), and the model's code gives 23.7 dB at ss for the 30 degree
carrier and 22.6 dB at tt for the 240 degree carrier (``cancel``), with
21.3 to 22.8 dB at 240 degrees in all five mismatch samples, against 25 dB.

2. Cause
--------

Two causes were seen in the ``cancel`` bench's own probes, which step each
axis by four LSB at -20 dBm near the working code.

* At ss the I step is 35.9 mV and the Q step 43.3 mV, the axes are 82.6
  degrees apart and the carrier spans about 60 LSB. The RF-DAC block bench
  at ss reads equal steps, 88.4 to 90.8 degrees and 51.8 LSB, so the skew
  and the short I step arise in the core at large signal. The search model
  takes the DAC as linear with the probed axes, and the logic's sign-sign
  steps cannot undo a skew of that size.
* The 240 degree carrier's I component lies at code zero in every tt run
  (codes 0 and 1 after the pilot). There the RF-DAC's step across zero is
  0.6 to 1.6 LSB off its neighbours (failure note on the RF-DAC's sign
  step), which the linear model does not know.

The ``system`` run at ss shows the first cause over the whole search. With
both codes at zero the I output reads about +0.12 V, and as soon as the
first step sets the Q code to -32 it swings to about -0.95 V. The Q code
therefore drives the I output harder than the I code does, every I
decision after the sign says lower, the I code walks from +32 down to -3.5
and the I output is still about -0.2 V at DONE. The four sign-sign steps
move one LSB each and cannot cover that distance.

3. Fix
------

Four attempts were made, and the fourth meets every cancel row in the runs
below.

1. Corners stage, first pass: the TIA's own wake-up, the redesigned RF-DAC
   and the comparator thresholds in the search model. The figures of
   section 1 come from it.
2. The search logic moved to redundant sign-sign steps, which recover a
   first sign that the other axis misled (failure note on the search lost
   on a wrong first sign), and the cancel bench probed the DAC axes around
   each carrier's pilot instead of the first carrier's only, the second
   carrier's probes 60 ns long (``signoff sim`` at tt and ss on the working
   tree before commit 13e4d1c). The 240 degree carrier fell to 20.3 dB at
   tt and 7.2 dB at ss. Its pilot from the -30 dBm run left the outputs 0.5
   to 0.8 V from zero, where the TIA is no longer linear, and the probes
   there read a Q step of 22 to 38 mV.
3. The bench corrects the rough pilot from the -30 dBm run with one run at
   -20 dBm before it probes, with 60 ns probes for both carriers (commit
   13e4d1c). The rows read 34.4 and 35.3 dB at tt and 39.6 and 35.2 dB at
   ss, but at ss the probes read the axes 62 degrees apart where the
   100 ns probes of attempt 2 had read 83, so these figures were not
   trusted.
4. Every probe has the full 100 ns segment (commit a70f0f8), which gives
   the table below.

The system bench at ss, with the new search on transistors, reaches
37.2 dB. Its outputs at the eleven strobes are +0.12/-0.85 V at code zero
and 2 to 3 mV at the last strobe, and every decision after the third moves
both codes towards the extracted carrier's code (-7.5, -53.5), where the
first cut's search ended with the I output still at -0.2 V.

4. Evidence
-----------

``signoff sim`` runs on commit a70f0f8 (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - cancel_p30 (dB)
     - cancel_p240 (dB)
     - axis_skew_p30 / p240 (deg)
     - span_p30 / p240 (LSB)
   * - tt
     - 36.5
     - 42.1
     - 88.5 / 87.7
     - 48.5 / 44.9
   * - ss
     - 40.3
     - 41.1
     - 77.2 / 87.0
     - 47.7 / 54.5
   * - ff
     - 42.3
     - 40.8
     - 88.3 / 89.9
     - 41.0 / 41.1

The ``system`` bench on commit 00b5e07 gives 39.4 dB at tt and 37.2 dB at
ss. The rows of the sign-off run of ``make test`` are in the README's
results table. The axes at ss for the 30 degree carrier stay 12.8 degrees
short of quadrature, which the search now tolerates but which stays open
as a target of the RF-DAC.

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

Not found within this stage. The sign step needs window-edge charge at X
that does not depend on the sign, and the core's large-signal skew at ss
needs a run that separates the LNTA's, the mixer's and the TIA's share.

4. Evidence
-----------

The ``cancel`` and ``system`` rows of the sign-off run (README, section 2),
and the ``cancel`` figures ``lsb_i_mv``, ``lsb_q_mv``, ``axis_skew_deg`` and
``span_p30_lsb`` of each run.

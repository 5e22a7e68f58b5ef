.. ===========================================================================
.. core-wakeup-drift.rst    Core outputs still drifting after the wake-up
.. ===========================================================================

Core outputs still drifting after the wake-up
=============================================

1. Failure
----------

In the sign-off run of ``make test`` (commit b0e468c, schematic) the
``wakeup`` bench gives 240.0 ns at ss but no figure at tt and ff. There the
four TIA outputs still move by 1.0 to 3.5 mV over the last 100 ns of the
620 ns transient, and the bench gives a time only once every line is flat
to a tenth of its band (1 mV for the outputs). Every bias line is within
2% of its final level by 249 ns at tt and 253 ns at ff, set by the RF-DAC's
PMOS gate line, and the outputs come within 10 mV of their final level by
231 ns at tt and 205 ns at ff.

2. Cause
--------

At the end of its wake phase the LNTA's loop returns from sensing its
replica to sensing X, and trims X by another 20 to 25 mV at tt (scratch
runs of ``blk_lnta_wake`` at tt, schematic). Through the 44 pF coupling capacitor and
the mixer, the TIA inputs follow X, and they return through RF, so the
outputs drift by a few millivolts for a few hundred nanoseconds.

3. Fix
------

Not built. The replica's level during the wake must match X's within a few
millivolts, for example by giving the replica the same drain load as X, so
that nothing is left for the loop to trim once the wake phase ends.

4. Evidence
-----------

The ``wakeup`` runs at tt, ss and ff of the sign-off run (post script
output, ``settle_*`` lines and the notes on the outputs still moving).

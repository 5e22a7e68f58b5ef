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
-----

Two causes were found and both are repaired.

1. The LNTA's X trim. The LNTA now holds X at half the supply through its
   whole wake, not only through its diode phase, and a small capacitor
   speeds up the replica's sense tap (failure note on the LNTA's X trim
   after its wake). The trim at the end of the wake phase fell from 20.6
   to 9.8 mV at tt, from -16.1 to -4.0 mV at ss and from -4.9 to 0.8 mV
   at ff (``blk_lnta_wake``, schematic). With it the ``wakeup`` bench at
   tt gives 249.1 ns, set by the RF-DAC's PMOS gate line (``signoff sim``
   run at tt on commit 00b5e07, schematic).
2. The bench's own step. At ff the four outputs still wandered by up to
   3.6 mV over the last 100 ns after that fix, in both directions and
   with a period of about 100 ns. The same deck at a 25 ps step instead of
   40 ps gave flat outputs and 252.7 ns (scratch run of the bench's deck
   at ff, schematic), so the wander was the step's truncation error. The
   bench now runs at 25 ps, as the system bench does, which costs about
   14% more CPU time.

4. Evidence
-----------

The ``wakeup`` rows of the sign-off run of ``make test`` (README, results
table).

.. ===========================================================================
.. tia-load-gate-precharge.rst    TIA load gates precharged off their level
.. ===========================================================================

TIA load gates precharged off their level
=========================================

1. Failure
----------

A first wake-up precharged the load gates by running the loads as diodes on
the tail current. The load gates landed 7 mV below their settled level at tt
and 22 mV below at ss, and then crept back through the reference diode with a
time constant of about 700 ns. The output common mode followed them, 60 mV
low at ss when the wake ended, and recovered only after several hundred
nanoseconds (scratch transients of the TIA with the real bias block,
schematic).

2. Cause
--------

Three things added up. The loads run as diodes at 0.8 V drain-source but work
near 0.4 V, on the knee of their characteristic, where their current moves
by 3% to 12% over corners at a fixed gate voltage. The tail's mirrors run at
other drain voltages than the reference, which put the balanced tail 7.6%
below the loads' need at ss. And the common-mode loop has little gain: each
millivolt on the load gates moves the output common mode by about 2 mV
(operating point with a current forced into the load gates, tt).

3. Fix
------

The load gates are driven by a follower of their own reference diode, so the
wake ends at the level that the reference sets and no slow creep follows. See
the note on the TIA's wake-up.

4. Evidence
-----------

``blk_tia_wake`` gives the load gates within 2% at 82, 86 and 87 ns after EN
at tt, ss and ff (schematic), and the outputs within 10 mV at 129, 154 and
118 ns.

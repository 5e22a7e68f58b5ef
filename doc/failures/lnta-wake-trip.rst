.. ===========================================================================
.. lnta-wake-trip.rst    Wake-up helper stalls X at ss
.. ===========================================================================

Wake-up helper stalls X at ss
=============================

1. Failure
----------

To release the wake-up helper closer to mid-rail, its sense device on X was
made a standard-threshold NMOS. In ``blk_bias`` at ss (schematic) X then
stopped at 0.68 V for about 250 ns, and x_settle_ns rose from 279 to 521 ns.

2. Cause
--------

With the higher trip point (about 0.75 V at ss and -40 C) the helper must
lift X past the trip on its own. The helper's PMOS diode is only a little
stronger than the NMOS copy that feeds it, and at ss that is not enough to
take X from 0.68 V to 0.75 V, so the helper never released.

3. Fix
------

The LVT sense device and its trip near 0.45 V stay. The helper's pull-up
stack was widened from 0.42 by 2 um to 0.84 by 1 um per device, so the wake
signal rises sooner once X falls below the trip.

4. Evidence
-----------

From the schematic, ``blk_bias`` gives x_settle_ns of 267, 185 and 137 ns
and x_overshoot_mv of 30, 120 and 51 mV at ss, tt and ff, against 275, 182
and 140 ns for the first cut in the same bench. ``stability_lnta`` gives
lnta_x_pm_deg of 58.0, 64.6 and 74.0 degrees at ss, tt and ff, as before.

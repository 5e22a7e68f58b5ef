.. ===========================================================================
.. bias-startup.rst    Beta multiplier start-up
.. ===========================================================================

Beta multiplier start-up
========================

1. Failure
----------

The first bias stayed near zero current at ss after EN rose (a scratch transient
of the bias alone, schematic). IB_LNTA read 0.3 uA after 400 ns. A second cut
started at every corner but took about 80 ns at ss.

2. Cause
--------

In the first cut the PMOS mirror (W/L 4) needed 1.37 V of Vsg, and the start-up
device ran from pb into nb, so its drive fell as nb rose. The core settled with
nb and pb both near 0.64 V and the start-up device still on. In the second cut
the start-up device still fed nb, and with its Vgs set by nb it passed only a
few uA, so pb fell slowly.

3. Fix
------

The core PMOS devices were widened to W/L 20, and the start-up device now pulls
pb straight to VSS until nb turns on its sense device. The sense device pulls
the start node down against a weak pull-up of under 1 uA.

4. Evidence
-----------

From the schematic, blk_bias gives settle_ns of 30, 31 and 28 ns at tt, ss and
ff, and startup gives start_ns of 0 ns at all three corners.

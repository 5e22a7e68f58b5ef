.. ===========================================================================
.. bias-current-readout.rst    Bias currents misread in transient
.. ===========================================================================

Bias currents misread in transient
==================================

1. Failure
----------

In blk_bias at ss, IB_LNTA read through its 0 V source drifted by 7% over
600 ns after EN rose (schematic). The gates of the output device and the
replica were steady to 0.1 mV over that time, and the device current itself
was steady.

2. Cause
--------

At the default reltol of 1e-3 the current through the 0 V source carries an
error of a few percent that decays over hundreds of ns. A reltol of 1e-4
still left 1%.

3. Fix
------

blk_bias and startup set reltol to 1e-5, which adds little run time because
these benches have no RF source.

4. Evidence
-----------

From the schematic, blk_bias at ss gives settle_ns of 31 ns with the tighter
reltol, against 180 ns at the default.

.. ===========================================================================
.. mixer-conversion-readout.rst    Conversion misread from a single run
.. ===========================================================================

Conversion misread from a single run
====================================

1. Failure
----------

The first blk_mixer read the baseband currents of one run with the RF current
on the I axis. At tt (schematic) it gave a conversion of 0.273 with the RF
phase set for the I axis, and 0.299 with the phase turned by 180 degrees,
where the magnitude should not change.

2. Cause
--------

The RF tone at 915.1 MHz sits 100 kHz from the LO, so the averaging window
cannot separate the RF response from the LO feedthrough at 915.0 MHz, the
baseband offset (about 3 uA with no RF) and the settling of the coupling
capacitor after enable. Each of these adds a fixed vector to the reading.

3. Fix
------

The testbench runs twice with opposite RF phase and takes half the difference
of the two readings, for the baseband currents and for the current entering
the mixer.

4. Evidence
-----------

From the schematic, blk_mixer at tt gives conv_i of 0.286 and conv_q of
0.004 with the phase set for the I axis.

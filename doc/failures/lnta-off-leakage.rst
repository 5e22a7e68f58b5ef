.. ===========================================================================
.. lnta-off-leakage.rst    LNTA off current at ff
.. ===========================================================================

LNTA off current at ff
======================

1. Failure
----------

With EN low, blk_bias at ff printed lnta_off_na of 4140 nA (schematic), against
a core budget of 2 uA.

2. Cause
--------

The X sense divider tied X to VSS through 100 k while the LNTA was off. The
288 um PMOS input device, with its gate at VDD, then saw the full supply across
it and leaked about 4 uA at 85 C.

3. Fix
------

The bottom of the X divider now has the same EN switch as the reference divider.
While EN is low X floats, and the off NMOS and PMOS leak as a stack. The two
dividers also match better, since both end in an equal switch.

4. Evidence
-----------

From the schematic, blk_bias gives lnta_off_na of 3.1 nA at ff.

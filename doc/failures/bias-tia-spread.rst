.. ===========================================================================
.. bias-tia-spread.rst    TIA bias spread over corners
.. ===========================================================================

TIA bias spread over corners
============================

1. Failure
----------

The first TIA sinks were mirrored from the beta multiplier and gave 22, 12 and
33 uA at tt, ss and ff (a scratch transient of the bias, schematic), against
20 uA nominal.

2. Cause
--------

The beta multiplier holds gm, not current. Its current falls with the high poly
and low temperature at ss and rises with the low poly and high temperature at
ff.

3. Fix
------

The TIA sinks now mirror the DAC reference, which is a fraction of VDD over a
poly resistor and moves only with the supply and the poly.

4. Evidence
-----------

From the schematic, blk_bias gives ib_tiai_ua of 19.9, 16.7 and 23.7 uA at tt,
ss and ff.

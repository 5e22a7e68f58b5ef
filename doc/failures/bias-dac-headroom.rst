.. ===========================================================================
.. bias-dac-headroom.rst    DAC reference out of headroom
.. ===========================================================================

DAC reference out of headroom
=============================

1. Failure
----------

The first DAC reference gave 12.8 uA at tt instead of 20 uA (a scratch
transient of the bias, schematic).

2. Cause
--------

An NMOS follower forced the reference voltage across the resistor and fed a
PMOS diode. The amplifier's output could not rise high enough to hold the
follower's gate at the reference plus Vgs, and the PMOS diode needed 1.3 V of
Vsg, which left the follower in triode.

3. Fix
------

The amplifier now drives the gate of a PMOS pass device from VDD into the
resistor, and the same gate drives the IB_DAC output and the feed of the TIA
sinks. Its gate sits between 0.39 V (ss) and 0.71 V (ff), inside the
amplifier's range.

4. Evidence
-----------

From the schematic, blk_bias gives ib_dac_ua of 20.1, 17.4 and 23.3 uA at tt, ss
and ff.

.. ===========================================================================
.. lnta-wake-overshoot.rst    Wake-up helper overshoot
.. ===========================================================================

Wake-up helper overshoot
========================

1. Failure
----------

The first wake-up helper pulled the amplifier output to ground while X was
below about 0.45 V. In a scratch transient at ss (schematic) X then overshot to
1.6 V and took 240 ns to settle.

2. Cause
--------

The helper drove the PMOS gate toward ground through the 10 k gate resistor
with nothing to stop it at the right level. The NMOS gate was still charging,
so the PMOS won and pulled X far above mid-rail before the helper released, and
the slow loop then had to pull the gate back up.

3. Fix
------

The helper now clamps the PMOS gate to a diode-connected PMOS that carries a
copy of the NMOS replica current, so the gate stops near the level that balances
the two devices. The replica current into the NMOS gate was raised at the same
time (see lnta-gate-charge).

4. Evidence
-----------

From the schematic, blk_bias gives x_overshoot_mv of 129, 29 and 83 mV at tt,
ss and ff, and x_settle_ns of 235 ns at ss.

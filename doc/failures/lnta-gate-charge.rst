.. ===========================================================================
.. lnta-gate-charge.rst    NMOS gate charged too slowly
.. ===========================================================================

NMOS gate charged too slowly
============================

1. Failure
----------

After EN rose, the NMOS gate of the LNTA took about 130 ns to reach its bias at
ss in a scratch transient of the LNTA with its bias (schematic).

2. Cause
--------

All charge for the gate coupling capacitor comes from IB_LNTA through the
replica node. With 32 uA at ss and 3.3 pF on that path (a 1 pF decoupling
capacitor on IB, 2 pF of coupling and the gate), the ramp alone took 90 ns,
and the 10 k gate resistor added a 22 ns time constant.

3. Fix
------

IB_LNTA was raised to 120 uA at tt (66 uA at ss) with a replica of 1/36 of the
input device, the decoupling capacitor on IB was cut to 0.25 pF, the gate
coupling capacitor to 1.5 pF and the gate resistor to 5 k.

4. Evidence
-----------

From the schematic, blk_bias gives gn_settle_ns (NMOS gate within 2%) of 80,
60 and 57 ns at tt, ss and ff.

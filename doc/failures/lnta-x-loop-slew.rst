.. ===========================================================================
.. lnta-x-loop-slew.rst    X loop too slow to wake
.. ===========================================================================

X loop too slow to wake
=======================

1. Failure
----------

In the first cut the X loop needed 450 to 520 ns at ss to bring X within 10 mV
of its final level after EN rose (scratch transients of the LNTA with its bias,
schematic). The target is well inside 300 ns.

2. Cause
--------

While EN is low the PMOS gate sits at VDD, and at wake-up it must fall by about
1.1 V at ss. Only the loop amplifier could pull it down, and its 8 uA tail at ss
slewed the 3.3 pF on the gate for over 200 ns. Raising the tail current to
speed the slew also raised the amplifier's gm. The loop's unity-gain frequency
then reached 8.3 MHz, near the pole at X, and the phase margin fell to 42
degrees at ss.

3. Fix
------

A wake-up assist was added. While EN is high and X is still below about 0.5 V,
the PMOS gate is tied to a PMOS diode fed from the NMOS replica, so it falls to
near its final level within tens of ns. The loop then only trims the rest. The
gate coupling capacitor was cut from 3 pF to 2 pF, and the amplifier tail was
set back to 16 uA at tt so that the loop keeps its margin.

4. Evidence
-----------

From the schematic, blk_bias gives x_settle_ns of 158, 235 and 129 ns at tt, ss
and ff, and stability_lnta gives lnta_x_pm_deg of 64, 57 and 74 degrees at tt,
ss and ff (52.5 degrees at ss and 85 C).

.. ===========================================================================
.. tia-mirror-gate-pump.rst    TIA mirror gates lifted above VDD at wake-up
.. ===========================================================================

TIA mirror gates lifted above VDD at wake-up
============================================

1. Failure
----------

When EN rose, IB jumped from VDD to 2.1 V at ss and the control line of the
common-mode share to 2.08 V, so the bias block had to slew the 13 pF of mirror
gates 1.26 V instead of 0.87 V. IB reached its level 122 ns after EN at ss
(TIA with the real bias block, scratch transient, schematic).

2. Cause
--------

In power-down the supply switch is open and vdd_sw floats to 1.31 V at ss. The
clamps released the mirror gates with EN, before the switch closed, and the
switch then lifted vdd_sw by 0.4 V and the floating gates with it through
their gate-source capacitance.

3. Fix
------

The gates are held at vdd_sw, not VDD, and let go by a slow inverter a few
nanoseconds after the switch closes. Held at VDD, the diodes on them fed vdd_sw
0.2 uA at ff and 85 C in power-down. An IB pull-down then brings the gates to
half their working density before the bias block's current arrives.

4. Evidence
-----------

``blk_tia_wake`` gives IB within 2% at 51, 64 and 50 ns after EN at tt, ss and
ff (schematic).

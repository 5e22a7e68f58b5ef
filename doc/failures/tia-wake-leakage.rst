.. ===========================================================================
.. tia-wake-leakage.rst    TIA power-down current of the wake-up circuits
.. ===========================================================================

TIA power-down current of the wake-up circuits
==============================================

1. Failure
----------

With the first wake-up circuits the TIA drew 2.6 uA with EN low at tt and
3.2 uA at ff and 85 C, against about 7 nA before (``blk_tia_wake``, mean over
45 ns of power-down, schematic). Later cuts drew 0.98 uA, then 2.5 uA at ff.

2. Cause
--------

Four paths, one after another:

- the follower's bias resistor hung from vdd_sw and drew the supply switch's
  own leakage, 2.6 uA at tt
- the minimum-length PMOS of the timing gates leak about 44 nA each at ff and
  85 C, 0.8 uA over the gates
- the standard-threshold supply switch leaks 0.4 uA at ff and 85 C once
  anything below it conducts
- the ready detector's switch had its well on vdd_sw while its drain sat at
  VDD, a forward-biased junction of 2 uA

3. Fix
------

The follower's bias hangs from an enable inverter, the gates' PMOS are 0.5 um
long (3 pA each at ff and 85 C), the supply switch is a high-threshold PMOS
(1 nA) and the detector's switch has its well on VDD.

4. Evidence
-----------

``blk_tia_wake`` gives 0.0002, 0.004 and 0.005 uA of power-down current at tt,
ss and ff (schematic).

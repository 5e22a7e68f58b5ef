.. ===========================================================================
.. core-carrier-span.rst    Carrier beyond the RF-DAC range
.. ===========================================================================

Carrier beyond the RF-DAC range
===============================

1. Failure
----------

With 40 uA units the DAC moved the I output by 30 mV per LSB at tt, while the
-20 dBm carrier gave about 2.75 V, about 90 LSB against a range of 63.5 (span
runs of the core at tt, schematic).

2. Cause
--------

Only about a fifth of the DAC's window current reaches the TIA as baseband
current. The rest is lost in the LNTA's output impedance, the capacitance of
node X and the mixer's bottom plate at Y, and in the window edges. The plan's
estimate assumed 60% at X and no loss after it.

3. Fix
------

The unit current was raised to 68 uA (IB_DAC 34 uA), the LNTA's bias current
was lowered from 120 to 86 uA (3.8 mA in the LNTA at tt), and the TIA bias was
lowered from 20 to 16 uA to pay for the DAC's power.

4. Evidence
-----------

The ``cancel`` bench of the sign-off run (schematic) prints the carrier's
span at -20 dBm: 48.9 and 45.6 LSB at tt (30 and 240 degrees), 47.8 and
47.3 LSB at ff, but 69.8 and 73.3 LSB at ss, where the DAC's step shrinks at
large codes. The span is inside the range at tt and ff and beyond it at ss,
which stays open (see the note on cancellation at ss, ff and in mismatch).

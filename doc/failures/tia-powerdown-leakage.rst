.. ===========================================================================
.. tia-powerdown-leakage.rst    TIA power-down leakage
.. ===========================================================================

TIA power-down leakage
======================

1. Failure
----------

With EN low the TIA drew about 15 uA at ff and 85 C, against a 2 uA budget
for the whole core (transient, 1 to 2 us after power-down, schematic, bias
stand-in removed).

2. Cause
--------

The LVT PMOS mirrors (about 1400 um in all) leak at zero gate-source voltage
when hot and fast, and the power-down clamps on the first stage and outputs
give that current a path to VSS.

3. Fix
------

A standard-threshold PMOS switch (600 um by 0.15 um, 5 ohm) now feeds every
PMOS mirror source. The reference diode sits behind the same switch, so the
17 mV drop does not move the mirror ratios.

4. Evidence
-----------

The same transient gives 0.31 uA at ff and 85 C (scratch deck, schematic).
``blk_tia`` at tt still gives 3.42 mA and 47.3 dB, so the switch costs no
headroom that matters.

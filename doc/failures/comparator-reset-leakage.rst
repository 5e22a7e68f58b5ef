.. ===========================================================================
.. comparator-reset-leakage.rst    Comparator reset leakage
.. ===========================================================================

Comparator reset leakage
========================

1. Failure
----------

In reset the comparator drew 3.4 to 4.1 uA at ff and 85 C
(``blk_comparator``, ``idle_ua``, ff, schematic), and about 0.5 uA more
with the core powered down. Two comparators alone would break the 2 uA
power-down limit.

2. Cause
--------

The tail was an LVT PMOS. With its gate at VDD it still leaks through the
input pair into the reset switches when hot and fast.

3. Fix
------

The tail is a standard-threshold PMOS, 24 um by 0.35 um. The decision time
at ss rises from 0.70 ns to 0.90 ns.

4. Evidence
-----------

``blk_comparator`` gives ``idle_ua`` = 0.20 uA at ff and 0.10 uA at tt and ss
(schematic). With the core powered down and the inputs at VSS one comparator
draws 0.09 uA at ff and 85 C (scratch deck, schematic).

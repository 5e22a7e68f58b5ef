.. ===========================================================================
.. power-blocks-meters.rst    Per-block power bench that never finished
.. ===========================================================================

Per-block power bench that never finished
=========================================

1. Failure
----------

The ``power_blocks`` bench at tt ran past its 45-minute time-out twice, and
a third run was stopped after 16 CPU-minutes, while the ``power`` bench on
the same circuit takes about 6 CPU-minutes. Its log ended at "Transient op
started", so no per-block split of the active power could be given.

2. Cause
--------

The bench fed each block's supply pin through a zero-volt source used as a
current meter. With those sources, ngspice's supply-ramped operating point
(``optran``) made no progress. The same deck with each meter a 10 mohm
resistor passed its operating point within about two minutes (scratch run
of the bench's deck at tt, schematic).

3. Fix
------

The meters are 10 mohm resistors, and each block's current is its meter's
drop over 10 mohm. The drop is under 0.1 mV at the RF-DAC's 6.8 mA.

4. Evidence
-----------

``signoff sim signoff/kowtap.toml power_blocks --corner tt`` finishes in
298 CPU-seconds, and its blocks sum to 41.864 mW against the 41.86 mW of
the ``power`` row (power document, section 2).

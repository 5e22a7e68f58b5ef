.. ===========================================================================
.. core-wakeup.rst    Core wake-up slowed by the bias lines
.. ===========================================================================

Core wake-up slowed by the bias lines
=====================================

1. Failure
----------

With EN_CORE rising at 20 ns, the TIA bias currents needed about 700 ns to
come within 2% of their final values (``wakeup`` bench at tt, schematic,
``wake_ns`` = 699 ns), against 500 ns.

2. Cause
--------

Each TIA's bias line fans out to its first stage, second stage and
common-mode loop, and holds about 13 pF of gate and wire capacitance. Its
diode-connected reference carried 16 uA, so the line charged through a
diode resistance of several kilohm with a time constant near 100 ns, and the
2% band took about five of them. The RF-DAC's reference line was slow in the
same way.

3. Fix
------

The reference currents were raised and the reference devices widened so
that each line settles in a few tens of nanoseconds: the bias block sends
64 uA to each TIA (``Xmti``/``Xmtq``, 6.4 um) into a 38.4 um diode
(``XBD`` in the TIA, four times the former width, the same mirror ratio),
and 136 uA to the RF-DAC (``Xmpo``, 68 um) into a two-unit diode (``xref``).
The bias block pays about 0.2 mA more in all.

4. Evidence
-----------

``signoff sim signoff/kowtap.toml wakeup --corner tt`` after the fix:
``wake_ns`` = 204.9 ns, set by the TIA bias lines (203.5 and 204.9 ns);
the LNTA bias settles in 84 ns, the DAC's in 150 ns, the TIA outputs in
123 ns. In the sign-off run of ``make test``, with the bench since shortened
from 920 to 720 ns, ``wake_ns`` is 221.3 ns at tt, 234.5 ns at ss and
200.4 ns at ff. Those times were later found to hold for the wrong state:
the TIA outputs settle near ground (see the note on the TIAs waking
latched), so the bench now prints no wake-up time and the row is open.

.. ===========================================================================
.. gain-divider-start.rst    Gain bench divider in an unreachable state
.. ===========================================================================

Gain bench divider in an unreachable state
==========================================

1. Failure
----------

The ``gain`` bench starts the divider with q1 and its clock at 1.8 V and q2
at 1.0 V at tt, a state that no enable leaves, and reads 33.83 dB on the I
output against 32.87 dB on Q from it (scratch run of the ``gain`` deck with a
Q fit added, commit ee4dbc7, schematic).

2. Cause
--------

The bench takes its operating point from a supply-ramped transient
(``optran``). The reset-state initial conditions of its divider do not act
after it. The same run without them gave the same figures and the same
divider node values. The ``iip3``, ``oppoint``, ``power`` and ``s11``
benches take their operating point the same way.

3. Fix
------

None yet. The bench must release the divider from its reset
state before its gain figures can be given, so the README withdraws them and
the fault stands in ``signoff/pending`` under ``gain_divider_start``.

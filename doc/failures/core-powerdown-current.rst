.. ===========================================================================
.. core-powerdown-current.rst    Power-down current over 2 uA at ss and ff
.. ===========================================================================

Power-down current over 2 uA at ss and ff
=========================================

1. Failure
----------

With EN low and LO2X running, the ``powerdown`` bench of the sign-off run
(schematic) reads 0.84 uA at tt, 9.77 uA at ss and 6.79 uA at ff, against
2 uA. The bench starts the divider's dynamic nodes, X and the TIA outputs at
mid-rail and reads the mean supply current from 1 us to 2 us.

2. Cause
--------

Not found yet. The two corners point at different causes. At ff (85 C) the
large devices of the signal path leak: the LNTA's 288 um PMOS and 144 um
NMOS and the four 100 um low-threshold mixer switches sit between the rails
or on nodes that the power-down devices hold. At ss (-40 C) leakage is
smaller than at tt, so 9.8 uA is more likely a node that the power-down
devices do not hold and that is still discharging from mid-rail a
microsecond later, which the bench then counts as supply current.

3. Fix
------

None yet. The next run saves the current of each block's supply branch at
ss and ff to find the node, and a longer bench separates a slow discharge
from a steady leakage.

4. Evidence
-----------

``pd_current`` row of ``signoff run signoff/kowtap.toml`` on this revision;
the figures stand in ``signoff/pending``.

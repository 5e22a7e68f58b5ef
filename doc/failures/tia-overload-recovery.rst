.. ===========================================================================
.. tia-overload-recovery.rst    TIA overload recovery slower than one search step
.. ===========================================================================

TIA overload recovery slower than one search step
=================================================

1. Failure
----------

After 300 ns of a 0.7 mA differential overload the input current steps to
-20 uA. The differential output needs 114.3 ns at tt to come within 10 mV
of its final -76 mV (``blk_tia``, ``recov_ns``, schematic, the current
TIA), against one search step of about 60 ns. The first cut of the TIA, before
its release devices were widened, needed 114.6 ns at tt, 141.2 ns at ss and
85.7 ns at ff in the same bench. The sign during the overload is right
(``sign_ok`` = 1 at tt now, and at every corner in the first cut). This
failure is not fixed.

2. Cause
--------

Once the loop closes again, the charge on CF can only leave through RF, so
the output settles no faster than RF times CF (16 ns at tt, about 19 ns at
ss). From a 1.1 V differential error that floor alone is
16 ns x ln(1.1 V / 10 mV) = 75 ns. The first stage adds about 25 ns: during
the overload one side of it sits at the tail (1.2 V) and must discharge
through its Miller capacitor before the output moves.

3. Fix
------

None yet. The 10 mV criterion cannot be met from full overload with
RF = 3.9 kohm and CF = 4.1 pF. Possible ways out are a soft clamp across each
feedback branch that holds the CF voltage under about 0.2 V, a smaller CF with
a matching change of the input capacitor, or a search step that waits three
cycles after the sign decision. Note that in the search the step after the
sign decision keeps the sign (the carrier spans at least 38 LSB), so the
comparator reads the right sign at the strobe in that step.

4. Evidence
-----------

``blk_tia`` at tt, ss and ff (schematic).

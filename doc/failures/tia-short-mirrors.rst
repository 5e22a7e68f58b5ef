.. ===========================================================================
.. tia-short-mirrors.rst    TIA common-mode loop out of range with 0.5 um mirrors
.. ===========================================================================

TIA common-mode loop out of range with 0.5 um mirrors
=====================================================

1. Failure
----------

To cut the 13 pF on IB by four, every PMOS mirror was shortened from 1 um to
0.5 um at the same W/L. At ss the TIA then settled with its outputs at 0.64 V
and the tail at 1.41 V, and the common-mode loop's low-frequency gain fell from
22 dB to 13 dB at tt (scratch transient with the real bias block, and
``stability_tia``, schematic).

2. Cause
--------

The tail's output conductance doubles at 0.5 um, which strengthens the
positive inner loop through RF and the input common mode, and the mirror
ratios shift with the short-channel threshold at ss until the common-mode
share runs out of range.

3. Fix
------

The mirrors stay at 1 um. IB is brought close to its level by a pull-down
during the wake instead (see the note on the mirror gates at wake-up).

4. Evidence
-----------

``stability_tia`` gives a common-mode loop gain of 22.6 dB at tt and 27 C with
the 1 um mirrors (schematic).

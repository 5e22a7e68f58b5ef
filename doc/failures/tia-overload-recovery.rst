.. ===========================================================================
.. tia-overload-recovery.rst    TIA overload recovery slower than one search step
.. ===========================================================================

TIA overload recovery slower than one search step
=================================================

1. Failure
----------

After 300 ns of a 0.7 mA differential overload the input current steps to
-20 uA. The differential output needed 114.3 ns at tt, 140.7 ns at ss and
85.5 ns at ff to come within 10 mV of its final -76 mV (``blk_tia``,
``recov_ns``, schematic, first cut with its release devices widened), against
one search step of about 60 ns. The sign during the overload was right.

2. Cause
--------

Once the loop closes again, the charge on CF can only leave through RF, so
the output settles no faster than RF times CF (16 ns at tt). From a 1.1 V
differential error that floor alone is 16 ns x ln(1.1 V / 10 mV) = 75 ns.
During the overload one output also sits at ground with its side of the first
stage at the tail (1.2 V), which costs another 25 ns before the output moves.

Two clamps that were tried did not help. Diodes across each feedback branch
need 0.5 V before they conduct, more than the 0.45 V that lies between an
input and a grounded output, so the output stays saturated. Diodes from each
side of the first stage to its output only pass the first stage's excess
current into an output that the output device still holds at ground.

3. Fix
------

CF drops to 2.05 pF, so RF times CF is 8 ns. The input capacitance at 915 MHz
is unchanged (30.4 pF), as CF adds little there. Each output also gets a clamp
from its input: an NMOS whose gate sits one replica threshold above a 0.1 V
reference, so it conducts once that output falls to about 0.1 V. The loop then
stays closed during the overload, the first stage stays near its working level
and CF holds about 0.4 V. At the working point the clamp has no drain-source
voltage and sits 0.4 V below threshold.

The transimpedance for a 20 uA residual stays within 0.5% of the small-signal
value at every corner, and the differential loop keeps at least 86 degrees of
phase margin (116 before the change).

4. Evidence
-----------

``blk_tia`` (schematic) gives the following figures.

======  ========  ============  ==================  ===========
Corner  recov_ns  zt_ohm        residual_err_pct    in_noise_nv
======  ========  ============  ==================  ===========
tt      36.6      3817          0.32                1.36
ss      47.3      4206          0.50                1.21
ff      50.1      3336          0.04                1.48
======  ========  ============  ==================  ===========

CF halved without the clamps gave 67, 95 and 65 ns.

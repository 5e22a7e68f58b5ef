.. ===========================================================================
.. tia-cmfb-range.rst    TIA common-mode loop out of range
.. ===========================================================================

TIA common-mode loop out of range
=================================

1. Failure
----------

The early cuts settled with the output common mode at 0.93 V, then at 0.10 V,
then at 0.64 V instead of 0.5 V (operating point, tt, schematic).

2. Cause
--------

The common-mode loop trims the tail current, so the tail must equal the sum
of the two load currents, and the loop's error equals the current it has to
supply divided by its transconductance. The load and tail mirrors were off by
10% (narrow-width effect of a 5 um reference against 25 um load fingers, and
channel-length modulation of 0.5 um PMOS mirrors at different drain
voltages), which pushed the trimmed share to the end of its range. With the
error amplifier degenerated to 6 kohm the loop needed 0.14 V of error for
0.2 mA of trim.

3. Fix
------

Every mirror is built from equal fingers (4.8 um PMOS, 5 um NMOS), the PMOS
mirrors are 1 um long, and the load reference carries a scaled copy of the
load degeneration. The fixed tail is sized so that the trimmed share sits in
the middle of its range (0.6 mA of 0 to 1.2 mA). The error pair runs without
degeneration, and the trimmed share of the tail runs at 1 um from a 1:3 then
1:5 mirror. The loop's low-frequency gain rises to 20 dB at tt and 12 dB at
ff (``stability_tia``, ``cmfb_loop_dc_db``).

4. Evidence
-----------

``blk_tia`` gives ``vcm_out_v`` = 0.500 V at tt, 0.504 V at ss and 0.488 V at
ff (schematic).

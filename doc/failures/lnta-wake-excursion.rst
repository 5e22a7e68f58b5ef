.. ===========================================================================
.. lnta-wake-excursion.rst    X swings across the rail at wake-up
.. ===========================================================================

X swings across the rail at wake-up
===================================

1. Failure
----------

In the core's ``wakeup`` bench at ss (schematic, with the wake-up helper that
trips on X below about 0.45 V), X went from 0.74 V to 1.12 V at 50 ns after
EN, down to 0.04 V at 140 ns and back to 0.85 V at 250 ns. The 44 pF coupling
capacitor carried the swing onto the TIA inputs after the TIAs had woken, the
inputs returned slowly through RF, and ``wake_ns`` read 434 ns against the
350 ns budget.

The LNTA alone shows the same. In a copy of ``blk_lnta_wake`` without its
phase measures, at ss on that schematic, X falls from 0.59 V to 0.03 V at
86 ns after EN and peaks at 0.88 V at 239 ns on its way back, with
x_settle_ns of 275 ns and x_dev_mv of 823 mV.

2. Cause
--------

While EN is low the PMOS gate sits at VDD. IB_LNTA reaches the NMOS gate about
40 ns after EN at ss, long before the amplifier has slewed the PMOS gate down,
so the NMOS pulls X toward ground. The helper acted only once X had already
fallen below its trip, and the loop then brought X back by sensing X itself,
which carries the 44 pF of the mixer coupling. That made the return slow and
left an overshoot.

3. Fix
------

The wake-up now runs in two phases timed from EN by RC ramps, 38 and 80 ns
at tt (55 and 107 ns at ss).

During the first phase, a quarter-size replica of the pair (whole fingers of
Xmn and Xmp, its NMOS gate on IB_LNTA) is diode-connected onto the PMOS gate.
It pulls the gate down from VDD in a few nanoseconds and makes it follow
IB_LNTA as that arrives. The NMOS gate is tied to IB_LNTA past its 5 k
resistor, and X is held at VDD/2 through 300 ohm, since the pair has no
current to move it from where it floated.

During the second phase the loop senses the replica instead of X, with five
times its tail current, so the PMOS gate settles without waiting for the
charge on X. When the phase ends, the loop returns to X and only trims the
mismatch between the replica and the pair. None of the wake-up devices
carries current once the wake is over.

At ss X still dips to 0.73 V as the first phase ends. In diode connection the
replica's drain sits at the gate level (0.64 V) instead of X's (0.85 V), so
the PMOS gate lands slightly high and the NMOS side wins until the loop has
corrected it.

4. Evidence
-----------

From the schematic, ``blk_lnta_wake`` gives the figures below.

======  ===========  =========  ======  ===========  ============
Corner  x_settle_ns  x_dev_mv   idd_ma  wake_ma      lnta_off_na
======  ===========  =========  ======  ===========  ============
tt      95.1         19.6       3.739   3.84         0.12
ss      95.2         117.5      2.071   2.51         0.03
ff      41.3         97.6       6.821   6.47         4.37
======  ===========  =========  ======  ===========  ============

``stability_lnta`` gives lnta_x_pm_deg of 57.8 and 52.5 degrees at ss (-40
and 85 C) and 78.5 and 73.9 degrees at ff, as before. ``blk_lnta`` gives
gm_eff_ms of 37.41, 31.96 and 40.76 mS at tt, ss and ff against 37.51, 32.06
and 40.86 mS before, and idd_ma of 3.739 mA at tt, unchanged.

Over 5 mismatch samples at tt, ``blk_lnta_wake`` gives x_settle_ns of 37 to
130 ns and x_dev_mv of 14 to 34 mV. With its boosted tail the loop holds the
replica about 23 mV above the level at which it later holds X (tt, nominal),
so X leaves the wake up to 34 mV high, and in three samples the X loop needs
a further 30 to 50 ns to bring it inside 2%.

In the whole core, a copy of the ``wakeup`` bench with a node set on the TIAs'
internal nodes, so that its operating point with EN high converges, gives
wake_ns of 241.9 ns at ss and 203.5 ns at tt (schematic), against 434 ns at ss
before. The TIA inputs settle last, at 238 to 242 ns at ss and 201 to 204 ns
at tt. X is within 2% at 158 ns at ss and 122 ns at tt. After the wake it
still moves by 20 to 25 mV while the X loop takes over from the replica, and
the TIA inputs, released by then, follow it through the coupling capacitor.

.. ===========================================================================
.. tia-wakeup-latch.rst    TIAs wake latched with their outputs at ground
.. ===========================================================================

TIAs wake latched with their outputs at ground
==============================================

1. Failure
----------

When EN rises on a powered-down core, the four TIA outputs settle near
ground and stay there for about 2 us: 6.2 mV at tt, 4.6 mV at ss and 8.0 mV
at ff, while VCM settles at 0.49, 0.47 and 0.52 V (``wakeup`` bench of the
sign-off run, schematic, means over the last 64 LO cycles of 720 ns). In the
``system`` bench the same state leaves the differential outputs within 2 mV
of zero at every strobe of the search, so the comparators decide on their own
offsets and the search runs to full scale. With the real bias block and the
mixer's capacitances on one TIA, the load gates (``nbias``) reached 0.35 V at
300 ns and 1.0 V at 1.5 us, and the inputs fell to -0.26 V before they
recovered through RF (scratch transient of the first cut, tt, schematic).

2. Cause
--------

The TIA is not latched, it wakes slowly. The load gates hold about 40 pF and
were fed by 16 uA, so until they rose the loads sank less than the pair
delivered, the first stage sat near the tail and both outputs near ground.
Once the load gates arrived, the inputs, which carry about 85 pF of pair gate,
input capacitor and the mixer's coupling capacitor, had to follow the outputs
through RF. Their reference diode alone settles the load gates in about 700 ns,
and an error there moves the output common mode by about 2 mV per mV (see the
note on the load gate precharge).

3. Fix
------

The TIA wakes through a sequence of its own, timed by kit resistors, MIM
capacitors and gates, and by a detector on the load gates:

- an IB pull-down brings the mirror gates to half their working density before
  the bias block's current arrives, and stops there
- a follower of the load reference drives the load gates, with 0.5 mA of
  boost during the wake that fades over about 50 ns
- while the load gates settle, the output devices run as diodes and the
  common-mode loop is held at balance, so the first stage stays at its working
  level
- the inputs sit on a local 150 ohm divider at the VCM ratio, then follow the
  outputs across the feedback for about 20 ns before they are released
- settle ends once a copy of the load reference conducts at about 92% of its
  density, but not before about 45 ns, so a late bias current cannot end it
  early

The follower stays on at 28 uA after the wake, so the load gates keep up with
IB within about 100 ns. The two TIAs draw 0.25 mW more than before at tt.

4. Evidence
-----------

``blk_tia_wake`` (real bias block, both TIAs, the mixer's coupling capacitor,
schematic) gives the following times from EN and the power-down current of
one TIA.

======  ==========  ============  ===========  ==========
Corner  wake_bias   wake_out      wake_in      pd_current
======  ==========  ============  ===========  ==========
tt      105 ns      129 ns        169 ns       0.0002 uA
ss      122 ns      154 ns        169 ns       0.004 uA
ff      133 ns      118 ns        179 ns       0.005 uA
======  ==========  ============  ===========  ==========

Over 5 mismatch samples at tt the bias lines settle within 101 to 130 ns and
the outputs within 128 to 135 ns.

In the whole core the ``wakeup`` bench gives 278 ns at tt and 434 ns at ss,
with the TIA bias within 2% at 90 and 94 ns (schematic). The outputs settle
late there because X is not yet at its level when the TIA's wake ends. At ss
X falls from 1.12 V at 50 ns to 0.04 V at 140 ns and rises to 0.85 V by
250 ns, and through the 44 pF coupling capacitor it lifts the TIA inputs to
0.65 V, from where they return through RF (a copy of the ``wakeup`` run at ss
with X, Y and the inputs saved).

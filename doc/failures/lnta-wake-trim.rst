.. ===========================================================================
.. lnta-wake-trim.rst    X trimmed again after the LNTA's wake phase
.. ===========================================================================

X trimmed again after the LNTA's wake phase
===========================================

1. Failure
----------

When the wake phase ends and the X loop returns from the replica to X, X
still has to move to its final level. The ``blk_lnta_wake`` bench prints
this as ``x_trim_mv``, the mean of X over the last 5 ns of the wake phase
less its final level. It must stay under 3 mV at every corner. The bench now
also loads X with the RF-DAC's dump node (two 6 pF MIM capacitors through
the 300 ohm return resistor), which follows X during the wake. Before the
fix, the schematic gave the figures below.

======  =========  ===========  ========  =======  ============  ===========
Corner  x_trim_mv  x_settle_ns  x_dev_mv  wake_ma  diode_end_ns  wake_end_ns
======  =========  ===========  ========  =======  ============  ===========
tt      20.6       95.3         39.9      3.799    38.00         79.53
ss      -16.1      102.1        118.9     2.524    54.69         106.83
ff      -4.9       44.1         116.1     6.438    29.79         63.70
======  =========  ===========  ========  =======  ============  ===========

2. Cause
--------

The replica matches X in its steady state. In a wake phase stretched to
245 ns (a wake ramp resistor four times longer), with IB_LNTA settled, X and
the replica agree within 0.1 mV at tt. The drain loads, the divider feet and
leakage therefore contribute little. The trim comes from five effects.

With IB_LNTA settled, the diode phase leaves the PMOS gate too high, by
8.7 mV at tt and 26 mV at ss, because the diode-connected replica has its
drain at the gate level instead of X's. The NMOS side wins as soon as the
hold on X is released at the end of the diode phase, and X falls to 0.68 V
at ss. X then recovers through the pair's output resistance and its load of
about 55 pF, too slowly for the wake phase. At the end of the wake at ss, X
is 34 mV below the replica.

The replica's sense tap is slower than X's. The 400 k divider has four times
the impedance of X's, and its tap lags a quarter of the replica by up to
6 mV at tt, which delays and underdamps the loop during the wake.

The loop on the replica is slow at ss, where the amplifier's input pair has
little headroom for its boosted tail. It takes about 16 ns per time constant
to correct the PMOS gate, against 52 ns of wake phase.

IB_LNTA is still falling when the wake phase ends, by another 3.7 mV at tt
and 1.8 mV at ss, so the PMOS gate must still rise by about 5 mV at tt
afterwards. The loop tracks this only with a lag, and at the end of the wake
at tt the gate is 8.9 mV below its final level.

The boosted tail moves the amplifier's systematic offset. The mirror node
sits at 0.881 V during the wake and at 0.738 V afterwards, and in the
stretched wake the loop holds the replica 4.3 mV below the level at which it
later holds X (tt).

At tt the last two effects have opposite signs, and at ss the first and the
fourth.

3. Fix
------

Two changes address the first two effects.

X is held at VDD/2 through the whole wake instead of the diode phase alone.
The hold's switches are driven by the wake phase signals instead of the
diode phase signals, so X stays near its final level while the loop corrects
the PMOS gate on the replica. The hold draws 1.8 mA, so the mean supply
current over the first 150 ns of the wake rises by about 0.43 mA at tt.

A 2.5 um MIM capacitor across the top of the replica's divider, about a
fifth of the tap's capacitance, speeds up the tap. Its lag during the wake
falls to 1.6 mV at tt. A third of the tap's capacitance (3.5 um) leads the
replica by 8 mV at ss and gives -8.6 mV of trim there.

The ramp resistors of the two phases were lengthened by 5% and shortened by
2%, because the hold's switches moved from one pair of phase signals to the
other. Each phase ends within 0.2 ns of its former time at every corner.

The goal is met at ff only. The remaining trim at tt comes mostly from
IB_LNTA, which the bias block brings within 2% only about 92 ns after EN
(Large beta multiplier too slow to wake, section 4). The remaining trim at
ss comes from the speed of the loop on the replica. Mismatch spreads the
trim at tt from 6.2 to 22.3 mV.

4. Evidence
-----------

After the fix, the schematic gives the figures below from ``blk_lnta_wake``.
``idd_ma`` (3.739, 2.071 and 6.821 mA) and ``lnta_off_na`` (0.12, 0.03 and
4.37 nA) are unchanged at tt, ss and ff.

======  =========  ===========  ========  =======  ============  ===========
Corner  x_trim_mv  x_settle_ns  x_dev_mv  wake_ma  diode_end_ns  wake_end_ns
======  =========  ===========  ========  =======  ============  ===========
tt      9.8        43.8         44.7      4.227    38.08         79.44
ss      -4.0       107.4        87.6      2.998    54.56         106.74
ff      0.8        42.5         103.3     6.892    29.74         63.61
======  =========  ===========  ========  =======  ============  ===========

Over 5 mismatch samples at tt, ``x_trim_mv`` spans 6.2 to 22.3 mV and
``x_settle_ns`` 44 to 138 ns, against 11.5 to 33.6 mV and 46 to 130 ns
before. ``stability_lnta`` gives the same phase margins as before (57.8 and
52.5 degrees at ss, 73.9 degrees at ff).

The figures in section 2 come from copies of ``blk_lnta_wake`` that save the
loop's nodes (schematic, at the corner named). The copies marked settled
below enable the bias block 200 ns before the LNTA, so that IB_LNTA is
steady through the wake. The attempts were all run on these copies, and the
table lists ``x_trim_mv`` and ``x_settle_ns``.

=================================  ========  ========  ==========  ==========  ============  ============
Schematic                          trim tt   trim ss   settle tt   settle ss   trim tt,      trim ss,
                                                                               settled       settled
=================================  ========  ========  ==========  ==========  ============  ============
before                             20.6      -16.1     95.3        102.1       -12.5         -39.0
PMOS gate resistor bypassed        20.7      -16.9     119.5       181.2
bypass, no tail boost              26.3      -35.5     123.1       193.3
mirror 3.5x during the wake        29.8      -11.6     126.8       183.6
compensated replica divider        -568      -187      202.1       241.6
tap capacitor 3.5 um               13.1      -36.7     47.3        183.9
hold through the wake              13.1      0.5       113.7       107.5
hold, tap capacitor 3.5 um         8.1       -8.6      44.8        109.3
hold, tap capacitor 2.5 um (fix)   9.8       -4.0      43.8        107.4       -5.0          -12.7
hold, 3.5 um, mirror 2.5x          13.0      -7.6      126.8       175.2
hold, 3.5 um, bypass               8.9       -8.7      117.9       170.5
=================================  ========  ========  ==========  ==========  ============  ============

The bypass leaves the trim as it was, since the amplifier and not the 10 k
resistor sets the loop's speed, and X then settles later. Widening the
mirror during the wake removes most of the tail boost's offset, but it
exposes the lag behind IB_LNTA at tt and pushes ``x_settle_ns`` past 150 ns
at ss. The compensated divider keeps charge from power-down, and X falls by
more than 0.5 V. Widening the tail boost's switch fourfold changed the trim
by less than 1.5 mV in a run without the dump node, because the input pair
leaves the tail little headroom (1.57 V at tt).
.. ===========================================================================
.. lnta-wake-trim.rst    X trimmed again after the LNTA's wake phase
.. ===========================================================================

X trimmed again after the LNTA's wake phase
===========================================

1. Failure
----------

When the wake phase ends and the X loop returns from the replica to X, X
still has to move by several millivolts to its final level. The
``blk_lnta_wake`` bench prints this as ``x_trim_mv``, the mean of X over the
last 5 ns of the wake phase less its final level. The goal is under 3 mV at
every corner. The schematic gives the figures below.

======  =========  ===========  ======  ===========  ============  =============
Corner  x_trim_mv  x_settle_ns  idd_ma  lnta_off_na  diode_end_ns  wake_end_ns
======  =========  ===========  ======  ===========  ============  =============
tt      18.7       95.1         3.739   0.12         38.1          79.6
ss      -9.5       95.2         2.071   0.03         54.7          106.9
ff      -6.9       41.3         6.821   4.37         29.8          63.6
======  =========  ===========  ======  ===========  ============  =============

2. Cause
--------

X follows the replica closely once both sit at the same PMOS gate voltage.
At tt the two agree within 0.1 mV at the end of the wake (0.9246 V), and in
a wake phase stretched to 245 ns they agree within 0.3 mV (0.9018 and
0.9015 V). The drain loads, divider feet and leakage therefore do not
explain the trim. It comes from four effects, of which the first two set
the sign at tt and the third sets it at ss.

The replica loop has not settled when the wake phase ends. At tt the PMOS
gate is 8.9 mV below its final level and still rising, and the sense input
is 5.7 mV away from the reference. The loop has two slow poles during the
wake, the 10 k and 2.3 pF on the PMOS gate (23 ns) and the replica's
400 k divider, whose tap lags a quarter of the replica's drain by up to
6.3 mV at tt (about 5.5 ns). The replica overshoots to 0.931 V at 64 ns after EN
and returns with a time constant of about 24 ns.

IB_LNTA is still falling when the wake phase ends, 3.6 mV above its final
level at tt and 1.8 mV at ss, and the loop tracks it only with a lag.

The diode phase leaves the PMOS gate too high, by 9 mV at tt and 26 mV at
ss, because the diode-connected replica has its drain at the gate level
instead of X's. The NMOS side wins, and X is pulled down against its
hold, to between 0.72 and 0.74 V at ss. X then recovers through the pair's output resistance
and its 44 pF with a time constant of 25 to 30 ns, which leaves X 28 mV
below the replica at the end of the wake at ss (0.823 against 0.851 V) even
when IB_LNTA has settled.

The boosted tail shifts the amplifier's systematic offset. The mirror node
sits at 0.881 V during the wake and at 0.738 V afterwards, and the loop
holds the replica 4.2 mV below the level at which it later holds X (tt).

3. Fix
------

Not found. Each attempt below removes one of the effects, but none brings
``x_trim_mv`` under 3 mV at both tt and ss, and most of them push
``x_settle_ns`` past 150 ns at ss. The schematic is therefore unchanged.

Attempt 1 bypasses the 10 k PMOS gate resistor during the wake with a CMOS
switch, so that the gate follows the amplifier. The trim is unchanged, and
X now leaves the wake with less momentum toward its final level, so it
settles later.

Attempt 2 adds the bypass and removes the tail boost. The loop is then
slower still and tracks IB_LNTA with a larger lag.

Attempt 3 keeps the bypass and widens the amplifier's mirror during the wake
by switched NMOS devices (6 um beside each 2 um device), so that the mirror
runs at the same current density in both phases. With IB_LNTA settled the
trim falls to 0.2 mV at tt, but only because the replica's remaining
overshoot and X's lag cancel. With 5 um devices, in a wake phase stretched
to 245 ns, the static difference is 5.4 mV at tt and -0.7 mV at ss.

Attempt 4 is attempt 3 without the bypass. Attempt 5 is attempt 3 with
5 um mirror devices and a tail boost device three times wider. The stronger
tail gives little, since the boosted tail transistors are already in triode
(the tail node sits at 1.57 V at tt).

Attempt 6 compensates the replica divider with MIM capacitors (0.11 pF
across its top and 0.26 pF across its foot). The capacitors keep the
divider's charge from power-down, the loop starts from a sense level near
0.67 V, and X falls to 0.30 V.

Removing the trim needs all of the following together. The replica loop
must settle within the wake phase, for which the replica's divider pole must
go and the loop must be damped. The diode phase must land the PMOS gate
within a few millivolts, for example by giving the replica's drain X's level
in that phase. The amplifier must run at one current density in both
phases. IB_LNTA must be settled by about 80 ns after EN at tt.

4. Evidence
-----------

The figures in section 1 come from ``blk_lnta_wake`` at tt, ss and ff
(schematic). Those in section 2 and below come from copies of
``blk_lnta_wake`` that save the loop's nodes (schematic, at the corner
named). The runs with IB_LNTA settled enable the bias block 200 ns before
the LNTA.

The attempts give the figures below. The bias block is enabled with the
LNTA except in the column marked settled.

=======  ==========  ==========  ===========  ===========  ==============  ==============
Attempt  trim tt mV  trim ss mV  settle tt    settle ss    trim tt mV,     trim ss mV,
                                 ns           ns           settled         settled
=======  ==========  ==========  ===========  ===========  ==============  ==============
none     18.7        -9.5        95.1         95.2         -9.5            -29.2
1        18.5        -9.6        115.2        167.2        -9.5            -29.2
2        25.5        -28.7       122.7        183.2
3        28.4        -4.6        131.3        181.3        0.2             -25.1
4        28.4        -4.6        126.3        175.1
5        24.2        -6.5        140.3        189.2
6        -595.7      -189.0      191.6        229.2
=======  ==========  ==========  ===========  ===========  ==============  ==============

None of the attempts changes ``idd_ma`` (3.739 mA at tt) or the two phase
times by more than 0.5 ns.

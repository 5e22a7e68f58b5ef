.. ===========================================================================
.. power.rst    Active supply power of each block
.. ===========================================================================

=================================
Kowtap active power by block
=================================

1. Conditions
=============

The core receives a -20 dBm carrier at 915 MHz from the bench antenna, with
EN_CORE high and the LO running. The RF-DAC holds the codes that the
``power`` bench applies as its calibrated state: code 40 on the I axis,
code -25 on the Q axis and HALF high. Power is the mean supply current over
64 LO cycles after 200 ns of transient, times VDD, at tt (1.80 V, 27 C,
typical R and C), on the schematic (hand-written SPICE with estimated wire
loads).

The split by block comes from the ``power_blocks`` bench, which runs the
``power`` bench's deck with each block of the core on its own zero-volt
supply meter. The mixer is passive and draws no supply current of its own.

2. Power at tt
==============

The table below gives the plan's budget by block and the measured power.
The split of this schematic by block has not been read yet, because its
``power_blocks`` run did not finish within the bench's 45 minutes.

========================================  ===========  =============
Block                                     Budget (mW)  Measured (mW)
========================================  ===========  =============
LNTA                                      9.0          not split
RF-DAC at the calibrated code             6.0          not split
TIAs, two                                 10.8         not split
LO generator and drivers                  10.0         not split
Bias, common-mode reference, comparators  1.0          not split
Total                                     36.8         41.86
========================================  ===========  =============

The total is from the ``power`` bench at tt in the sign-off run of
``make test`` on a clean clone of commit e9db861, against
the 45 mW limit and the 42.0 mW that leaves 3 mW for the corners.

3. Blocks over budget
=====================

The bias block carries about 1.5 mA by its design currents, 2.7 mW, against
its 1.0 mW share. Of this, 0.89 mA feeds the LNTA's NMOS replica, which
the budget counts as LNTA current, and the 96 uA core with its 192 uA leg is
sized for matching and a wake within 150 ns. The LNTA itself draws
3.79 mA in ``blk_lnta_wake`` at tt (6.8 mW), so with its replica it stays
inside its own 9.0 mW.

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
``power`` bench's deck with each block of the core fed through its own
10 mohm supply meter, whose drop is under 0.2 mV. The mixer is passive and draws no supply current of its own.

2. Power at tt
==============

The table below gives the plan's budget by block and the power measured by
``power_blocks`` at tt (``signoff sim signoff/kowtap.toml power_blocks
--corner tt``, schematic). The comparators, which this run does not strobe,
draw no current.

========================================  ===========  =============
Block                                     Budget (mW)  Measured (mW)
========================================  ===========  =============
LNTA                                      9.0          6.82
RF-DAC at the calibrated code             6.0          12.19
TIAs, two                                 10.8         4.75 + 4.92
LO generator and drivers                  10.0         10.46
Bias, common-mode reference, comparators  1.0          2.74
Total                                     36.8         41.86
========================================  ===========  =============

The blocks sum to the 41.86 mW that the ``power`` bench reads at tt in the
sign-off run of ``make test`` on a clean clone of commit e9db861, against
the 45 mW limit and the 42.0 mW that leaves 3 mW for the corners.

3. Blocks over budget
=====================

The RF-DAC draws twice its budget. Only about a fifth of its window current
reaches the TIA, so its unit current had to rise to 68 uA for the carrier
to fit its range (failure note on the carrier beyond the RF-DAC range), and
at codes 40 and -25 with HALF its arrays carry 66 units. Its window drivers switch
the steering gates of both arrays of both axes at the LO rate.

The bias block draws 2.74 mW against its 1.0 mW share. Of this, 0.89 mA
feeds the LNTA's NMOS replica, which the budget counts as LNTA current, and
the 96 uA core with its 192 uA leg is sized for matching and a wake within
150 ns. With its replica the LNTA takes 8.4 mW, inside its own 9.0 mW.

The LO generator is 0.46 mW over. Its drivers feed the RF-DAC's window lines
as well as the mixer's switches, and the split between the two was not
measured.

.. ===========================================================================
.. operating_points.rst    DC levels and overdrives of the receive path
.. ===========================================================================

==========================================
Kowtap operating points of the RF path
==========================================

1. How the table was made
=========================

The figures come from the ``oppoint`` bench (``bench/oppoint.sp``), run with
``signoff sim signoff/kowtap.toml oppoint --corner tt`` and ``--corner ss``
on the schematic (hand-written SPICE with estimated wire loads, no layout).
The whole core runs with EN_CORE high, the LO running at 915 MHz, no carrier
and the RF-DAC at code zero with HALF low. Levels are means over 64 LO
cycles after 200 ns of a transient, not a DC operating point, so the
switched mixer and the divider are in their running state.

The LNTA overdrive is gate-source voltage less threshold, averaged over the
window; its saturation margin is drain-source voltage less VDSAT, both
drains being X. A switch's overdrive is the largest gate-source voltage less
threshold over the window, which it reaches while its LO phase is high; the
source is the baseband node.

The ss corner is 1.71 V and -40 C with the slow models; tt is 1.80 V and
27 C.

2. Levels
=========

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 32

   * - Node
     - tt (V)
     - ss (V)
     - Set by
   * - RFIN
     - 0.000
     - 0.000
     - antenna coil to ground (DC short)
   * - X, LNTA output
     - 0.906
     - 0.852
     - slow PMOS loop holding X at half the supply
   * - Y, mixer input
     - 0.498
     - 0.498
     - TIA common-mode loop through the switches
   * - BBIP / BBIN
     - 0.495 / 0.495
     - 0.496 / 0.496
     - TIA common-mode loop (VCM)
   * - BBQP / BBQN
     - 0.495 / 0.495
     - 0.495 / 0.495
     - TIA common-mode loop (VCM)
   * - IOUTP / IOUTN
     - 0.538 / 0.452
     - 0.511 / 0.480
     - VCM, plus the code-zero DAC and mixer offset
   * - QOUTP / QOUTN
     - 0.513 / 0.478
     - 0.485 / 0.507
     - as IOUTP / IOUTN

The differential outputs at code zero (85 mV on I and 35 mV on Q at tt) are
the residual of the RF-DAC at code zero and the mixer's DC offset, about two
LSB; the search removes them with the carrier.

3. Overdrives
=============

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 28

   * - Device
     - tt (V)
     - ss (V)
     - Note
   * - LNTA NMOS ``Xmn``, VGS - VT
     - 0.101
     - 0.058
     - constant-gm replica bias
   * - LNTA PMOS ``Xmp``, VSG - abs(VT)
     - 0.255
     - 0.155
     - set by the X loop
   * - LNTA NMOS ``Xmn``, VDS - VDSAT
     - 0.794
     - 0.772
     - saturated
   * - LNTA PMOS ``Xmp``, VSD - abs(VDSAT)
     - 0.655
     - 0.696
     - saturated
   * - Mixer switch ``XM_i_pos`` (LO0)
     - 0.729
     - 0.538
     - peak, phase high
   * - Mixer switch ``XM_q_pos`` (LO90)
     - 0.734
     - 0.540
     - peak, phase high
   * - Mixer switch ``XM_i_neg`` (LO180)
     - 0.729
     - 0.530
     - peak, phase high
   * - Mixer switch ``XM_q_neg`` (LO270)
     - 0.722
     - 0.528
     - peak, phase high

At ss the NMOS of the LNTA runs at 58 mV of overdrive, close to weak
inversion, where the constant-gm bias holds its transconductance rather
than its overdrive. The switches keep more than 0.5 V of overdrive at ss,
which the AC coupling of X to Y at 0.5 V bought (Kowtap design review of
the plan, section 1, finding 2).

.. ===========================================================================
.. power-margin.rst    Active power short of its corner margin
.. ===========================================================================

Active power short of its corner margin
=======================================

1. Failure
----------

The ``power`` bench at tt (schematic, RF-DAC at the calibrated codes of
that bench) read 42.29 mW. The limit is 45 mW, and the corners stage keeps
3 mW of it in reserve, so the active power must stay at 42.0 mW or below.

2. Cause
--------

The bias block drew 3.25 mW at tt against the 1.0 mW that the plan gives to
bias, common-mode reference and comparators together. Most of it, 1.17 mA,
fed the LNTA's NMOS replica. The replica was eight of the LNTA's 6 um
fingers, and its share of the LNTA current sigma was 1.4%, well inside the
2% that every replica and mirror is sized for.

3. Fix
------

The replica is six fingers, and the IB_LNTA mirror is cut from 25 to 19 of
its 20 um fingers (380 um), so it delivers 0.89 mA at tt. The replica then
runs at 1.3% more current density than before, and the LNTA draws 1.2% more
current. The NMOS leg and the diode that feed the mirror are unchanged, and
the mirror line holds a quarter less gate.

Two other cuts were simulated and dropped:

- Leg, diode and mirror all scaled to 1.5 times the core current, which
  saves another 0.09 mW. The IB_LNTA tail at the end of the LNTA's wake
  phase changed, and ``x_trim_mv`` at tt rose from 9.8 to 10.8 mV.
- A 375 um mirror in 15 fingers of 25 um, exactly three quarters of the
  former current. The LNTA drew 0.4% less than before and ``power`` read
  41.74 mW at tt, but ``wakeup`` at tt printed no wake_ns. The TIA outputs
  still moved by up to 1.23 mV over the last 100 ns against the 1 mV that
  the bench allows, where the design before the fix moved 0.96 mV. The
  drift is the one described in the note on core outputs still drifting
  after the wake-up. It ranged from 0.60 to 1.23 mV between designs whose
  LNTA wake figures differ by tenths of a millivolt, so it remains a hazard
  for the ``wakeup`` row.

4. Evidence
-----------

The figures below are from the schematic, with the corner in the bench
column. The first column is the design before the fix. The output drift is
the largest change of a TIA output's mean over the last 100 ns of the
``wakeup`` run, read from that bench's waveforms.

=============================  =====================  ===========  ===========
Figure                         Bench, corner          Before       After
=============================  =====================  ===========  ===========
active_mw                      ``power``, tt          42.29        41.86
x_settle_ns                    ``blk_lnta_wake``, tt  43.79        42.22
x_trim_mv                      ``blk_lnta_wake``, tt  9.82         9.89
diode_end_ns, wake_end_ns      ``blk_lnta_wake``, tt  38.1, 79.4   38.0, 79.4
idd_ma (LNTA)                  ``blk_lnta_wake``, tt  3.739        3.785
x_settle_ns                    ``blk_lnta_wake``, ss  107.42       108.04
x_trim_mv                      ``blk_lnta_wake``, ss  -4.01        -4.20
diode_end_ns, wake_end_ns      ``blk_lnta_wake``, ss  54.6, 106.7  54.3, 106.8
wake_ns                        ``wakeup``, tt         249.14       249.16
settle_ib_lnta                 ``wakeup``, tt         40.27        40.10
largest TIA output drift (mV)  ``wakeup``, tt         0.96         0.60
nf_dsb_db                      ``noise``, tt          6.158        6.131
gain_mix_914                   ``noise``, tt          0.03045      0.03062
conv_gain_db                   ``gain``, ss           32.0         31.81
=============================  =====================  ===========  ===========

IB_LNTA still arrives well inside the LNTA's diode phase. ``blk_bias`` at
ss gives 510.6 uA, settle_lnta_ns of 109.6 and gn_settle_ns of 35.4, against
a diode phase that ends 54.3 ns after EN.

The ss settling time is 0.6 ns longer and the trims differ by 0.1 and
0.2 mV, about as much as the finger width of the mirror alone moves them
(the 375 um variant gave 42.80 and 107.62 ns and 10.00 and -4.04 mV).

The mismatch shares come from a scratch operating point with the kit's
mismatch models (tt_mm) and 200 separate instances of each structure at its
current. The replica's gate-source voltage has a sigma of 1.41 mV with
eight fingers and 1.91 mV with six, which times the gm/ID of the LNTA's
NMOS device (9.7 per V) gives a share of 1.36% and 1.85% of the LNTA
current. A replica with its copy of the LNTA device spreads by 1.66% and
1.97%. The PMOS mirror, Xmpd into Xmpl, spreads by 0.50% at 500 um and
0.53% at 380 um, and the NMOS leg against one core device by 0.32%.

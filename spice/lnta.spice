* ============================================================================
* lnta.spice    push-pull shunt-feedback LNTA
* ============================================================================

.subckt lnta VDD VSS EN RFIN X IB

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------

* gm 42 mS at 4.9 mA, Vds 0.9 V
Xmn      x          gn         VSS        VSS        sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=24 ad=20.88 as=22.62 pd=151 ps=163.5
* gm 30 mS at the same current
Xmp      x          gp         VDD        VDD        sky130_fd_pr__pfet_01v8 w=288 l=0.15 nf=48 ad=41.76 as=43.5 pd=301.9 ps=314.5

* gate coupling, 7x to 13x the gate capacitance, bottom plates on RFIN
Xccn     RFIN       gn                               sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
Cbpn     RFIN       VSS                              0.15p
Xccp     RFIN       gp                               sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Cbpp     RFIN       VSS                              0.2p

* ----------------------------------------------------------------------------
* Feedback
* ----------------------------------------------------------------------------

* 230 ohm, Rin about 110 ohm with 25 ohm at X
Xrf      fb         RFIN       VSS                   sky130_fd_pr__res_high_po w=5.73 l=2.77
* 8 pF, 22 ohm at 860 MHz, bottom plate on X
Xcf      fb         x                                sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1
Cbpf     x          VSS                              0.8p

* ----------------------------------------------------------------------------
* NMOS bias from replica
* ----------------------------------------------------------------------------

* Six of the 6 um fingers of Xmn, in the same strip order, so the pair
* shares its short-channel and width effects. Their threshold mismatch moves
* the LNTA current by 2.0% (sigma), the replica's share being 1.9%.
Xmr      IB         IB         VSS        VSS        sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
* keeps RF from the gate off the bias line, bottom plate on VSS
Xcdec    IB         VSS                              sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* 5 k with 1.7 pF, 9 ns
Xrbn     IB         gn         VSS                   sky130_fd_pr__res_high_po w=0.35 l=4.05

* ----------------------------------------------------------------------------
* X loop
* ----------------------------------------------------------------------------

* X/4 is compared with VDD/8. The pair then sits near 0.22 V, which leaves
* its tail headroom at ss, and only a quarter of its gm enters the loop.
Xrx1     x          xa         VSS                   sky130_fd_pr__res_high_po w=0.35 l=24.12
Xrx2     xa         xb         VSS                   sky130_fd_pr__res_high_po w=0.35 l=24.12
Xrx3     xb         x_sense    VSS                   sky130_fd_pr__res_high_po w=0.35 l=24.12
Xrx4     x_sense    sense_foot VSS                   sky130_fd_pr__res_high_po w=0.35 l=24.12

Xrr1     VDD        ra         VSS                   sky130_fd_pr__res_high_po w=0.35 l=24.12
Xrr2     ra         rb         VSS                   sky130_fd_pr__res_high_po w=0.35 l=24.12
Xrr3     rb         rc         VSS                   sky130_fd_pr__res_high_po w=0.35 l=24.12
Xrr4     rc         rd         VSS                   sky130_fd_pr__res_high_po w=0.35 l=24.12
Xrr5     rd         re         VSS                   sky130_fd_pr__res_high_po w=0.35 l=24.12
Xrr6     re         rf         VSS                   sky130_fd_pr__res_high_po w=0.35 l=24.12
Xrr7     rf         x_ref      VSS                   sky130_fd_pr__res_high_po w=0.35 l=24.12
Xrr8     x_ref      ref_foot   VSS                   sky130_fd_pr__res_high_po w=0.35 l=24.12

* amplifier, dominant pole on the PMOS gate
Xma1     mirror     sense      tail       VDD        sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xma2     amp        x_ref      tail       VDD        sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmt      tail       tail_bias  VDD        VDD        sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xma3     mirror     mirror     VSS        VSS        sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xma4     amp        mirror     VSS        VSS        sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 16 uA tail at tt, since more gm costs phase margin at ss
Xmb1     tail_bias  IB         VSS        VSS        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmb2     tail_bias  tail_bias  VDD        VDD        sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 10 k with 2.3 pF, 23 ns
Xrbp     amp        gp         VSS                   sky130_fd_pr__res_high_po w=0.35 l=9.07

* ----------------------------------------------------------------------------
* Wake-up
* ----------------------------------------------------------------------------

* sense input: X in operation, the replica during the wake. Both switches
* feed a gate, so minimum width will do.
Xmux     sense      wake_b     x_sense    VSS        sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmuw     sense      wake       xr_sense   VSS        sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* four times Xmt in parallel, five times the tail during the wake
Xmtw     tail       tail_bias  tail_boost VDD        sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xmtb     tail_boost wake_b     VDD        VDD        sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Replica of a quarter of the pair, whole fingers of Xmn and Xmp. During the
* wake the loop holds the replica at X's level instead of X itself, which
* carries 44 pF, so the PMOS gate follows IB_LNTA while it settles.
Xmnr     xr         IB         VSS        VSS        sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
Xmpr     xr         rg         VDD        VDD        sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06
* replica gate joined to the PMOS gate for the wake
Xmrn     rg         wake       gp         VSS        sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmrp     rg         wake_b     gp         VDD        sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Slow on purpose: the replica gate rises only after Xmrn and Xmrp have let
* go of gp, so the replica's turn-off does not reach the PMOS gate.
Xmro     rg         wake       VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 400 k, four times the X divider, as the replica carries a quarter of the
* pair's current
Xrq1     xr         qa         VSS                   sky130_fd_pr__res_high_po w=0.35 l=96.5
Xrq2     qa         qb         VSS                   sky130_fd_pr__res_high_po w=0.35 l=96.5
Xrq3     qb         xr_sense   VSS                   sky130_fd_pr__res_high_po w=0.35 l=96.5
Xrq4     xr_sense   xr_foot    VSS                   sky130_fd_pr__res_high_po w=0.35 l=96.5
Xmqf     xr_foot    wake       VSS        VSS        sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Speed-up capacitor, about a fifth of the tap's 75 fF (mostly the gate of
* Xma1). Without it the 400 k tap lags a quarter of the replica by up to
* 6 mV at tt. A full third leads it by 8 mV at ss.
Xcq      xr         xr_sense                         sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* NMOS gate straight from IB_LNTA, past the 9 ns of Xrbn. LVT, since it passes
* 0.84 V with only VDD on its gate at ss.
Xmgb     IB         wake       gn         VSS        sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Replica as a diode on the PMOS gate until IB_LNTA has arrived. Its 0.5 mA
* at ss slews the 2.3 pF down from VDD in about 5 ns, where the amplifier
* would need 60 ns even with its wake tail.
Xmdn     gp         diode      xr         VSS        sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmdp     gp         diode_b    xr         VDD        sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=14.58 ps=29.16

* X held at VDD/2 through 300 ohm for the whole wake. The pair has no
* current to move X from where it floated, and the diode phase leaves the
* PMOS gate up to 26 mV off (ss), which would pull X 120 mV away before the
* loop on the replica has corrected it. The switches add a few tens of ohms
* to the two 500-ohm arms.
Xmht     hold_top   wake_b     VDD        VDD        sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=10.15 pd=64.9 ps=75.5
Xrht     hold_top   x          VSS                   sky130_fd_pr__res_high_po w=5.73 l=7.6
Xrhb     x          hold_bot   VSS                   sky130_fd_pr__res_high_po w=5.73 l=7.6
Xmhb     hold_bot   wake       VSS        VSS        sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=14.58 ps=29.16

* ----------------------------------------------------------------------------
* Wake-up timing
* ----------------------------------------------------------------------------

Xmep     en_d       en_b       VDD        VDD        sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmen     en_d       en_b       VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* diode ramp, 38 ns at tt and 55 ns at ss. It must outlast the arrival of
* IB_LNTA (about 40 ns at ss), or the loop sees a replica without current.
Xrt1     en_d       ramp1      VSS                   sky130_fd_pr__res_high_po w=0.35 l=38.3
Xct1     ramp1      VSS                              sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xmr1     ramp1      en_b       VSS        VSS        sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi1p     run1       ramp1      VDD        VDD        sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi1n     run1       ramp1      VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xd1p     diode_b    en_d       VDD        VDD        sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd2p     diode_b    run1       VDD        VDD        sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd1n     diode_b    en_d       diode_m    VSS        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd2n     diode_m    run1       VSS        VSS        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd3p     diode      diode_b    VDD        VDD        sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd3n     diode      diode_b    VSS        VSS        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wake ramp, 80 ns at tt and 107 ns at ss
Xrt2     en_d       ramp2      VSS                   sky130_fd_pr__res_high_po w=0.35 l=97.1
Xct2     ramp2      VSS                              sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xmr2     ramp2      en_b       VSS        VSS        sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi2p     run2       ramp2      VDD        VDD        sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi2n     run2       ramp2      VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xw1p     wake_b     en_d       VDD        VDD        sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xw2p     wake_b     run2       VDD        VDD        sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xw1n     wake_b     en_d       wake_m     VSS        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xw2n     wake_m     run2       VSS        VSS        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xw3p     wake       wake_b     VDD        VDD        sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xw3n     wake       wake_b     VSS        VSS        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

Xmip     en_b       EN         VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmin     en_b       EN         VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Xmsib    IB         en_b       VSS        VSS        sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmso     amp        EN         VDD        VDD        sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmsbp    tail_bias  EN         VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmsrf    ref_foot   EN         VSS        VSS        sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* X floats while off, at the level where the leakage of Xmp meets that of the
* RF-DAC steering switches (0.7 to 1.7 V). Held at VDD it let the RF-DAC
* leak 1.4 uA at ff, held low it let Xmp leak 4 uA.
Xmsx     sense_foot EN         VSS        VSS        sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmsm     mirror     en_b       VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lnta

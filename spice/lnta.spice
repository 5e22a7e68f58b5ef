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

* Eight of the 6 um fingers of Xmn, in the same strip order, so the pair
* shares its short-channel and width effects. Their threshold mismatch moves
* the LNTA current by 1.8% (sigma), the replica's share being 1.6%.
Xmr      IB         IB         VSS        VSS        sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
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
Xma1     mirror     x_sense    tail       VDD        sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xma2     amp        x_ref      tail       VDD        sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmt      tail       tail_bias  VDD        VDD        sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xma3     mirror     mirror     VSS        VSS        sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xma4     amp        mirror     VSS        VSS        sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 16 uA tail at tt, since more gm costs phase margin at ss
Xmb1     tail_bias  IB         VSS        VSS        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmb2     tail_bias  tail_bias  VDD        VDD        sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 10 k with 2.3 pF, 23 ns
Xrbp     amp        gp         VSS                   sky130_fd_pr__res_high_po w=0.35 l=9.07

* Wake-up assist. The amplifier alone slews the PMOS gate down from VDD for
* about 200 ns at ss. While EN is high and X is below about 0.5 V, wake ties
* the gate to a PMOS diode fed from the NMOS replica, so the gate lands near
* its final level and the loop only trims the rest.
Xmwp1    wake_p     en_b       VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmwp2    wake       x          wake_p     VDD        sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmwn1    wake       x          VSS        VSS        sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmwn2    wake       en_b       VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 1/24 of Xmp at 1/18 of the Xmn current, a little strong so X keeps rising
Xmpr     gp_wake    gp_wake    VDD        VDD        sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
Xmsw     gp_wake    wake       wake_sink  VSS        sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xmas     wake_sink  IB         VSS        VSS        sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xmax     gp         wake       gp_wake    VSS        sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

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

* ============================================================================
* bias.spice    constant-gm bias, DAC reference and VCM
* ============================================================================

.subckt bias VDD VSS EN IB_LNTA IB_TIAI IB_TIAQ IB_DAC VCM

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------

* 96 uA at tt. The loop turns a threshold offset between its branches into
* about 1.8% of current per mV, so every device is long, in strong inversion
* and large (0.9% sigma from each side). K = 4 as four separate copies of
* Xmn1. The loop's positive feedback stretches its settling to about three
* node time constants, which sets the current against the gate area.
Xmn1     nb         nb         VSS        VSS        sky130_fd_pr__nfet_01v8 w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58
Xmn2a    pb         nb         ns         VSS        sky130_fd_pr__nfet_01v8 w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58
Xmn2b    pb         nb         ns         VSS        sky130_fd_pr__nfet_01v8 w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58
Xmn2c    pb         nb         ns         VSS        sky130_fd_pr__nfet_01v8 w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58
Xmn2d    pb         nb         ns         VSS        sky130_fd_pr__nfet_01v8 w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58
Xrs      ns         VSS        VSS                   sky130_fd_pr__res_high_po w=6 l=25

Xmp1     nb         pb         VDD        VDD        sky130_fd_pr__pfet_01v8 w=96 l=3.1 nf=2 ad=13.92 as=27.84 pd=96.58 ps=193.16
Xmp2     pb         pb         VDD        VDD        sky130_fd_pr__pfet_01v8 w=96 l=3.1 nf=2 ad=13.92 as=27.84 pd=96.58 ps=193.16

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* weak pull-up, under 1 uA while EN is high
Xmsp     start      en_b       VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmsn     start      nb         VSS        VSS        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pulls the PMOS gates down until nb rises
Xmst     pb         start      VSS        VSS        sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* LNTA output
* ----------------------------------------------------------------------------

* 0.89 mA at tt into the LNTA replica. A copy of the core's long PMOS would
* load pb with about 30 pF, so the core is copied through an NMOS leg at
* twice its current into a 1 um PMOS stage.
Xmnl     lnta_gate  nb         VSS        VSS        sky130_fd_pr__nfet_01v8 w=34 l=2.5 nf=2 ad=4.93 as=9.86 pd=34.58 ps=69.16
Xmpd     lnta_gate  lnta_gate  VDD        VDD        sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
Xmpl     IB_LNTA    lnta_gate  VDD        VDD        sky130_fd_pr__pfet_01v8 w=380 l=1 nf=19 ad=52.2 as=58 pd=365.22 ps=405.8

* ----------------------------------------------------------------------------
* Reference divider
* ----------------------------------------------------------------------------

* 10 uA, VCM = 5/18 VDD and dac_ref = 4/18 VDD
* L = 0.5 keeps the header's leakage at ff under 1 nA, against 78 nA at 0.15
Xmdt     top        en_b       VDD        VDD        sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrd1     top        VCM        VSS                   sky130_fd_pr__res_high_po w=0.35 l=129.49
Xrd2     VCM        dac_ref    VSS                   sky130_fd_pr__res_high_po w=0.35 l=9.07
Xrd3     dac_ref    VSS        VSS                   sky130_fd_pr__res_high_po w=0.35 l=39.17

* ----------------------------------------------------------------------------
* DAC reference
* ----------------------------------------------------------------------------

* dac_r is forced to dac_ref, so IB_DAC = 4/18 VDD / Rdac
* 24 uA tail from the core
Xmpa     dac_tail   pb         VDD        VDD        sky130_fd_pr__pfet_01v8 w=24 l=3.1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 40 um2 LVT pair and 32 um2 loads, 2.4 mV of offset sigma. The pair is long
* to hold its gm down, so the loop crosses unity near 15 MHz, below the poles
* of dac_r and dac_mirror.
Xma1     dac_mirror dac_r      dac_tail   VDD        sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xma2     dac_gate   dac_ref    dac_tail   VDD        sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xma3     dac_mirror dac_mirror dac_foot   VSS        sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xma4     dac_gate   dac_mirror dac_foot   VSS        sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Pass device and its mirrors share dac_gate, the dominant pole. At L = 2 um
* and 0.3 V of overdrive they have half the gain and half the mismatch per mV
* of a 1 um device in the same area.
Xmps     dac_r      dac_gate   VDD        VDD        sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 9.45 k, 40 uA, same poly as the LNTA feedback resistor
Xrdac    dac_r      VSS        VSS                   sky130_fd_pr__res_high_po w=1.38 l=39.0

* 136 uA from the 41 uA reference
Xmpo     IB_DAC     dac_gate   VDD        VDD        sky130_fd_pr__pfet_01v8 w=66 l=2 nf=4 ad=9.57 as=14.355 pd=67.16 ps=100.74

* ----------------------------------------------------------------------------
* TIA sinks
* ----------------------------------------------------------------------------

* 64 uA each from the VDD/R reference, which spreads much less over corners
* than the core.
Xmpt     tia_gate   dac_gate   VDD        VDD        sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xmnt     tia_gate   tia_gate   VSS        VSS        sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmti     IB_TIAI    tia_gate   VSS        VSS        sky130_fd_pr__nfet_01v8 w=12.5 l=2 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
Xmtq     IB_TIAQ    tia_gate   VSS        VSS        sky130_fd_pr__nfet_01v8 w=12.5 l=2 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

Xmip     en_b       EN         VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmin     en_b       EN         VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Xmxpb    pb         EN         VDD        VDD        sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmxpl    lnta_gate  EN         VDD        VDD        sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmxod    dac_gate   EN         VDD        VDD        sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmxnb    nb         en_b       VSS        VSS        sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmxnt    tia_gate   en_b       VSS        VSS        sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmxst    start      en_b       VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Xmxod would pull dac_gate up through the input pair into the load mirror,
* so the mirror has a footer.
Xmxft    dac_foot   EN         VSS        VSS        sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends bias

* ============================================================================
* bias.spice    constant-gm bias, DAC reference and VCM
* ============================================================================

.subckt bias VDD VSS EN IB_LNTA IB_TIAI IB_TIAQ IB_DAC VCM

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------

* Xmn1 runs at the LNTA replica's current density, so the LNTA's gm tracks 1/Rs
Xmn1     nb         nb         VSS        VSS        sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmn2a    pb         nb         ns         VSS        sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmn2b    pb         nb         ns         VSS        sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmn2c    pb         nb         ns         VSS        sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmn2d    pb         nb         ns         VSS        sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* K = 4, so Rs = 1/gm(Xmn1), 3.0 k at 28 uA
Xrs      ns         VSS        VSS                   sky130_fd_pr__res_high_po w=1.41 l=11.8

* W/L 20 keeps Vsg near 1.2 V at ss
Xmp1     nb         pb         VDD        VDD        sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xmp2     pb         pb         VDD        VDD        sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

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

* 3x the core, 86 uA into the LNTA replica, which sets about 3.5 mA in the LNTA
Xmpl     IB_LNTA    pb         VDD        VDD        sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16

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
* 20 uA tail from the core
Xmpa     dac_tail   pb         VDD        VDD        sky130_fd_pr__pfet_01v8 w=7.3 l=0.5 ad=2.117 as=2.117 pd=15.18 ps=15.18
Xma1     dac_mirror dac_r      dac_tail   VDD        sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xma2     dac_gate   dac_ref    dac_tail   VDD        sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xma3     dac_mirror dac_mirror dac_foot   VSS        sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xma4     dac_gate   dac_mirror dac_foot   VSS        sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pass device and its mirrors share dac_gate, the dominant pole
Xmps     dac_r      dac_gate   VDD        VDD        sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 18.9 k, same poly as the LNTA feedback resistor
Xrdac    dac_r      VSS        VSS                   sky130_fd_pr__res_high_po w=0.69 l=39.0

* 136 uA, 6.8x the reference
Xmpo     IB_DAC     dac_gate   VDD        VDD        sky130_fd_pr__pfet_01v8 w=68 l=1 nf=4 ad=9.86 as=12.33 pd=72.32 ps=90.4

* ----------------------------------------------------------------------------
* TIA sinks
* ----------------------------------------------------------------------------

* 64 uA each from the VDD/R reference, which spreads 17 to 23 uA over
* corners at 20 uA against 12 to 33 uA from the core.
Xmpt     tia_gate   dac_gate   VDD        VDD        sky130_fd_pr__pfet_01v8 w=10.5 l=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
Xmnt     tia_gate   tia_gate   VSS        VSS        sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmti     IB_TIAI    tia_gate   VSS        VSS        sky130_fd_pr__nfet_01v8 w=6.4 l=1 nf=2 ad=0.928 as=1.856 pd=7.38 ps=14.76
Xmtq     IB_TIAQ    tia_gate   VSS        VSS        sky130_fd_pr__nfet_01v8 w=6.4 l=1 nf=2 ad=0.928 as=1.856 pd=7.38 ps=14.76

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

Xmip     en_b       EN         VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmin     en_b       EN         VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Xmxpb    pb         EN         VDD        VDD        sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmxod    dac_gate   EN         VDD        VDD        sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmxnb    nb         en_b       VSS        VSS        sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmxnt    tia_gate   en_b       VSS        VSS        sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmxst    start      en_b       VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Xmxod would pull dac_gate up through the input pair into the load mirror,
* so the mirror has a footer.
Xmxft    dac_foot   EN         VSS        VSS        sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends bias

* ============================================================================
* tia.spice    Fully differential baseband transimpedance amplifier
* ============================================================================

.subckt tia VDD VSS EN INP INN OUTP OUTN VCM IB

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

* minimum inverter, logic only
XENP  enb     EN      VDD     VDD     sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN  enb     EN      VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* supply switch, 5 ohm, 17 mV at 3.4 mA
* The LVT mirrors leak about 15 uA at ff and 85 C with their gates at VDD, so
* every PMOS source except the input pair sits behind this switch. The
* reference diode shares the drop, so the mirror ratios hold.
XSW   vdd_sw  enb     VDD     VDD     sky130_fd_pr__pfet_01v8     w=600  l=0.15 nf=24 ad=87 as=94.25 pd=607 ps=657.5

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* reference diode, 64 uA from IB, 4.8 um fingers. The gates that it feeds
* hold about 13 pF, so a small reference current would settle too slowly
* for the wake-up.
XBD   IB      IB      vdd_sw  vdd_sw  sky130_fd_pr__pfet_01v8_lvt w=38.4 l=1    nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9
* 16 uA into the load reference
XBN   nbias   IB      vdd_sw  vdd_sw  sky130_fd_pr__pfet_01v8_lvt w=9.6  l=1    nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
* load reference, 1:60 to the loads, 5 um fingers
XND   nbias   nbias   nref    VSS     sky130_fd_pr__nfet_01v8     w=10   l=4    nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 12.9 kohm, 60 times the load degeneration
XRND  nref    VSS     VSS     sky130_fd_pr__res_high_po w=1 l=38.5

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

* fixed tail, 1.8 mA at 1:90
XTF   tail    IB      vdd_sw  vdd_sw  sky130_fd_pr__pfet_01v8_lvt w=864  l=1    nf=180 ad=125.3 as=126.7 pd=916.2 ps=926.4
* common-mode share of the tail, 0.6 mA with the loop balanced
XTC   tail    ctl     vdd_sw  vdd_sw  sky130_fd_pr__pfet_01v8_lvt w=288  l=1    nf=60 ad=41.76 as=43.15 pd=305.3 ps=315.4

* input pair, 18 mS each at 1.2 mA, 1 um for gain and flicker
* Bulk at VDD lifts the tail by about 0.15 V and keeps the pair saturated at ff.
XP1   first_p INP     tail    VDD     sky130_fd_pr__pfet_01v8_lvt w=6000 l=1    nf=240 ad=870 as=877.2 pd=6070 ps=6120
XP2   first_n INN     tail    VDD     sky130_fd_pr__pfet_01v8_lvt w=6000 l=1    nf=240 ad=870 as=877.2 pd=6070 ps=6120

* loads, 1.2 mA, 4 um for flicker
XL1   first_p nbias   load_p  VSS     sky130_fd_pr__nfet_01v8     w=600  l=4    nf=120 ad=87 as=88.45 pd=634.8 ps=645.4
XL2   first_n nbias   load_n  VSS     sky130_fd_pr__nfet_01v8     w=600  l=4    nf=120 ad=87 as=88.45 pd=634.8 ps=645.4
* 215 ohm degeneration, halves the loads' noise
XRL1  load_p  VSS     VSS     sky130_fd_pr__res_high_po w=8 l=4
XRL2  load_n  VSS     VSS     sky130_fd_pr__res_high_po w=8 l=4

* latch release, off in normal operation
* With both inputs near VDD the pair is off, the loads pull first_p and
* first_n to VSS and the outputs stay high: a second stable state. These
* devices see 0.3 to 0.45 V gate-source with body effect in operation and pull
* the first stage up only when the tail rises to VDD.
XK1   VDD     tail    first_p VSS     sky130_fd_pr__nfet_01v8     w=80   l=0.15 nf=8 ad=13.05 as=14.5 pd=92.6 ps=103
XK2   VDD     tail    first_n VSS     sky130_fd_pr__nfet_01v8     w=80   l=0.15 nf=8 ad=13.05 as=14.5 pd=92.6 ps=103

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------

* current sources, 0.4 mA at 1:20
XO1P  OUTP    IB      vdd_sw  vdd_sw  sky130_fd_pr__pfet_01v8_lvt w=192  l=1    nf=40 ad=27.84 as=29.23 pd=203.6 ps=213.8
XO2P  OUTN    IB      vdd_sw  vdd_sw  sky130_fd_pr__pfet_01v8_lvt w=192  l=1    nf=40 ad=27.84 as=29.23 pd=203.6 ps=213.8
* 7 mS, LVT holds the first stage at 0.63 V inside the loads' headroom
XO1N  OUTP    first_p VSS     VSS     sky130_fd_pr__nfet_01v8_lvt w=80   l=0.3  nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XO2N  OUTN    first_n VSS     VSS     sky130_fd_pr__nfet_01v8_lvt w=80   l=0.3  nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* Miller capacitors, 9.8 pF, 300 MHz with the pair's gm
XCC1  first_p comp_p  sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCC2  first_n comp_n  sky130_fd_pr__cap_mim_m3_1 w=70 l=70
Cbcc1 comp_p  VSS     1p
Cbcc2 comp_n  VSS     1p
* 525 ohm, zero near the output pole
XRZ1  comp_p  OUTP    VSS     sky130_fd_pr__res_high_po w=2 l=2
XRZ2  comp_n  OUTN    VSS     sky130_fd_pr__res_high_po w=2 l=2

* ----------------------------------------------------------------------------
* Feedback network
* ----------------------------------------------------------------------------

* RF, 3.9 kohm
XRF1  OUTN    INP     VSS     sky130_fd_pr__res_high_po w=2 l=22.9
XRF2  OUTP    INN     VSS     sky130_fd_pr__res_high_po w=2 l=22.9
* CF, 4.1 pF, bottom plate on the output
XCF1  INP     OUTN    sky130_fd_pr__cap_mim_m3_1 w=45.1 l=45.1
XCF2  INN     OUTP    sky130_fd_pr__cap_mim_m3_1 w=45.1 l=45.1
CbCF1 OUTN    VSS     0.41p
CbCF2 OUTP    VSS     0.41p

* input capacitor, 10 pF differential
* Two halves with opposite plates keep the bottom-plate load equal on both
* inputs. With the pair's gates the inputs see about 30 pF each at 915 MHz,
* under 6 ohm against the mixer's switched source.
XCI1  INP     INN     sky130_fd_pr__cap_mim_m3_1 w=49.8 l=49.8
XCI2  INN     INP     sky130_fd_pr__cap_mim_m3_1 w=49.8 l=49.8
CbCI1 INP     VSS     0.5p
CbCI2 INN     VSS     0.5p

* ----------------------------------------------------------------------------
* Common-mode loop
* ----------------------------------------------------------------------------

* output sense, 39 kohm, ten times RF
XRS1  OUTP    cms     VSS     sky130_fd_pr__res_high_po w=1 l=120
XRS2  OUTN    cms     VSS     sky130_fd_pr__res_high_po w=1 l=120
* 0.2 pF feedforward across the sense
XCS1  OUTP    cms     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCS2  OUTN    cms     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
CbCS  cms     VSS     41f

* error amplifier tail, 80 uA at 1:4
XCT   cmtail  IB      vdd_sw  vdd_sw  sky130_fd_pr__pfet_01v8_lvt w=38.4 l=1    nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9
* error pair, LVT for a 0.5 V input
XC1   cmd_s   cms     cmtail  VDD     sky130_fd_pr__pfet_01v8_lvt w=40   l=0.5  nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XC2   cmd_r   VCM     cmtail  VDD     sky130_fd_pr__pfet_01v8_lvt w=40   l=0.5  nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* diode loads, equal on both sides
XCD1  cmd_s   cmd_s   VSS     VSS     sky130_fd_pr__nfet_01v8     w=4    l=1    nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XCD2  cmd_r   cmd_r   VSS     VSS     sky130_fd_pr__nfet_01v8     w=4    l=1    nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* tail control, 1:3 then 1:5
XCM   ctl     cmd_r   VSS     VSS     sky130_fd_pr__nfet_01v8     w=12   l=1    nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XCP   ctl     ctl     vdd_sw  vdd_sw  sky130_fd_pr__pfet_01v8_lvt w=57.6 l=1    nf=12 ad=8.352 as=9.744 pd=61.08 ps=71.26

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------

* minimum switches, leakage only
XQB   IB      EN      VDD     VDD     sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQC   ctl     EN      VDD     VDD     sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQN   nbias   enb     VSS     VSS     sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQD1  cmd_s   enb     VSS     VSS     sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQD2  cmd_r   enb     VSS     VSS     sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQF1  first_p enb     VSS     VSS     sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQF2  first_n enb     VSS     VSS     sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQO1  OUTP    enb     VSS     VSS     sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQO2  OUTN    enb     VSS     VSS     sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------

* gate nets along the 300 um pair rows, about 0.2 fF/um
Cw_inp     INP     VSS 60f
Cw_inn     INN     VSS 60f
* drain nets from the pair to the output stage, about 200 um
Cw_first_p first_p VSS 40f
Cw_first_n first_n VSS 40f
* tail net across both pair rows, about 400 um
Cw_tail    tail    VSS 80f

.ends tia

* ============================================================================
* tia.spice    Fully differential baseband transimpedance amplifier
* ============================================================================

.subckt tia VDD VSS EN INP INN OUTP OUTN VCM IB

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

* enable inverters, 0.5 um PMOS, which leak 3 pA at ff and 85 C against 44 nA
* at 0.15 um
XENP  enb     EN      VDD     VDD     sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN  enb     EN      VSS     VSS     sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XELP  en_late enb     VDD     VDD     sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
XELN  en_late enb     VSS     VSS     sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* slow rise, lets the mirror gates go a few ns after the supply switch closes
XEHP  en_hold enb     VDD     VDD     sky130_fd_pr__pfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEHN  en_hold enb     VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* supply switch, 5 ohm, 17 mV at 3.4 mA
* The LVT mirrors leak about 15 uA at ff and 85 C with their gates at VDD, so
* every PMOS source except the input pair sits behind this switch. The
* reference diode shares the drop, so the mirror ratios hold. A standard
* threshold switch itself leaks 0.4 uA there, a high-threshold one 1 nA.
XSW   vdd_sw  enb     VDD     VDD     sky130_fd_pr__pfet_01v8_hvt w=800  l=0.15 nf=32 ad=116 as=119.6 pd=809.8 ps=834.6

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* reference diode, 64 uA from IB, 4.8 um fingers
XBD   IB      IB      vdd_sw  vdd_sw  sky130_fd_pr__pfet_01v8_lvt w=38.4 l=1    nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9
* 16 uA into the load reference
XBN   nbias_ref IB    vdd_sw  vdd_sw  sky130_fd_pr__pfet_01v8_lvt w=9.6  l=1    nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
* load reference, 1:60 to the loads, 5 um fingers
XND   nbias_ref nbias_ref nref VSS    sky130_fd_pr__nfet_01v8     w=10   l=4    nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 12.9 kohm, 60 times the load degeneration
XRND  nref    VSS     VSS     sky130_fd_pr__res_high_po w=1 l=38.5

* load gate buffer
* The loads' gates hold about 40 pF, which the reference diode alone would
* settle in about 700 ns, and every millivolt of error there moves the output
* common mode by about 2 mV. A follower of the reference diode drives them.
XBA1  buf_m   nbias_ref buf_s VSS     sky130_fd_pr__nfet_01v8_lvt w=50   l=0.5  nf=5 ad=7.25 as=8.7 pd=52.9 ps=63.48
XBA2  nbias   nbias   buf_s   VSS     sky130_fd_pr__nfet_01v8_lvt w=50   l=0.5  nf=5 ad=7.25 as=8.7 pd=52.9 ps=63.48
XBA3  buf_m   buf_m   vdd_sw  vdd_sw  sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.4
XBA4  nbias   buf_m   vdd_sw  vdd_sw  sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.4
* 28 uA tail, about 100 ns on the load gates
* The bias resistor hangs from en_late, not vdd_sw, so it cannot draw the
* supply switch's leakage in power-down.
XRBB  en_late buf_bias VSS    sky130_fd_pr__res_high_po w=0.35 l=149.5
XBBD  buf_bias buf_bias VSS   VSS     sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XBBT  buf_s   buf_bias VSS    VSS     sky130_fd_pr__nfet_01v8     w=8    l=1    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 0.5 mA more during the wake, 40 pF slewed in about 40 ns
XBBW  buf_s   boost   VSS     VSS     sky130_fd_pr__nfet_01v8     w=80   l=1    nf=8 ad=11.6 as=13.05 pd=82.9 ps=93.26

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

* Miller capacitors, 9.3 pF, 46.5 dB at 1 MHz at ss
XCC1  first_p comp_p  sky130_fd_pr__cap_mim_m3_1 w=68 l=68
XCC2  first_n comp_n  sky130_fd_pr__cap_mim_m3_1 w=68 l=68
Cbcc1 comp_p  VSS     0.93p
Cbcc2 comp_n  VSS     0.93p
* 525 ohm, zero near the output pole
XRZ1  comp_p  OUTP    VSS     sky130_fd_pr__res_high_po w=2 l=2
XRZ2  comp_n  OUTN    VSS     sky130_fd_pr__res_high_po w=2 l=2

* ----------------------------------------------------------------------------
* Feedback network
* ----------------------------------------------------------------------------

* RF, 3.9 kohm
XRF1  OUTN    INP     VSS     sky130_fd_pr__res_high_po w=2 l=22.9
XRF2  OUTP    INN     VSS     sky130_fd_pr__res_high_po w=2 l=22.9
* CF, 2.05 pF, bottom plate on the output
* RF times CF is 8 ns, so the output settles from a full-scale step to 10 mV
* within one search step.
XCF1  INP     OUTN    sky130_fd_pr__cap_mim_m3_1 w=31.9 l=31.9
XCF2  INN     OUTP    sky130_fd_pr__cap_mim_m3_1 w=31.9 l=31.9
CbCF1 OUTN    VSS     0.2p
CbCF2 OUTP    VSS     0.2p

* overload clamps
* A clamp conducts from the input to its output once that output falls to
* clamp_ref, about 0.1 V, so an overload keeps the loop closed and the first
* stage out of saturation. At the working point the clamp has no drain-source
* voltage and sits 0.4 V below threshold.
XVR   clamp_bias IB   vdd_sw  vdd_sw  sky130_fd_pr__pfet_01v8_lvt w=4.8  l=1    ad=1.392 as=1.392 pd=10.18 ps=10.18
XVD   clamp_bias clamp_bias clamp_ref VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 kohm, 0.1 V at 10 uA
XVRR  clamp_ref VSS   VSS     sky130_fd_pr__res_high_po w=0.35 l=10
* 20 times the replica, 0.2 mA at clamp_ref
XOC1  INP     clamp_bias OUTN VSS     sky130_fd_pr__nfet_01v8_lvt w=20   l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XOC2  INN     clamp_bias OUTP VSS     sky130_fd_pr__nfet_01v8_lvt w=20   l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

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
* Wake-up sequence
* ----------------------------------------------------------------------------

* Settle runs from EN until the load gates reach their reference. The output
* devices then run as diodes, which holds the first stage at its working
* level, and the common-mode loop is held at balance. Precharge holds the
* inputs on a local divider at the VCM ratio until about 30 ns after settle.
* Follow then ties the inputs to the outputs across the feedback for about
* 20 ns, so they end at the output common mode that the loop sets. Wake spans
* all three. Its gates use 0.5 um PMOS for leakage and are sized for edges of
* about 1 ns.

* earliest end of settle, about 45 ns, after the bias block's current arrives
XRT0  en_late arm_ramp VSS    sky130_fd_pr__res_high_po w=0.35 l=70
XCT0  arm_ramp VSS    sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XRR0  arm_ramp enb    VSS     VSS     sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0P  arm_b   arm_ramp VDD    VDD     sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0N  arm_b   arm_ramp VSS    VSS     sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1P  armed   arm_b   VDD     VDD     sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N  armed   arm_b   VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latest end of settle, 150 ns
XRT1  en_late timeout_ramp VSS sky130_fd_pr__res_high_po w=0.35 l=250
XCT1  timeout_ramp VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XRR1  timeout_ramp enb VSS    VSS     sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2P  timeout_b timeout_ramp VDD VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N  timeout_b timeout_ramp VSS VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  ad=0.145 as=0.145 pd=1.58 ps=1.58
XI3P  timeout timeout_b VDD   VDD     sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3N  timeout timeout_b VSS   VSS     sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* load gates ready
* A copy of the load reference, 10% wider, is fed by a copy of its current
* source. Its drain falls once the load gates reach about 92% of their level.
* Until armed the sense node is held high, and once armed and settled it is
* held low, so ready cannot return. Settled glitches high for a gate delay as
* EN rises, which is why the hold waits for armed.
XRDB  ready_supply IB vdd_sw  vdd_sw  sky130_fd_pr__pfet_01v8_lvt w=19.2 l=1    nf=4 ad=2.784 as=3.48 pd=20.36 ps=25.45
XRDS  ready_sense settle_b ready_supply VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XRDN  ready_sense nbias ready_deg VSS  sky130_fd_pr__nfet_01v8     w=22   l=4    nf=4 ad=3.19 as=4.79 pd=12.2 ps=18.3
* 5.9 kohm, the load degeneration scaled to the copy
XRDR  ready_deg VSS   VSS     sky130_fd_pr__res_high_po w=1 l=17.0
XRDU  ready_sense armed VDD   VDD     sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDQ  ready_sense settled ready_hold VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDA  ready_hold armed VSS    VSS     sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRIP  ready   ready_sense VDD VDD     sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XRIN  ready   ready_sense VSS VSS     sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* settle = EN and not (timeout or ready)
XS1P  settle_m1 enb   VDD     VDD     sky130_fd_pr__pfet_01v8     w=3    l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
XS2P  settle_m2 timeout settle_m1 VDD sky130_fd_pr__pfet_01v8     w=3    l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
XS3P  settle_n ready  settle_m2 VDD   sky130_fd_pr__pfet_01v8     w=3    l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
XS1N  settle_n enb    VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2N  settle_n timeout VSS    VSS     sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3N  settle_n ready  VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS4P  settle_b settle_n VDD   VDD     sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4N  settle_b settle_n VSS   VSS     sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5P  settle  settle_b VDD    VDD     sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
XS5N  settle  settle_b VSS    VSS     sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* settled = EN and not settle
XD1P  settled_m enb   VDD     VDD     sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2P  settled settle  settled_m VDD   sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
XD1N  settled enb     VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2N  settled settle  VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* end of precharge, about 30 ns after settle
XRT2  settled release_ramp VSS sky130_fd_pr__res_high_po w=0.35 l=40
XCT2  release_ramp VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XRR2  release_ramp enb VSS    VSS     sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4P  release_b release_ramp VDD VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4N  release_b release_ramp VSS VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  ad=0.145 as=0.145 pd=1.58 ps=1.58
XI5P  release release_b VDD   VDD     sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XI5N  release release_b VSS   VSS     sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* precharge = EN and not release
XC1P  pre_m   enb     VDD     VDD     sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2P  pre_n   release pre_m   VDD     sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1N  pre_n   enb     VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC2N  pre_n   release VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC3P  pre_b   pre_n   VDD     VDD     sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3N  pre_b   pre_n   VSS     VSS     sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC4P  precharge pre_b VDD     VDD     sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
XC4N  precharge pre_b VSS     VSS     sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* end of wake, about 20 ns after precharge
XRT3  release done_ramp VSS   sky130_fd_pr__res_high_po w=0.35 l=28
XCT3  done_ramp VSS   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XRR3  done_ramp enb   VSS     VSS     sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI6P  done_b  done_ramp VDD   VDD     sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XI6N  done_b  done_ramp VSS   VSS     sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  ad=0.145 as=0.145 pd=1.58 ps=1.58
XI7P  done    done_b  VDD     VDD     sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XI7N  done    done_b  VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* follow = release and not done
XF1P  follow_m release_b VDD  VDD     sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XF2P  follow  done    follow_m VDD    sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XF1N  follow  release_b VSS   VSS     sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF2N  follow  done    VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wake = EN and not done
XW1P  wake_m  enb     VDD     VDD     sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XW2P  wake_n  done    wake_m  VDD     sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XW1N  wake_n  enb     VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XW2N  wake_n  done    VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XW3P  wake_b  wake_n  VDD     VDD     sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XW3N  wake_b  wake_n  VSS     VSS     sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW4P  wake    wake_b  VDD     VDD     sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
XW4N  wake    wake_b  VSS     VSS     sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Wake-up assists
* ----------------------------------------------------------------------------

* boost bias, about 50 uA taken from the wake signal itself
* Wake_fade falls over about 50 ns, so the boost fades while the reference
* diode can follow. Cut at once, the buffer's tail lifted the reference by
* 60 mV through the input device's gate capacitance.
XWFP  wake_fade wake_b VDD    VDD     sky130_fd_pr__pfet_01v8     w=20   l=0.5  nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
XWFN  wake_fade wake_b VSS    VSS     sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWFC  wake_fade VSS   sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XRWB  wake_fade boost VSS     sky130_fd_pr__res_high_po w=0.5 l=28.6
XWB   boost   boost   VSS     VSS     sky130_fd_pr__nfet_01v8     w=8    l=1    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* IB pull-down
* The mirror gates hold about 13 pF that the bias block's 64 uA alone would
* slew for about 100 ns. This pulls IB down until a mirror copy conducts at
* about half the working density, then stops, so it never overshoots the level
* that the bias block sets.
XHC   ib_sense IB     vdd_sw  vdd_sw  sky130_fd_pr__pfet_01v8_lvt w=9.6  l=1    nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
XHI   ib_sense boost  VSS     VSS     sky130_fd_pr__nfet_01v8     w=1.6  l=1    ad=0.464 as=0.464 pd=3.78 ps=3.78
XHQ   ib_sense enb    VSS     VSS     sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHIP  ib_high ib_sense VDD    VDD     sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XHIN  ib_high ib_sense VSS    VSS     sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5 mA, about 40 mV/ns on the mirror gates
XHD1  IB      ib_high ib_pull VSS     sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XHD2  ib_pull wake    VSS     VSS     sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output devices as diodes, first stage at its working level
XWO1  OUTP    settle  first_p VSS     sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XWO2  OUTN    settle  first_n VSS     sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* common-mode loop at balance
XWC   cmd_s   settle  cmd_r   VSS     sky130_fd_pr__nfet_01v8_lvt w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input divider, 150 ohm and 2.5 mA during the wake only
* The inputs, the mixer's node Y and their share of its 44 pF coupling
* capacitor hold about 85 pF per TIA, which RF alone would charge in 300 ns.
* The switches are large, so the ratio stays within 1% of VCM's over corners.
XWDP  divider_top pre_b VDD   VDD     sky130_fd_pr__pfet_01v8     w=120  l=0.15 nf=12 ad=17.4 as=18.85 pd=126.9 ps=137.5
XWRT  divider_top wake_cm VSS sky130_fd_pr__res_high_po w=8 l=10.9
XWRB  wake_cm divider_bottom VSS sky130_fd_pr__res_high_po w=8 l=3.33
XWDN  divider_bottom precharge VSS VSS     sky130_fd_pr__nfet_01v8     w=60   l=0.15 nf=6 ad=8.7 as=10.15 pd=64.9 ps=75.5
XWI1  INP     precharge wake_cm VSS     sky130_fd_pr__nfet_01v8     w=20   l=0.15 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
XWI2  INN     precharge wake_cm VSS     sky130_fd_pr__nfet_01v8     w=20   l=0.15 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8

* inputs on the outputs across the feedback
XWF1  INP     follow  OUTN    VSS     sky130_fd_pr__nfet_01v8     w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XWF2  INN     follow  OUTP    VSS     sky130_fd_pr__nfet_01v8     w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------

* IB and ctl held at vdd_sw until vdd_sw has risen
* Held at VDD, the diodes on them feed vdd_sw 0.2 uA at ff and 85 C. Let go
* with EN, the mirror gates were lifted 0.4 V above VDD at ss when the supply
* switch closed, which cost the bias block 30 ns of slewing.
XQB   IB      en_hold vdd_sw  VDD     sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQC   ctl     en_hold vdd_sw  VDD     sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* minimum switches, leakage only
XQN   nbias   enb     VSS     VSS     sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQR   nbias_ref enb   VSS     VSS     sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQV   clamp_bias enb  VSS     VSS     sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
* load gate net across both load rows, about 400 um
Cw_nbias   nbias   VSS 80f

.ends tia

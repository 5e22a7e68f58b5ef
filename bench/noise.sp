* ============================================================================
* noise.sp    DSB noise figure at 1 MHz, two-part .noise estimate
* ============================================================================

.include ../spice/lnta.spice
.include ../spice/bias.spice
.include ../spice/rfdac.spice
.include ../spice/tia.spice
.include common/antenna.spice

.param vdd    = 1.8
.param code_i = 32
.param code_q = 32
.param half   = 0
.param rsrc   = 300

Vdd vdd 0 {vdd}

* ============================================================================
* RF part: antenna, LNTA and RF-DAC into the mixer input
* ============================================================================

* The DAC windows are held open, so every array steers its current to X and
* its noise is there all the time; the post script weights it by the 25%
* window. A second copy runs with the DAC off to separate its share.
.include common/codes.spice

Vemfa emfa 0 dc 0 ac 1
xanta emfa rfina antenna
xbiasa vdd 0 vdd iblna ibtia ibtiq ibdaca vcma bias
xlnta vdd 0 vdd rfina xa iblna lnta
xdaca vdd 0 vdd xa ibdaca ci6 ci5 ci4 ci3 ci2 ci1 ci0 cq6 cq5 cq4 cq3 cq2 cq1 cq0 half
+ vdd vdd vdd vdd 0 0 0 0 rfdac
* mixer input stand-in: the coupling capacitor into the switched TIA inputs
Cmixa xa ma 44p
Rmixa ma 0 15
Cw_xa xa 0 60f
Cw_iba iblna 0 60f
Cw_ibda ibdaca 0 60f
xtia_a vdd ibtia tia_load_p
xtqa vdd ibtiq tia_load_p

Vemfb emfb 0 dc 0 ac 1
xantb emfb rfinb antenna
xbiasb vdd 0 vdd iblnb ibtib ibtqb ibdacb vcmb bias
xlntb vdd 0 vdd rfinb xb iblnb lnta
xdacb vdd 0 vdd xb ibdacb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd 0 0 0 0 rfdac
Cmixb xb mb 44p
Rmixb mb 0 15
Cw_xb xb 0 60f
Cw_ibb iblnb 0 60f
Cw_ibdb ibdacb 0 60f
xtib vdd ibtib tia_load_p
xtqb vdd ibtqb tia_load_p

* TIA bias diode stand-in for the copies above
.subckt tia_load_p VDD IB
xd IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9.6 l=1 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
.ends tia_load_p

* ============================================================================
* Baseband part: TIA behind the switched mixer source
* ============================================================================

* Each input sees the mixer's switched source, about 300 ohm at baseband,
* as a resistor to the common-mode node, which the TIA sets.
xbiasc vdd 0 vdd iblnc ibtic ibtqc ibdacc vcmc bias
xtiac vdd 0 vdd inp inn outp outn vcmc ibtic tia
Rsrcp inp mid {rsrc}
Rsrcn inn mid {rsrc}
Cmid mid 0 44p
Iinj 0 inp dc 0 ac 0.5
Iret inn 0 dc 0 ac 0.5
xlnac vdd 0 vdd rfinc xc iblnc lnta
Rloadc xc 0 1meg
Vemfc emfc 0 0
xantc emfc rfinc antenna
xdacc vdd 0 vdd xc ibdacc 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 vdd vdd vdd vdd rfdac
xtqc vdd ibtqc tia_load_p
Cw_inp inp 0 25f
Cw_inn inn 0 25f

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

* Printed per RF frequency: the noise referred to the EMF with and without
* the DAC, and the EMF-to-mixer-current gain; at 1 MHz, the TIA's output
* noise and transimpedance. bench/noise.py combines them.
.control
set num_threads=1
noise v(ma) Vemfa lin 3 914e6 916e6
setplot noise1
let nin_dac_914 = inoise_spectrum[0]
let nin_dac_916 = inoise_spectrum[2]
echo "nin_dac_914 = $&nin_dac_914"
echo "nin_dac_916 = $&nin_dac_916"
noise v(mb) Vemfb lin 3 914e6 916e6
let nin_nodac_914 = noise3.inoise_spectrum[0]
let nin_nodac_916 = noise3.inoise_spectrum[2]
echo "nin_nodac_914 = $&nin_nodac_914"
echo "nin_nodac_916 = $&nin_nodac_916"
ac lin 3 914e6 916e6
let gain_mix_914 = abs(v(ma)[0] / 15)
let gain_mix_916 = abs(v(ma)[2] / 15)
echo "gain_mix_914 = $&gain_mix_914"
echo "gain_mix_916 = $&gain_mix_916"
noise v(outp, outn) Iinj lin 3 0.99e6 1.01e6
let bb_onoise = noise5.onoise_spectrum[1]
echo "bb_onoise = $&bb_onoise"
ac lin 3 0.99e6 1.01e6
let zt_ohm = abs(v(outp)[1] - v(outn)[1])
echo "zt_ohm = $&zt_ohm"
echo "note: NF is a .noise estimate: ngspice has no periodic noise analysis, and the mixer switches' noise and harmonic folding are left out"
rusage all
shell sh $ROOT/bench/cpu_seconds.sh
.endc

.end

rfdac block testbench
* ============================================================================
* rfdac.sp    RF-DAC steps, linearity and axes through the mixer
* ============================================================================

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../../spice/bias.spice
.include ../../spice/lnta.spice
.include ../../spice/lo_gen.spice
.include ../../spice/rfdac.spice
.include ../../spice/mixer.spice
.include ../common/antenna.spice

.param vdd=1.8
.param fc=915e6
.csparam vdd={vdd}
.csparam fc={fc}

Vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* LO2X with tanh-shaped edges of about 40 ps through 50 ohm
Blo2x lo2x_d 0 v = {vdd / 2} * (1 + tanh(5 * sin(2 * pi * 2 * fc * time)))
Rlo2x lo2x_d lo2x 50

* enable from a logic cell, and the antenna with a -20 dBm carrier at 30 degrees
* in the last segment only
Ven en_d 0 {vdd}
Ren en_d en 500
Bemf emf 0 v = 63.246m * sin(2 * pi * fc * time + pi / 6) * u(time - 323.148n)
xant emf rfin antenna

* ----------------------------------------------------------------------------
* RF-DAC and its neighbours
* ----------------------------------------------------------------------------
xbias vdd 0 en ib_lnta ib_tiai ib_tiaq ib_dac vcm bias
xlo   vdd 0 en lo2x lo0 lo90 lo180 lo270 lod0 lod90 lod180 lod270
+ lodb0 lodb90 lodb180 lodb270 lo_gen
xlnta vdd 0 en rfin x ib_lnta lnta
Vdac  x xd 0
Vddac vdd vdd_dac 0
xdac  vdd_dac 0 en xd ib_dac ci6 ci5 ci4 ci3 ci2 ci1 ci0 cq6 cq5 cq4 cq3 cq2 cq1 cq0 half
+ lod0 lod90 lod180 lod270 lodb0 lodb90 lodb180 lodb270 rfdac
xmix  0 x bbip bbin bbqp bbqn lo0 lo90 lo180 lo270 mixer

* The divider starts in the state that its reset leaves.
.ic v(xlo.q1)=0 v(xlo.q2)=0 v(xlo.ff1_stage1)={vdd} v(xlo.ff1_stage2)={vdd}
+ v(xlo.ff2_stage1)=0 v(xlo.ff2_stage2)={vdd}

* TIA reference diodes on the bias lines
Xtia_i ib_tiai ib_tiai vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38.4 l=1 nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9
Xtia_q ib_tiaq ib_tiaq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38.4 l=1 nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9
Cvcm   vcm 0 0.1p

* TIA inputs: the pair gates and the input capacitor, and the closed loop's
* low resistance at baseband to the 0.5 V common mode
Vcm   cm 0 0.5
Vbb1  bbip t1 0
Vbb2  bbin t2 0
Vbb3  bbqp t3 0
Vbb4  bbqn t4 0
Rbb1  t1 cm 20
Rbb2  t2 cm 20
Rbb3  t3 cm 20
Rbb4  t4 cm 20
Cbb1  bbip 0 30p
Cbb2  bbin 0 30p
Cbb3  bbqp 0 30p
Cbb4  bbqn 0 30p
Cbbi  bbip bbin 10p
Cbbq  bbqp bbqn 10p

* wire estimates as at the top level
Cw_x      x      0 60f
Cw_bbip   bbip   0 25f
Cw_bbin   bbin   0 25f
Cw_bbqp   bbqp   0 25f
Cw_bbqn   bbqn   0 25f
Cw_lo0    lo0    0 35f
Cw_lo90   lo90   0 35f
Cw_lo180  lo180  0 35f
Cw_lo270  lo270  0 35f
Cw_lod0   lod0   0 25f
Cw_lod90  lod90  0 25f
Cw_lod180 lod180 0 25f
Cw_lod270 lod270 0 25f
Cw_lodb0   lodb0   0 25f
Cw_lodb90  lodb90  0 25f
Cw_lodb180 lodb180 0 25f
Cw_lodb270 lodb270 0 25f
Cw_ibl    ib_lnta 0 60f
Cw_ibti   ib_tiai 0 60f
Cw_ibtq   ib_tiaq 0 60f
Cw_ibd    ib_dac  0 60f

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------
* Sixteen segments, each averaged over its last 8 LO cycles. Each axis runs
* 6, 2, -2, -6 and then -58, -62, 62, 58 (the order reversed for Q), so only
* two changes a run move the large bits and get 20 ns more to settle. A
* seventeenth segment at code zero carries the -20 dBm carrier, given 30 ns
* for the LNTA to settle. Digital inputs through 500 ohm, the output of a
* small logic cell.
Vci6 ci6_d 0 pwl(0 {0*vdd} 74.743n {0*vdd} 74.843n {1*vdd} 147.716n {1*vdd} 147.816n {0*vdd})
Rci6 ci6_d ci6 500
Vci5 ci5_d 0 pwl(0 {0*vdd} 104.230n {0*vdd} 104.330n {1*vdd} 177.202n {1*vdd} 177.302n {0*vdd})
Rci5 ci5_d ci5 500
Vci4 ci4_d 0 pwl(0 {0*vdd} 104.230n {0*vdd} 104.330n {1*vdd} 177.202n {1*vdd} 177.302n {0*vdd})
Rci4 ci4_d ci4 500
Vci3 ci3_d 0 pwl(0 {0*vdd} 104.230n {0*vdd} 104.330n {1*vdd} 177.202n {1*vdd} 177.302n {0*vdd})
Rci3 ci3_d ci3 500
Vci2 ci2_d 0 pwl(0 {1*vdd} 60.000n {1*vdd} 60.100n {0*vdd} 89.486n {0*vdd} 89.586n {1*vdd} 104.230n {1*vdd} 104.330n {0*vdd} 132.973n {0*vdd} 133.073n {1*vdd} 162.459n {1*vdd} 162.559n {0*vdd})
Rci2 ci2_d ci2 500
Vci1 ci1_d 0 pwl(0 {1*vdd} 177.202n {1*vdd} 177.302n {0*vdd})
Rci1 ci1_d ci1 500
Vci0 ci0_d 0 pwl(0 {0*vdd})
Rci0 ci0_d ci0 500
Vcq6 cq6_d 0 pwl(0 {0*vdd} 220.689n {0*vdd} 220.789n {1*vdd} 293.661n {1*vdd} 293.761n {0*vdd})
Rcq6 cq6_d cq6 500
Vcq5 cq5_d 0 pwl(0 {0*vdd} 177.202n {0*vdd} 177.302n {1*vdd} 250.175n {1*vdd} 250.275n {0*vdd})
Rcq5 cq5_d cq5 500
Vcq4 cq4_d 0 pwl(0 {0*vdd} 177.202n {0*vdd} 177.302n {1*vdd} 250.175n {1*vdd} 250.275n {0*vdd})
Rcq4 cq4_d cq4 500
Vcq3 cq3_d 0 pwl(0 {0*vdd} 177.202n {0*vdd} 177.302n {1*vdd} 250.175n {1*vdd} 250.275n {0*vdd})
Rcq3 cq3_d cq3 500
Vcq2 cq2_d 0 pwl(0 {0*vdd} 205.945n {0*vdd} 206.045n {1*vdd} 235.432n {1*vdd} 235.532n {0*vdd} 250.175n {0*vdd} 250.275n {1*vdd} 278.918n {1*vdd} 279.018n {0*vdd} 308.404n {0*vdd} 308.504n {1*vdd} 323.148n {1*vdd} 323.248n {0*vdd})
Rcq2 cq2_d cq2 500
Vcq1 cq1_d 0 pwl(0 {0*vdd} 177.202n {0*vdd} 177.302n {1*vdd} 323.148n {1*vdd} 323.248n {0*vdd})
Rcq1 cq1_d cq1 500
Vcq0 cq0_d 0 pwl(0 {0*vdd})
Rcq0 cq0_d cq0 500
Vhalf half_d 0 0
Rhalf half_d half 500

* KLU solves the same matrix as the default solver, faster here
.option trtol=20 klu

.control
set num_threads=1
save i(Vbb1) i(Vbb2) i(Vbb3) i(Vbb4) i(Vdac) i(Vddac) v(lo0) v(lo90) v(x)
tran 20p 361.891n 0 20p
rusage all
let di = i(Vbb1) - i(Vbb2)
let dq = i(Vbb3) - i(Vbb4)

* mean differential baseband current at the end of each segment
meas tran ip6_i avg di from=51.257n to=60.000n
meas tran ip6_q avg dq from=51.257n to=60.000n
meas tran ip2_i avg di from=66.000n to=74.743n
meas tran ip2_q avg dq from=66.000n to=74.743n
meas tran im2_i avg di from=80.743n to=89.486n
meas tran im2_q avg dq from=80.743n to=89.486n
meas tran im6_i avg di from=95.486n to=104.230n
meas tran im6_q avg dq from=95.486n to=104.230n
meas tran im58_i avg di from=124.230n to=132.973n
meas tran im58_q avg dq from=124.230n to=132.973n
meas tran im62_i avg di from=138.973n to=147.716n
meas tran im62_q avg dq from=138.973n to=147.716n
meas tran ip62_i avg di from=153.716n to=162.459n
meas tran ip62_q avg dq from=153.716n to=162.459n
meas tran ip58_i avg di from=168.459n to=177.202n
meas tran ip58_q avg dq from=168.459n to=177.202n
meas tran qp58_i avg di from=197.202n to=205.945n
meas tran qp58_q avg dq from=197.202n to=205.945n
meas tran qp62_i avg di from=211.945n to=220.689n
meas tran qp62_q avg dq from=211.945n to=220.689n
meas tran qm62_i avg di from=226.689n to=235.432n
meas tran qm62_q avg dq from=226.689n to=235.432n
meas tran qm58_i avg di from=241.432n to=250.175n
meas tran qm58_q avg dq from=241.432n to=250.175n
meas tran qm6_i avg di from=270.175n to=278.918n
meas tran qm6_q avg dq from=270.175n to=278.918n
meas tran qm2_i avg di from=284.918n to=293.661n
meas tran qm2_q avg dq from=284.918n to=293.661n
meas tran qp2_i avg di from=299.661n to=308.404n
meas tran qp2_q avg dq from=299.661n to=308.404n
meas tran qp6_i avg di from=314.404n to=323.148n
meas tran qp6_q avg dq from=314.404n to=323.148n
meas tran x_level avg v(x) from=51.257n to=60.000n
meas tran carrier_i avg di from=353.148n to=361.891n
meas tran carrier_q avg dq from=353.148n to=361.891n
meas tran idd_small avg i(Vddac) from=51.257n to=60.000n
meas tran idd_large avg i(Vddac) from=153.716n to=162.459n

* Steps per LSB as complex vectors (I output real, Q output imaginary), in uA.
* A positive code drives its output negative, so a step is the output at
* the smaller magnitude less the output at the larger one.
let sip_small = ((ip2_i - ip6_i) + j(ip2_q - ip6_q)) / 4e-6
let sim_small = ((im6_i - im2_i) + j(im6_q - im2_q)) / 4e-6
let sip_large = ((ip58_i - ip62_i) + j(ip58_q - ip62_q)) / 4e-6
let sim_large = ((im62_i - im58_i) + j(im62_q - im58_q)) / 4e-6
let sqp_small = ((qp2_i - qp6_i) + j(qp2_q - qp6_q)) / 4e-6
let sqm_small = ((qm6_i - qm2_i) + j(qm6_q - qm2_q)) / 4e-6
let sqp_large = ((qp58_i - qp62_i) + j(qp58_q - qp62_q)) / 4e-6
let sqm_large = ((qm62_i - qm58_i) + j(qm62_q - qm58_q)) / 4e-6

let step_i_pos_small_ua = mag(sip_small)
let step_i_neg_small_ua = mag(sim_small)
let step_q_pos_small_ua = mag(sqp_small)
let step_q_neg_small_ua = mag(sqm_small)
let step_i_pos_large_ua = mag(sip_large)
let step_i_neg_large_ua = mag(sim_large)
let step_q_pos_large_ua = mag(sqp_large)
let step_q_neg_large_ua = mag(sqm_large)
print step_i_pos_small_ua step_i_neg_small_ua step_q_pos_small_ua step_q_neg_small_ua
print step_i_pos_large_ua step_i_neg_large_ua step_q_pos_large_ua step_q_neg_large_ua

* step at code 60 over the step near code 0
let ratio_i_pos = step_i_pos_large_ua / step_i_pos_small_ua
let ratio_i_neg = step_i_neg_large_ua / step_i_neg_small_ua
let ratio_q_pos = step_q_pos_large_ua / step_q_pos_small_ua
let ratio_q_neg = step_q_neg_large_ua / step_q_neg_small_ua
let ratio = vector(4)
let ratio[0] = ratio_i_pos
let ratio[1] = ratio_i_neg
let ratio[2] = ratio_q_pos
let ratio[3] = ratio_q_neg
let ratio_worst = vecmin(ratio)
if vecmax(ratio) - 1 > 1 - ratio_worst
  let ratio_worst = vecmax(ratio)
end
print ratio_i_pos ratio_i_neg ratio_q_pos ratio_q_neg ratio_worst

* Axis vectors from both polarities. The angle is that of the Q axis from
* the I axis, 90 in quadrature, as the cancel bench reports it.
let axis_i_small = (sip_small + sim_small) / 2
let axis_q_small = (sqp_small + sqm_small) / 2
let axis_i_large = (sip_large + sim_large) / 2
let axis_q_large = (sqp_large + sqm_large) / 2
let axis_skew_small_deg = ph(axis_q_small / axis_i_small) * 180 / pi
let axis_skew_large_deg = ph(axis_q_large / axis_i_large) * 180 / pi
let axis_rotation_deg = ph(axis_i_small) * 180 / pi
print axis_skew_small_deg axis_skew_large_deg axis_rotation_deg

* Zero crossing: the step from +2 to -2 against the steps beside it, taken
* in the same direction as they are (output at -2 less output at +2)
let across_zero_i = ((im2_i - ip2_i) + j(im2_q - ip2_q)) / 4e-6
let across_zero_q = ((qm2_i - qp2_i) + j(qm2_q - qp2_q)) / 4e-6
let zero_error_i_lsb = mag(across_zero_i - axis_i_small) * 4 / mag(axis_i_small)
let zero_error_q_lsb = mag(across_zero_q - axis_q_small) * 4 / mag(axis_q_small)
let zero_step_error_lsb = max(zero_error_i_lsb, zero_error_q_lsb)
let x_level_v = x_level
print zero_error_i_lsb zero_error_q_lsb zero_step_error_lsb x_level_v

* carrier at code zero in LSB of the mean axis, as the cancel bench reports it
let carrier_ua = sqrt(carrier_i^2 + carrier_q^2) * 1e6
let span_lsb = carrier_ua / ((mag(axis_i_small) + mag(axis_q_small)) / 2)
print carrier_ua span_lsb

* RF-DAC supply current at I codes 6 and 62
let idd_dac_small_ua = idd_small * 1e6
let idd_dac_large_ua = idd_large * 1e6
print idd_dac_small_ua idd_dac_large_ua

* Timing of the DAC current at X against the mixer window of its axis, at
* code 62: the lead of the current's fundamental over the window centre.
let half = vdd / 2
meas tran i_rise when v(lo0)=$&half rise=1 td=153.716n
meas tran i_fall when v(lo0)=$&half fall=1 td=$&i_rise
let i_centre = (i_rise + i_fall) / 2
let i_cos = i(Vdac) * cos(2 * pi * fc * (time - i_centre))
let i_sin = i(Vdac) * sin(2 * pi * fc * (time - i_centre))
meas tran i_c avg i_cos from=153.716n to=162.459n
meas tran i_s avg i_sin from=153.716n to=162.459n
meas tran q_rise when v(lo90)=$&half rise=1 td=211.945n
meas tran q_fall when v(lo90)=$&half fall=1 td=$&q_rise
let q_centre = (q_rise + q_fall) / 2
let q_cos = i(Vdac) * cos(2 * pi * fc * (time - q_centre))
let q_sin = i(Vdac) * sin(2 * pi * fc * (time - q_centre))
meas tran q_c avg q_cos from=211.945n to=220.689n
meas tran q_s avg q_sin from=211.945n to=220.689n
* a sinking N array draws current out of X, which is positive in Vdac
let dac_lead_i_ps = -atan(i_s / i_c) / (2 * pi * fc) * 1e12
let dac_lead_q_ps = -atan(q_s / q_c) / (2 * pi * fc) * 1e12
print dac_lead_i_ps dac_lead_q_ps
.endc
.end

* ============================================================================
* system.sp    Whole core calibrating itself with the search logic
* ============================================================================

.include ../spice/kowtap_rx.spice
.include common/antenna.spice

.param vdd      = 1.8
.param fc       = 915e6
.param p_dbm    = -20
.param phase    = 30
.param emf_amp  = {sqrt(0.4 * pow(10, p_dbm / 10))}
.param tclk     = 31.25n
.param tstop    = 1.87u
.csparam vdd = {vdd}
.csparam fc = {fc}
.csparam tclk = {tclk}
.csparam tstop = {tstop}

* ----------------------------------------------------------------------------
* Supply, clocks and antenna
* ----------------------------------------------------------------------------

Vdd vdd 0 {vdd}

* LO2X with tanh-shaped edges of about 40 ps, which cost fewer timepoints than
* a pulse source's breakpoints
Blo2x lo2x_d 0 v = {vdd / 2} * (1 + tanh(5 * sin(2 * pi * {2 * fc} * time)))
Rlo2x lo2x_d lo2x 50

Vemf emf 0 sin(0 {emf_amp} {fc} 0 0 {phase})
xant emf rfin antenna

* CLK of the microcontroller, and EN at t = 0
Vclk clk 0 pulse(0 {vdd} {tclk / 2} 100p 100p {tclk / 2 - 100p} {tclk})
Ven en 0 pwl(0 0 100p {vdd})
Vrst rst_n 0 {vdd}

* ----------------------------------------------------------------------------
* Search logic through d_cosim
* ----------------------------------------------------------------------------

* Vectors are most significant bit first.
* One threshold, so an edge sampled inside a band never reaches the logic as
* an unknown, which Verilog would count as a second edge
.model to_logic adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/system_probe.vvp"]

abr_in [cmp_q cmp_i en rst_n clk] [d_cmpq d_cmpi d_en d_rst d_clk] to_logic
alogic [d_cmpq d_cmpi d_en d_rst d_clk]
+ [d_done d_strobe d_half d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_i6 d_i5 d_i4 d_i3 d_i2 d_i1 d_i0 d_encore] search
abr_out [d_done d_strobe d_half d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_i6 d_i5 d_i4 d_i3 d_i2 d_i1 d_i0 d_encore]
+ [done strobe_d half_d cq6_d cq5_d cq4_d cq3_d cq2_d cq1_d cq0_d ci6_d ci5_d ci4_d ci3_d ci2_d ci1_d ci0_d en_core_d] from_logic

* logic cell drive, 500 ohm
Rencore en_core_d en_core 500
Rstrobe strobe_d strobe 500
Rhalf half_d half 500
Rci6 ci6_d ci6 500
Rci5 ci5_d ci5 500
Rci4 ci4_d ci4 500
Rci3 ci3_d ci3 500
Rci2 ci2_d ci2 500
Rci1 ci1_d ci1 500
Rci0 ci0_d ci0 500
Rcq6 cq6_d cq6 500
Rcq5 cq5_d cq5 500
Rcq4 cq4_d cq4 500
Rcq3 cq3_d cq3 500
Rcq2 cq2_d cq2 500
Rcq1 cq1_d cq1 500
Rcq0 cq0_d cq0 500

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

xcore vdd 0 rfin lo2x en_core ci6 ci5 ci4 ci3 ci2 ci1 ci0 cq6 cq5 cq4 cq3 cq2 cq1 cq0
+ half strobe ioutp ioutn qoutp qoutn cmp_i cmp_q kowtap_rx

* logic input load on the comparator outputs
Ccmpi cmp_i 0 10f
Ccmpq cmp_q 0 10f

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

* KLU solves the same matrix as the default solver, about 30% faster here
.option trtol=20 klu

.control
set num_threads=1
save v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(en) v(done) v(strobe_d)
+ v(ci6_d) v(ci5_d) v(ci4_d) v(ci3_d) v(ci2_d) v(ci1_d) v(ci0_d)
+ v(cq6_d) v(cq5_d) v(cq4_d) v(cq3_d) v(cq2_d) v(cq1_d) v(cq0_d) v(half_d)
* XSPICE lowers trtol to 1 wherever there are 'A' devices, which tripled the
* timepoints of this transient; the analog accuracy is held by the 25 ps step,
* which moves a -20 dBm baseband vector by about 1% against 20 ps
set xtrtol=20
tran 25p $&tstop 0 25p
rusage all
shell sh $ROOT/bench/cpu_seconds.sh

let vi = v(ioutp) - v(ioutn)
let vq = v(qoutp) - v(qoutn)
let sign_i = 1 - 2 * v(ci6_d) / vdd
let sign_q = 1 - 2 * v(cq6_d) / vdd
let mag_i = (32 * v(ci5_d) + 16 * v(ci4_d) + 8 * v(ci3_d) + 4 * v(ci2_d) + 2 * v(ci1_d) + v(ci0_d) + 0.5 * v(half_d)) / vdd
let mag_q = (32 * v(cq5_d) + 16 * v(cq4_d) + 8 * v(cq3_d) + 4 * v(cq2_d) + 2 * v(cq1_d) + v(cq0_d) + 0.5 * v(half_d)) / vdd
let level_i = sign_i * mag_i
let level_q = sign_q * mag_q

meas tran t_en when v(en) = $&vdd/2 rise=1
meas tran t_done when v(done) = $&vdd/2 rise=1
let done_ns = (t_done - t_en) * 1e9
print done_ns

* residual at the found code: settle two cycles, average 16 LO cycles
let settle = 2 * tclk
let window = 16 / fc
let from0 = t_done + settle
let to0 = from0 + window
let mid0 = from0 + window / 2
meas tran res_i avg vi from=$&from0 to=$&to0
meas tran res_q avg vq from=$&from0 to=$&to0
meas tran found_i find level_i at=$&mid0
meas tran found_q find level_q at=$&mid0

* probe codes four LSB towards zero on each axis in turn, three cycles each
let seg = 3 * tclk
let from1 = t_done + seg + settle
let to1 = from1 + window
let mid1 = from1 + window / 2
let from2 = from1 + seg
let to2 = from2 + window
let mid2 = from2 + window / 2
meas tran probe_i_i avg vi from=$&from1 to=$&to1
meas tran probe_i_q avg vq from=$&from1 to=$&to1
meas tran probe_i_level find level_i at=$&mid1
meas tran probe_q_i avg vi from=$&from2 to=$&to2
meas tran probe_q_q avg vq from=$&from2 to=$&to2
meas tran probe_q_level find level_q at=$&mid2

* DAC axis vectors, leakage and cancellation
let axis_i_re = (probe_i_i - res_i) / (probe_i_level - found_i)
let axis_i_im = (probe_i_q - res_q) / (probe_i_level - found_i)
let axis_q_re = (probe_q_i - res_i) / (probe_q_level - found_q)
let axis_q_im = (probe_q_q - res_q) / (probe_q_level - found_q)
let leak_re = res_i - found_i * axis_i_re - found_q * axis_q_re
let leak_im = res_q - found_i * axis_i_im - found_q * axis_q_im
let leak_v = sqrt(leak_re ^ 2 + leak_im ^ 2)
let res_v = sqrt(res_i ^ 2 + res_q ^ 2)
let unit_v = (sqrt(axis_i_re ^ 2 + axis_i_im ^ 2) + sqrt(axis_q_re ^ 2 + axis_q_im ^ 2)) / 2
let span_lsb = leak_v / unit_v
let leak_deg = 180 / pi * cph(leak_re + j(leak_im))
let cancellation_db = 20 * log10(leak_v / res_v)
print found_i found_q span_lsb leak_deg leak_v res_v

* ----------------------------------------------------------------------------
* The search, strobe by strobe
* ----------------------------------------------------------------------------

* What each comparator saw at the rising edge of each strobe, and the code
* under test then. The level at strobe n + 1 is the code after step n.
let half_vdd = vdd / 2
let strobes = 11
let index = 1
while index le strobes
  meas tran t_strobe when v(strobe_d) = $&half_vdd rise=$&index
  meas tran strobe_vi find vi at=$&t_strobe
  meas tran strobe_vq find vq at=$&t_strobe
  meas tran strobe_li find level_i at=$&t_strobe
  meas tran strobe_lq find level_q at=$&t_strobe
  let strobe_ns = (t_strobe - t_en) * 1e9
  let strobe_vi_mv = strobe_vi * 1e3
  let strobe_vq_mv = strobe_vq * 1e3
  echo "strobe $&index at $&strobe_ns ns: vi $&strobe_vi_mv mV, vq $&strobe_vq_mv mV, level ($&strobe_li, $&strobe_lq)"
  if index eq 1
    let first_vi = strobe_vi
    let first_vq = strobe_vq
    let first_ns = strobe_ns
  end
  let index = index + 1
end
print first_ns

* The first strobe, at code zero, must see the carrier's own sign on each
* axis where the carrier is more than two LSB from the other axis
let first_agrees = 1
if abs(leak_re) gt 2 * unit_v
  if first_vi * leak_re lt 0
    let first_agrees = 0
  end
end
if abs(leak_im) gt 2 * unit_v
  if first_vq * leak_im lt 0
    let first_agrees = 0
  end
end
print first_agrees

* waveforms of the search for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata search.txt vi vq level_i level_q v(strobe_d) v(done)

* The extraction holds only if the two probes moved the outputs along two
* distinct axes by no more than a plausible step; otherwise no figure
let axis_i_mag = sqrt(axis_i_re ^ 2 + axis_i_im ^ 2)
let axis_q_mag = sqrt(axis_q_re ^ 2 + axis_q_im ^ 2)
let axis_cross = abs(axis_i_re * axis_q_im - axis_i_im * axis_q_re)
let extraction_ok = 0
if axis_i_mag gt 1e-3
  if axis_q_mag gt 1e-3
    let axis_sine = axis_cross / (axis_i_mag * axis_q_mag)
    print axis_i_mag axis_q_mag axis_sine
    if axis_sine gt 0.7
      if axis_i_mag lt 0.12
        if axis_q_mag lt 0.12
          let extraction_ok = 1
        end
      end
    end
  end
end
if extraction_ok lt 0.5
  echo "note: the probe codes did not move the outputs as two DAC axes would, so no cancellation figure is printed"
else
  if first_agrees lt 0.5
    echo "note: the first strobe saw a sign that the carrier does not have, so the search did not start from a working core and no cancellation figure is printed"
  else
    print cancellation_db
  end
end
.endc

.end

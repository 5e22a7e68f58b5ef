* ============================================================================
* gain.sp    Conversion gain from the antenna EMF to the I output
* ============================================================================

.include ../spice/kowtap_rx.spice
.include common/antenna.spice
.include common/lo_start.spice

.param vdd     = 1.8
.param fc      = 915e6
.param frf     = 916e6
.param p_dbm   = -60
.param emf_amp = {sqrt(0.4 * pow(10, p_dbm / 10))}
.param code_i  = 0
.param code_q  = 0
.param half    = 0
.csparam emf_amp = {emf_amp}

Vdd vdd 0 {vdd}
* LO2X with tanh-shaped edges of about 40 ps, which cost fewer timepoints than
* a pulse source's breakpoints
Blo2x lo2x_d 0 v = {vdd / 2} * (1 + tanh(5 * sin(2 * pi * {2 * fc} * time)))
Rlo2x lo2x_d lo2x 50
Vemf emf 0 sin(0 {emf_amp} {frf} 0 0 0)
xant emf rfin antenna

.include common/codes.spice
Ven en_d 0 {vdd}
Ren en_d en 500

xcore vdd 0 rfin lo2x en ci6 ci5 ci4 ci3 ci2 ci1 ci0 cq6 cq5 cq4 cq3 cq2 cq1 cq0
+ half strobe ioutp ioutn qoutp qoutn cmp_i cmp_q kowtap_rx
Ccmpi cmp_i 0 10f
Ccmpq cmp_q 0 10f

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

* The 1 MHz beat is fitted with a DC term over half its period, after 250 ns
* of settling, because the core costs more than a CPU-second a nanosecond.
* KLU solves the same matrix as the default solver, about 30% faster here
.option trtol=20 klu

.control
set num_threads=1
* The core's operating point with EN high has no solution that Newton or
* source stepping finds in every mismatch sample, so it comes from a
* 400 ns transient with the supplies ramped over the first 100 ns.
optran 1 0 0 100p 400n 100n
save v(ioutp) v(ioutn)
* A 40 ps step read the gain 0.16 dB above a 20 ps step at tt, for 29% less
* CPU time; the cancellation benches keep 25 ps.
tran 40p 750n 0 40p
rusage all
shell sh $ROOT/bench/cpu_seconds.sh
let vi = v(ioutp) - v(ioutn)

* least-squares fit of a + b cos + c sin
let cw = cos(2 * pi * 1e6 * time)
let sw = sin(2 * pi * 1e6 * time)
let ones = cw * 0 + 1
let cc = cw * cw
let ss = sw * sw
let cs = cw * sw
let yc = vi * cw
let ys = vi * sw
meas tran m00 integ ones from=250n to=750n
meas tran m01 integ cw from=250n to=750n
meas tran m02 integ sw from=250n to=750n
meas tran m11 integ cc from=250n to=750n
meas tran m22 integ ss from=250n to=750n
meas tran m12 integ cs from=250n to=750n
meas tran y0 integ vi from=250n to=750n
meas tran y1 integ yc from=250n to=750n
meas tran y2 integ ys from=250n to=750n
let det = m00 * (m11 * m22 - m12 * m12) - m01 * (m01 * m22 - m12 * m02) + m02 * (m01 * m12 - m11 * m02)
let det_c = m00 * (y1 * m22 - m12 * y2) - y0 * (m01 * m22 - m12 * m02) + m02 * (m01 * y2 - y1 * m02)
let det_s = m00 * (m11 * y2 - y1 * m12) - m01 * (m01 * y2 - y1 * m02) + y0 * (m01 * m12 - m11 * m02)
let out_amp = sqrt(det_c ^ 2 + det_s ^ 2) / det
let conv_gain_db = 20 * log10(out_amp / emf_amp)
print out_amp conv_gain_db
.endc

.end

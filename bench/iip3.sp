* ============================================================================
* iip3.sp    In-band IIP3 with the carrier cancelled
* ============================================================================

.include ../spice/kowtap_rx.spice
.include common/antenna.spice
.include common/lo_start.spice

.param vdd      = 1.8
.param fc       = 915e6
.param p_dbm    = -20
.param phase    = 30
.param tone_dbm = -40
.param carrier  = {sqrt(0.4 * pow(10, p_dbm / 10))}
.param tone     = {sqrt(0.4 * pow(10, tone_dbm / 10))}
.param code_i   = 40
.param code_q   = -25
.param half     = 1
.csparam tone_dbm = {tone_dbm}

Vdd vdd 0 {vdd}
* LO2X with tanh-shaped edges of about 40 ps, which cost fewer timepoints than
* a pulse source's breakpoints
Blo2x lo2x_d 0 v = {vdd / 2} * (1 + tanh(5 * sin(2 * pi * {2 * fc} * time)))
Rlo2x lo2x_d lo2x 50

* carrier and the two tones in series behind the 50 ohm source
Vcar emf emf1 sin(0 {carrier} {fc} 0 0 {phase})
Vone emf1 emf2 sin(0 {tone} 917e6 0 0 0)
Vtwo emf2 0 sin(0 {tone} 919e6 0 0 0)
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

* Tones at 917 and 919 MHz land at 2 and 4 MHz, the upper IM3 at 921 MHz at
* 6 MHz. Half a microsecond after settling holds whole periods of all three,
* half the window that tones 1 MHz closer to the carrier would need. The IM3
* is referred to the input with the gain at 4 MHz, a little optimistic for
* the TIA roll-off between 4 and 6 MHz.
* KLU solves the same matrix as the default solver, about 30% faster here
.option trtol=20 klu

.control
set num_threads=1
* The core's operating point with EN high has no solution that Newton or
* source stepping finds in every mismatch sample, so it comes from a
* 400 ns transient with the supplies ramped over the first 100 ns.
optran 1 0 0 100p 400n 100n
save v(ioutp) v(ioutn)
* 40 ps steps, as in the gain bench
tran 40p 750n 0 40p
rusage all
shell sh $ROOT/bench/cpu_seconds.sh
let vi = v(ioutp) - v(ioutn)
let c1 = vi * cos(2 * pi * 2e6 * time)
let s1 = vi * sin(2 * pi * 2e6 * time)
let c3 = vi * cos(2 * pi * 4e6 * time)
let s3 = vi * sin(2 * pi * 4e6 * time)
let c5 = vi * cos(2 * pi * 6e6 * time)
let s5 = vi * sin(2 * pi * 6e6 * time)
meas tran sc1 integ c1 from=250n to=750n
meas tran ss1 integ s1 from=250n to=750n
meas tran sc3 integ c3 from=250n to=750n
meas tran ss3 integ s3 from=250n to=750n
meas tran sc5 integ c5 from=250n to=750n
meas tran ss5 integ s5 from=250n to=750n
let out_2mhz_v = 2 * sqrt(sc1 ^ 2 + ss1 ^ 2) / 500n
let out_4mhz_v = 2 * sqrt(sc3 ^ 2 + ss3 ^ 2) / 500n
let out_6mhz_v = 2 * sqrt(sc5 ^ 2 + ss5 ^ 2) / 500n
let iip3_dbm = tone_dbm + 10 * log10(out_4mhz_v / out_6mhz_v)
print out_2mhz_v out_4mhz_v out_6mhz_v iip3_dbm
echo "note: BSIM4 gives a false IM3 slope near zero drain-source voltage in the mixer switches, so this IIP3 is not a prediction of silicon"
.endc

.end

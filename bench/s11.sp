* ============================================================================
* s11.sp    Input match across the band with the bench match
* ============================================================================

.include ../spice/kowtap_rx.spice
.include common/antenna.spice
.include common/lo_start.spice

.param vdd     = 1.8
.param flo     = 915e6
.param fc      = {flo}
.param p_dbm   = -50
.param emf_amp = {sqrt(0.4 * pow(10, p_dbm / 10))}
.param code_i  = 0
.param code_q  = 0
.param half    = 0

Vdd vdd 0 {vdd}
* LO2X with tanh-shaped edges of about 40 ps, which cost fewer timepoints than
* a pulse source's breakpoints
Blo2x lo2x_d 0 v = {vdd / 2} * (1 + tanh(5 * sin(2 * pi * {2 * flo} * time)))
Rlo2x lo2x_d lo2x 50
Vemf emf 0 sin(0 {emf_amp} {flo + 5e6} 0 0 0)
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

* The test tone sits 5 MHz above the LO. Voltage and current at the antenna
* port are transformed over 200 ns, one period of the offset, which holds
* whole cycles of the tone and of the LO at each of the three frequencies.
* The window starts 60 ns after the LO, six time constants of the Q = 30
* match at 915 MHz.
* KLU solves the same matrix as the default solver, about 30% faster here
.option trtol=20 klu

.control
set num_threads=1
* The core's operating point with EN high has no solution that Newton or
* source stepping finds in every mismatch sample, so it comes from a
* 400 ns transient with the supplies ramped over the first 100 ns.
optran 1 0 0 100p 400n 100n
save v(emf) v(xant.port)
foreach band 860e6 915e6 960e6
  alterparam flo = $band
  reset
  * 40 ps steps, as in the gain bench; S11 needs no baseband accuracy
  tran 40p 260n 0 40p
  let ftest = $band + 5e6
  let vport = v(xant.port)
  let iport = (v(emf) - v(xant.port)) / 50
  let v_cos = vport * cos(2 * pi * ftest * time)
  let v_sin = vport * sin(2 * pi * ftest * time)
  let i_cos = iport * cos(2 * pi * ftest * time)
  let i_sin = iport * sin(2 * pi * ftest * time)
  meas tran vc integ v_cos from=60n to=260n
  meas tran vs integ v_sin from=60n to=260n
  meas tran ic integ i_cos from=60n to=260n
  meas tran is integ i_sin from=60n to=260n
  let denominator = ic ^ 2 + is ^ 2
  let z_re = (vc * ic + vs * is) / denominator
  let z_im = (vc * is - vs * ic) / denominator
  let gamma_sq = ((z_re - 50) ^ 2 + z_im ^ 2) / ((z_re + 50) ^ 2 + z_im ^ 2)
  let s11_band_db = 10 * log10(gamma_sq)
  echo "s11_$band = $&s11_band_db"
  echo "z_re_$band = $&z_re"
  echo "z_im_$band = $&z_im"
end
rusage all
shell sh $ROOT/bench/cpu_seconds.sh
.endc

.end

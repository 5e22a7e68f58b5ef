* ============================================================================
* power.sp    Active supply power at a calibrated code
* ============================================================================

.include ../spice/kowtap_rx.spice
.include common/antenna.spice
.include common/lo_start.spice

.param vdd     = 1.8
.param fc      = 915e6
.param p_dbm   = -20
.param phase   = 30
.param emf_amp = {sqrt(0.4 * pow(10, p_dbm / 10))}
.param code_i  = 40
.param code_q  = -25
.param half    = 1
.csparam fc = {fc}
.csparam vdd = {vdd}

Vdd vdd 0 {vdd}
* LO2X with tanh-shaped edges of about 40 ps, which cost fewer timepoints than
* a pulse source's breakpoints
Blo2x lo2x_d 0 v = {vdd / 2} * (1 + tanh(5 * sin(2 * pi * {2 * fc} * time)))
Rlo2x lo2x_d lo2x 50
Vemf emf 0 sin(0 {emf_amp} {fc} 0 0 {phase})
xant emf rfin antenna

.include common/codes.spice
Ven en_d 0 {vdd}
Ren en_d en 500

xcore vdd 0 rfin lo2x en ci6 ci5 ci4 ci3 ci2 ci1 ci0 cq6 cq5 cq4 cq3 cq2 cq1 cq0
+ half strobe ioutp ioutn qoutp qoutn cmp_i cmp_q kowtap_rx
Ccmpi cmp_i 0 10f
Ccmpq cmp_q 0 10f

* Without strobes the comparators' output latches can sit at their
* metastable point in the operating point and draw tens of uA, which no
* chip does, so they start decided.
.ic v(cmp_i)=0 v(cmp_q)=0

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

* The mean is taken over 64 LO cycles after 200 ns of settling.
* KLU solves the same matrix as the default solver, about 30% faster here
.option trtol=20 klu

.control
set num_threads=1
* The core's operating point with EN high has no solution that Newton or
* source stepping finds in every mismatch sample, so it comes from a
* 400 ns transient with the supplies ramped over the first 100 ns.
optran 1 0 0 100p 400n 100n
save i(vdd) v(ioutp) v(ioutn)
tran 25p 275n 0 25p
rusage all
shell sh $ROOT/bench/cpu_seconds.sh
let window = 64 / fc
let from = 200n
let to = from + window
meas tran idd_avg avg i(vdd) from=$&from to=$&to
let active_mw = -idd_avg * vdd * 1e3
print active_mw
.endc

.end

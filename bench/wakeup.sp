* ============================================================================
* wakeup.sp    Enable to settled bias and TIA outputs, LO running
* ============================================================================

.include ../spice/kowtap_rx.spice
.include common/antenna.spice

.param vdd    = 1.8
.param fc     = 915e6
.param ten    = 20n
.param tstop  = 620n
.param code_i = 0
.param code_q = 0
.param half   = 0
.csparam vdd = {vdd}
.csparam tstop = {tstop}

Vdd vdd 0 {vdd}
* LO2X with tanh-shaped edges of about 40 ps, which cost fewer timepoints than
* a pulse source's breakpoints
Blo2x lo2x_d 0 v = {vdd / 2} * (1 + tanh(5 * sin(2 * pi * {2 * fc} * time)))
Rlo2x lo2x_d lo2x 50
Vemf emf 0 0
xant emf rfin antenna

.include common/codes.spice

Ven en_d 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})
Ren en_d en 500

xcore vdd 0 rfin lo2x en ci6 ci5 ci4 ci3 ci2 ci1 ci0 cq6 cq5 cq4 cq3 cq2 cq1 cq0
+ half strobe ioutp ioutn qoutp qoutn cmp_i cmp_q kowtap_rx
Ccmpi cmp_i 0 10f
Ccmpq cmp_q 0 10f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The lines are written out over the wake-up from power-down and judged by
* the post script bench/wakeup.py. The run is long enough for every line to
* be flat over its last 100 ns.
.option trtol=20 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(ioutp) v(ioutn) v(qoutp) v(qoutn)
+ v(xcore.vcm) v(xcore.x) v(xcore.ib_lnta) v(xcore.ib_dac) v(xcore.ib_tiai) v(xcore.ib_tiaq)
+ v(xcore.xbias.nb) v(xcore.xbias.pb) v(xcore.xbias.dac_gate) v(xcore.xbias.tia_gate)
+ v(xcore.xlnta.amp) v(xcore.xlnta.tail_bias) v(xcore.xlnta.gn) v(xcore.xlnta.gp)
+ v(xcore.xdac.vbp) v(xcore.xdac.dump)
+ v(xcore.xtiai.nbias) v(xcore.xtiai.nbias_ref) v(xcore.xtiai.ctl) v(xcore.xtiai.tail) v(xcore.xtiai.cmtail)
+ v(xcore.xtiaq.nbias) v(xcore.xtiaq.nbias_ref) v(xcore.xtiaq.ctl) v(xcore.xtiaq.tail) v(xcore.xtiaq.cmtail)
+ v(xcore.bbip) v(xcore.bbin) v(xcore.bbqp) v(xcore.bbqn) v(xcore.xmix.y)

* 25 ps steps, as in the system bench. At 40 ps the step's truncation error
* made the TIA outputs wander by 3.6 mV over 100 ns at ff, which the post
* script reads as a line still moving.
tran 25p $&tstop 0 25p
rusage all
shell sh $ROOT/bench/cpu_seconds.sh
wrdata wake_tran.txt v(en) v(ioutp) v(ioutn) v(qoutp) v(qoutn)
+ v(xcore.vcm) v(xcore.x) v(xcore.ib_lnta) v(xcore.ib_dac) v(xcore.ib_tiai) v(xcore.ib_tiaq)
+ v(xcore.xbias.nb) v(xcore.xbias.pb) v(xcore.xbias.dac_gate) v(xcore.xbias.tia_gate)
+ v(xcore.xlnta.amp) v(xcore.xlnta.tail_bias) v(xcore.xlnta.gn) v(xcore.xlnta.gp)
+ v(xcore.xdac.vbp) v(xcore.xdac.dump)
+ v(xcore.xtiai.nbias) v(xcore.xtiai.nbias_ref) v(xcore.xtiai.ctl) v(xcore.xtiai.tail) v(xcore.xtiai.cmtail)
+ v(xcore.xtiaq.nbias) v(xcore.xtiaq.nbias_ref) v(xcore.xtiaq.ctl) v(xcore.xtiaq.tail) v(xcore.xtiaq.cmtail)
+ v(xcore.bbip) v(xcore.bbin) v(xcore.bbqp) v(xcore.bbqn) v(xcore.xmix.y)
.endc

.end

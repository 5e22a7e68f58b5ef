* ============================================================================
* oppoint.sp    DC levels and overdrives of the RF path, from a transient
* ============================================================================

.include ../spice/kowtap_rx.spice
.include common/antenna.spice
.include common/lo_start.spice

.param vdd    = 1.8
.param fc     = 915e6
.param code_i = 0
.param code_q = 0
.param half   = 0
.csparam fc = {fc}
.csparam vdd = {vdd}

Vdd vdd 0 {vdd}
* LO2X with tanh-shaped edges of about 40 ps, which cost fewer timepoints than
* a pulse source's breakpoints
Blo2x lo2x_d 0 v = {vdd / 2} * (1 + tanh(5 * sin(2 * pi * {2 * fc} * time)))
Rlo2x lo2x_d lo2x 50
Vemf emf 0 0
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

* Levels are means over 64 LO cycles after 200 ns. A switch's overdrive is
* its largest gate-source voltage less threshold over the window, which it
* reaches while its phase is high.
* KLU solves the same matrix as the default solver, about 30% faster here
.option trtol=20 klu

.control
set num_threads=1
* The core's operating point with EN high has no solution that Newton or
* source stepping finds in every mismatch sample, so it comes from a
* 400 ns transient with the supplies ramped over the first 100 ns.
optran 1 0 0 100p 400n 100n
save v(rfin) v(xcore.x) v(xcore.xmix.y) v(xcore.bbip) v(xcore.bbin) v(xcore.bbqp) v(xcore.bbqn)
+ v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(xcore.xlnta.gn) v(xcore.xlnta.gp)
+ v(xcore.lo0) v(xcore.lo90) v(xcore.lo180) v(xcore.lo270)
+ @m.xcore.xlnta.xmn.msky130_fd_pr__nfet_01v8[vth] @m.xcore.xlnta.xmp.msky130_fd_pr__pfet_01v8[vth]
+ @m.xcore.xlnta.xmn.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xlnta.xmp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xcore.xmix.xm_i_pos.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xcore.xmix.xm_q_pos.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xcore.xmix.xm_i_neg.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xcore.xmix.xm_q_neg.msky130_fd_pr__nfet_01v8_lvt[vth]
tran 20p 270n 0 20p
rusage all
shell sh $ROOT/bench/cpu_seconds.sh
let from = 200n
let to = from + 64 / fc
meas tran rfin_v avg v(rfin) from=$&from to=$&to
meas tran x_v avg v(xcore.x) from=$&from to=$&to
meas tran y_v avg v(xcore.xmix.y) from=$&from to=$&to
meas tran bbip_v avg v(xcore.bbip) from=$&from to=$&to
meas tran bbin_v avg v(xcore.bbin) from=$&from to=$&to
meas tran bbqp_v avg v(xcore.bbqp) from=$&from to=$&to
meas tran bbqn_v avg v(xcore.bbqn) from=$&from to=$&to
meas tran ioutp_v avg v(ioutp) from=$&from to=$&to
meas tran ioutn_v avg v(ioutn) from=$&from to=$&to
meas tran qoutp_v avg v(qoutp) from=$&from to=$&to
meas tran qoutn_v avg v(qoutn) from=$&from to=$&to
let lnta_n_ov = v(xcore.xlnta.gn) - @m.xcore.xlnta.xmn.msky130_fd_pr__nfet_01v8[vth]
let lnta_p_ov = vdd - v(xcore.xlnta.gp) - abs(@m.xcore.xlnta.xmp.msky130_fd_pr__pfet_01v8[vth])
* saturation margin: drain-source voltage less vdsat, X being both drains
let lnta_n_sat = v(xcore.x) - @m.xcore.xlnta.xmn.msky130_fd_pr__nfet_01v8[vdsat]
let lnta_p_sat = vdd - v(xcore.x) - abs(@m.xcore.xlnta.xmp.msky130_fd_pr__pfet_01v8[vdsat])
let switch_i_ov = v(xcore.lo0) - v(xcore.bbip) - @m.xcore.xmix.xm_i_pos.msky130_fd_pr__nfet_01v8_lvt[vth]
let switch_q_ov = v(xcore.lo90) - v(xcore.bbqp) - @m.xcore.xmix.xm_q_pos.msky130_fd_pr__nfet_01v8_lvt[vth]
let switch_ib_ov = v(xcore.lo180) - v(xcore.bbin) - @m.xcore.xmix.xm_i_neg.msky130_fd_pr__nfet_01v8_lvt[vth]
let switch_qb_ov = v(xcore.lo270) - v(xcore.bbqn) - @m.xcore.xmix.xm_q_neg.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran lnta_n_ov_v avg lnta_n_ov from=$&from to=$&to
meas tran lnta_p_ov_v avg lnta_p_ov from=$&from to=$&to
meas tran lnta_n_sat_v avg lnta_n_sat from=$&from to=$&to
meas tran lnta_p_sat_v avg lnta_p_sat from=$&from to=$&to
meas tran switch_i_ov_v max switch_i_ov from=$&from to=$&to
meas tran switch_q_ov_v max switch_q_ov from=$&from to=$&to
meas tran switch_ib_ov_v max switch_ib_ov from=$&from to=$&to
meas tran switch_qb_ov_v max switch_qb_ov from=$&from to=$&to
.endc

.end

* ============================================================================
* stability.sp    Loop gains of the LNTA and TIA loops
* ============================================================================

.include ../spice/lnta.spice
.include ../spice/bias.spice
.include ../spice/tia.spice
.include ../spice/comparator.spice
.include common/antenna.spice

.param vdd=1.8

* ============================================================================
* LNTA with the bench match and the mixer load
* ============================================================================

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

Vdd   vdd   0     {vdd}
Ven   en_s  0     {vdd}
Ren   en_s  en    100

Vemf  emf   0     0
Xant  emf   rfin  antenna
Xlna  vdd   0     en rfin x ib lnta
Vml   ibb   ib    0
Xbia  vdd   0     en ibb ti tq dac vcm bias

* mixer stand-in: 40 pF coupling into 25 ohm, plus RF-DAC output capacitance
Cmx   x     m     40p
Rmx   m     0     25
Cdac  x     0     0.4p

* top-level wire estimates
Cw_x  x     0     60f
Cw_b  ib    0     60f

* bias loads, stand-ins for the TIA and RF-DAC diodes
Xti   ti    ti    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtq   tq    tq    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdd   dac   dac   0     0    sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cvc   vcm   0     0.1p

* ----------------------------------------------------------------------------
* Loop probes
* ----------------------------------------------------------------------------

* Each loop is cut at one of its poly resistors. A series test voltage V in a
* branch of resistance R equals a current V/R across it, so the voltage
* injection is a current source across the resistor and the current injection
* a source into its driving end (Middlebrook's double injection).
Ivx   xlna.amp  xlna.gp   dc 0 ac 0
Iix   0         xlna.amp  dc 0 ac 0
Ivf   xlna.fb   rfin      dc 0 ac 0
Iif   0         xlna.fb   dc 0 ac 0


* ============================================================================
* TIA with the mixer's switched source and the comparator load
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias stand-ins
* ----------------------------------------------------------------------------

Vten ten_src 0 {vdd}
Rten ten_src ten 100

* bias block stand-in, VCM carries the common-mode test signal
Rib  tib   0 13.4k
Rvc1 vdd  tvcm_div 130k
Rvc2 tvcm_div 0    50k
Vvct tvcm  tvcm_div dc 0 ac 0

* ----------------------------------------------------------------------------
* Device under test with mixer stand-in and comparator load
* ----------------------------------------------------------------------------

Rsp  inp mid 300
Rsn  inn mid 300
Cmid mid 0   1p
Csp  inp 0   2p
Csn  inn 0   2p

Xdut vdd 0 ten inp inn outp outn tvcm tib tia
Xcmp vdd 0 outp outn 0 cmp comparator
Ccmp cmp 0 10f

* test currents, differential at the inputs and at the outputs
Iinp 0    inp  dc 0 ac 0
Iinn inn  0    dc 0 ac 0
Iotp 0    outp dc 0 ac 0
Iotn outn 0    dc 0 ac 0

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

* RF and CF close the differential loop inside the cell, so no probe can be
* inserted. The loop gain comes from two injections at the ports instead:
* A = vod/vid with current into the inputs, B = vid/vod with current into the
* outputs, T = -A*B. The zeros of 1+T are exactly the closed-loop poles.
* The common-mode loop is read at the error amplifier, whose VCM gate is the
* twin of its sense gate: T = v(cms)/(v(tvcm)-v(cms)) with a signal on VCM.
* This loop starts near -180 degrees, because the tail's output conductance
* closes a positive inner loop through RF and the input common mode, so the
* margin is the distance from -180 degrees at unity gain and cmfb_loop_dc_db
* is the low-frequency gain margin.


.control
set num_threads=1

save i(vml) v(xlna.amp) v(xlna.gp) v(xlna.fb) v(rfin)

* The beta multiplier also has a zero-current operating point, so the bias
* current is printed to show which one op found.
op
let lnta_ib_ua = i(vml)*1e6
print lnta_ib_ua
* each kit poly resistor is a head and a body in series
let rx = @r.xlna.xrbp.rbody[r] + @r.xlna.xrbp.rhead[r]
let rf = @r.xlna.xrf.rbody[r] + @r.xlna.xrf.rhead[r]

* ----------------------------------------------------------------------------
* X loop, cut at the PMOS gate resistor
* ----------------------------------------------------------------------------

alter ivx acmag = 1/rx
ac dec 40 10e3 10e9
let tv = -v(xlna.amp)/(v(xlna.amp) + 1)

alter ivx acmag = 0
alter iix acmag = 1
ac dec 40 10e3 10e9
let ib = (v(xlna.amp) - v(xlna.gp))/op1.rx
let ti = -(ib - 1)/ib
let tx = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tx_db = db(tx)
let tx_deg = 180/pi*cph(tx)
meas ac lnta_x_dc_db   find tx_db at=10e3
meas ac lnta_x_ugf_hz  when tx_db=0
meas ac lnta_x_ph_deg  find tx_deg when tx_db=0
let lnta_x_pm_deg = 180 + lnta_x_ph_deg
let lnta_x_ugf_mhz = lnta_x_ugf_hz/1e6
print lnta_x_pm_deg lnta_x_ugf_mhz

* ----------------------------------------------------------------------------
* Shunt feedback loop, cut at the feedback resistor
* ----------------------------------------------------------------------------

alter iix acmag = 0
alter ivf acmag = 1/op1.rf
ac dec 40 10e3 10e9
let tv = -v(xlna.fb)/(v(xlna.fb) + 1)

alter ivf acmag = 0
alter iif acmag = 1
ac dec 40 10e3 10e9
let ib = (v(xlna.fb) - v(rfin))/op1.rf
let ti = -(ib - 1)/ib
let tf = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tf_db = db(tf)
let tf_deg = 180/pi*cph(tf)
meas ac lnta_fb_peak_db max tf_db

* A loop gain that stays below 0 dB has no unity crossing and no phase limit,
* so its margin is printed as 180.
if lnta_fb_peak_db < 0
  let lnta_fb_pm_deg = 180
else
  meas ac lnta_fb_ph_deg find tf_deg when tf_db=0 cross=last
  let lnta_fb_pm_deg = 180 + lnta_fb_ph_deg
end
print lnta_fb_pm_deg

let lnta_pm_deg = ac2.lnta_x_pm_deg
if lnta_fb_pm_deg < ac2.lnta_x_pm_deg
  let lnta_pm_deg = lnta_fb_pm_deg
end
print lnta_pm_deg

* ============================================================================
* TIA loops
* ============================================================================

save v(inp) v(inn) v(outp) v(outn) v(tvcm) v(xdut.cms)

* differential loop
alter @iinp[acmag]=0.5
alter @iinn[acmag]=0.5
ac dec 40 1e5 3e9
let gain_forward = (v(outp)-v(outn))/(v(inp)-v(inn))

alter @iinp[acmag]=0
alter @iinn[acmag]=0
alter @iotp[acmag]=0.5
alter @iotn[acmag]=0.5
ac dec 40 1e5 3e9
let feedback = (v(inp)-v(inn))/(v(outp)-v(outn))
let loop = -ac5.gain_forward*feedback
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac tia_fc_hz when loop_db=0
meas ac tia_phase find loop_deg when loop_db=0
let tia_pm_deg = 180 + tia_phase
let tia_fc_mhz = tia_fc_hz/1e6
print tia_pm_deg tia_fc_mhz
meas ac tia_loop_1m_db find loop_db at=1e6

* common-mode loop
alter @iotp[acmag]=0
alter @iotn[acmag]=0
alter @vvct[acmag]=1
ac dec 40 1e4 3e9
let cm_loop = v(xdut.cms)/(v(tvcm)-v(xdut.cms))
let cm_db = db(cm_loop)
let cm_deg = 180/pi*cph(cm_loop)
meas ac cmfb_fc_hz when cm_db=0
meas ac cmfb_phase find cm_deg when cm_db=0
* The phase is wrapped into -180..180 first, so a loop whose phase starts just
* past -180 degrees and unwraps to +180 still reads its true margin.
let cmfb_wrapped = cmfb_phase - 360 * floor((cmfb_phase + 180) / 360)
let cmfb_pm_deg = 180 - abs(cmfb_wrapped)
let cmfb_fc_mhz = cmfb_fc_hz/1e6
print cmfb_pm_deg cmfb_fc_mhz
meas ac cmfb_loop_dc_db find cm_db at=1e4
rusage all
shell sh $ROOT/bench/cpu_seconds.sh
.endc
.end

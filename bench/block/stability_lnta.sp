* ============================================================================
* stability_lnta.sp    LNTA feedback and X loop gains
* ============================================================================

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../../spice/lnta.spice
.include ../../spice/bias.spice
.include ../common/antenna.spice

.param vdd=1.8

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

* bias loads, stand-ins for the TIA and RF-DAC reference diodes
Xti   ti    ti    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=38.4 l=1 nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9
Xtq   tq    tq    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=38.4 l=1 nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9
Xdd   dac   dac   0     0    sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.17 as=2.17 pd=15.9 ps=15.9
Cvc   vcm   0     0.35p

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
.endc

.end

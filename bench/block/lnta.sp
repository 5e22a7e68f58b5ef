* ============================================================================
* lnta.sp    LNTA gain, match, compression and bias point
* ============================================================================

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../../spice/lnta.spice
.include ../../spice/bias.spice
.include ../common/antenna.spice

.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------

Vdd   vdd   0     {vdd}
Ven   en_s  0     {vdd}
Ren   en_s  en    100

* ----------------------------------------------------------------------------
* Small-signal path (AC), -40 dBm tone in transient
* ----------------------------------------------------------------------------

* 6.32 mV peak EMF is -40 dBm available from 50 ohm
Vemf1 emf1  0     dc 0 ac 1 sin(0 6.3246m 915e6)
Xant1 emf1  rfin1 antenna
Vrf1  rfin1 in1   0
Vsup1 vdd   vdd1  0
Xlna1 vdd1  0     en in1 x1 ib1 lnta
Vib1  ib1b  ib1   0
Xbia1 vdd   0     en ib1b ti1 tq1 dac1 vcm1 bias

* mixer stand-in: 40 pF coupling into 25 ohm, plus RF-DAC output capacitance
Cmx1  x1    m1    40p
Vld1  m1    r1    0
Rmx1  r1    0     25
Cdac1 x1    0     0.4p

* top-level wire estimates
Cw_x1 x1    0     60f
Cw_b1 ib1   0     60f

* bias loads, stand-ins for the TIA and RF-DAC reference diodes
Xti1  ti1   ti1   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=38.4 l=1 nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9
Xtq1  tq1   tq1   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=38.4 l=1 nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9
Xdd1  dac1  dac1  0     0    sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.17 as=2.17 pd=15.9 ps=15.9
Cvc1  vcm1  0     0.35p

* ----------------------------------------------------------------------------
* Large-signal copy, -20 dBm tone
* ----------------------------------------------------------------------------

Vemf2 emf2  0     dc 0 sin(0 63.246m 915e6)
Xant2 emf2  rfin2 antenna
Xlna2 vdd   0     en rfin2 x2 ib2 lnta
Xbia2 vdd   0     en ib2 ti2 tq2 dac2 vcm2 bias

Cmx2  x2    m2    40p
Vld2  m2    r2    0
Rmx2  r2    0     25
Cdac2 x2    0     0.4p
Cw_x2 x2    0     60f
Cw_b2 ib2   0     60f

Xti2  ti2   ti2   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=38.4 l=1 nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9
Xtq2  tq2   tq2   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=38.4 l=1 nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9
Xdd2  dac2  dac2  0     0    sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.17 as=2.17 pd=15.9 ps=15.9
Cvc2  vcm2  0     0.35p

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Match and effective transconductance
* ----------------------------------------------------------------------------

save v(rfin1) i(vrf1) i(vld1) v(xant1.port) v(emf1)
ac lin 21 860e6 960e6
let yin    = i(vrf1)/v(rfin1)
let rin    = 1/real(yin)
let gme    = abs(i(vld1)/v(rfin1))
let s11    = db(2*v(xant1.port)/v(emf1) - 1)
meas ac rin_ohm   find rin at=915e6
meas ac gme_s     find gme at=915e6
meas ac s11_db    max s11
let gm_eff_ms = gme_s*1000
print gm_eff_ms

* ----------------------------------------------------------------------------
* Compression and operating point
* ----------------------------------------------------------------------------

* 20 cycles of 915 MHz end the run, the loops having settled from the op
save i(vld1) i(vld2) i(vsup1) i(vib1) v(vdd) v(x1) v(xlna1.gn) v(xlna1.gp)
save @m.xlna1.xmn.msky130_fd_pr__nfet_01v8[vth] @m.xlna1.xmp.msky130_fd_pr__pfet_01v8[vth]
tran 10p 80n 0 10p
meas tran idd_a     avg i(vsup1)     from=58.14n to=80n
meas tran x_dc_v    avg v(x1)        from=58.14n to=80n
meas tran vgn_v     avg v(xlna1.gn)  from=58.14n to=80n
meas tran vgp_v     avg v(xlna1.gp)  from=58.14n to=80n
meas tran ib_a      avg i(vib1)      from=58.14n to=80n
meas tran vdd_v     avg v(vdd)       from=58.14n to=80n
meas tran vthn_v    avg @m.xlna1.xmn.msky130_fd_pr__nfet_01v8[vth] from=58.14n to=80n
meas tran vthp_v    avg @m.xlna1.xmp.msky130_fd_pr__pfet_01v8[vth] from=58.14n to=80n

let idd_ma  = idd_a*1000
let vov_n_v = vgn_v - vthn_v
let vov_p_v = vdd_v - vgp_v - abs(vthp_v)
let ib_lnta_ua = ib_a*1e6
print idd_ma vov_n_v vov_p_v ib_lnta_ua

linearize i(vld1) i(vld2)
let w     = 2*pi*915e6
let win   = time ge (80n - 20/915e6)
let share = mean(win)
let a1    = 2*sqrt((mean(win*i(vld1)*cos(w*time))/share)^2 + (mean(win*i(vld1)*sin(w*time))/share)^2)
let a2    = 2*sqrt((mean(win*i(vld2)*cos(w*time))/share)^2 + (mean(win*i(vld2)*sin(w*time))/share)^2)
let comp_db = db(a1/6.3246e-3) - db(a2/63.246e-3)
print comp_db
.endc

.end

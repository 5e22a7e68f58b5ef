* ============================================================================
* startup.sp    bias start after a 10 us supply ramp
* ============================================================================

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../spice/bias.spice
.include ../spice/lnta.spice
.include common/antenna.spice

.param vdd=1.8

* ----------------------------------------------------------------------------
* Ramped copy: supply rises over 10 us with EN tied to it
* ----------------------------------------------------------------------------

Vdda  vdda  0     pwl(0 0 10u {vdd})
Rena  vdda  ena   100

Xbia  vdda  0     ena ila tia tqa daca vcma bias
Vmla  ila   iba   0
Vema  ema   0     0
Xana  ema   rfa   antenna
Xlna  vdda  0     ena rfa xa iba lnta
* mixer stand-in: 40 pF coupling into 25 ohm, plus RF-DAC output capacitance
Cmxa  xa    ma    40p
Rmxa  ma    0     25
Cdca  xa    0     0.4p

* top-level wire estimates
Cw_xa xa    0     60f
Cw_la iba   0     60f
Cw_ia tia   0     60f
Cw_qa tqa   0     60f
Cw_da daca  0     60f
Cw_va vcma  0     80f

* TIA and RF-DAC reference diode stand-ins, TIA common-mode gates
Vmia  tia1  tia   0
Xtia  tia1  tia1  vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=38.4 l=1 nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9
Vmqa  tqa1  tqa   0
Xtqa  tqa1  tqa1  vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=38.4 l=1 nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9
Vmda  daca  dca1  0
Xdda  dca1  dca1  0     0    sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.17 as=2.17 pd=15.9 ps=15.9
Cvca  vcma  0     0.35p

* ----------------------------------------------------------------------------
* Reference copy: steady supply, EN rises as the ramp ends
* ----------------------------------------------------------------------------

Vddb  vddb  0     {vdd}
Venb  enb_s 0     pwl(0 0 10u 0 10.0001u {vdd})
Renb  enb_s enb   100

Xbib  vddb  0     enb ilb tib tqb dacb vcmb bias
Vmlb  ilb   ibb   0
Vemb  emb   0     0
Xanb  emb   rfb   antenna
Xlnb  vddb  0     enb rfb xb ibb lnta
Cmxb  xb    mb    40p
Rmxb  mb    0     25
Cdcb  xb    0     0.4p
Cw_xb xb    0     60f
Cw_lb ibb   0     60f
Cw_ib tib   0     60f
Cw_qb tqb   0     60f
Cw_db dacb  0     60f
Cw_vb vcmb  0     80f

Vmib  tib1  tib   0
Xtib  tib1  tib1  vddb  vddb sky130_fd_pr__pfet_01v8_lvt w=38.4 l=1 nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9
Vmqb  tqb1  tqb   0
Xtqb  tqb1  tqb1  vddb  vddb sky130_fd_pr__pfet_01v8_lvt w=38.4 l=1 nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9
Vmdb  dacb  dcb1  0
Xddb  dcb1  dcb1  0     0    sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.17 as=2.17 pd=15.9 ps=15.9
Cvcb  vcmb  0     0.35p

.control
set num_threads=1

* Output currents are read through 0 V sources, which drift by a few percent
* for hundreds of ns at the default reltol.
option reltol=1e-5

save i(vmla) i(vmia) i(vmqa) i(vmda) v(vcma) v(xa)
save i(vmlb) i(vmib) i(vmqb) i(vmdb) v(vcmb) v(xb)
tran 1n 10.8u 0 2n

* ----------------------------------------------------------------------------
* Settled values of the reference copy
* ----------------------------------------------------------------------------

meas tran il  avg i(vmlb) from=10.6u to=10.8u
meas tran iti avg i(vmib) from=10.6u to=10.8u
meas tran itq avg i(vmqb) from=10.6u to=10.8u
meas tran id  avg i(vmdb) from=10.6u to=10.8u
meas tran vc  avg v(vcmb) from=10.6u to=10.8u
meas tran xf  avg v(xb)   from=10.6u to=10.8u

* ----------------------------------------------------------------------------
* Ramped copy against them
* ----------------------------------------------------------------------------

* last time any output leaves its 2% band
let ea = abs(i(vmla)/il - 1)
let eb = abs(i(vmia)/iti - 1)
let ec = abs(i(vmqa)/itq - 1)
let ed = abs(i(vmda)/id - 1)
let ee = abs(v(vcma)/vc - 1)
meas tran ta when ea=0.02 cross=last
meas tran tb when eb=0.02 cross=last
meas tran tc when ec=0.02 cross=last
meas tran td when ed=0.02 cross=last
meas tran te when ee=0.02 cross=last
let tlast = ta
if tb > tlast
  let tlast = tb
end
if tc > tlast
  let tlast = tc
end
if td > tlast
  let tlast = td
end
if te > tlast
  let tlast = te
end
* outputs already inside the band when the ramp ends count as 0 ns
let start_ns = (tlast - 10u)*1e9
if start_ns < 0
  let start_ns = 0
end
print start_ns

* the same measure on the reference copy, from its EN edge
let fa = abs(i(vmlb)/il - 1)
let fb = abs(i(vmib)/iti - 1)
let fc = abs(i(vmqb)/itq - 1)
let fd = abs(i(vmdb)/id - 1)
let fe = abs(v(vcmb)/vc - 1)
meas tran ua when fa=0.02 cross=last
meas tran ub when fb=0.02 cross=last
meas tran uc when fc=0.02 cross=last
meas tran ud when fd=0.02 cross=last
meas tran ue when fe=0.02 cross=last
let ulast = ua
if ub > ulast
  let ulast = ub
end
if uc > ulast
  let ulast = uc
end
if ud > ulast
  let ulast = ud
end
if ue > ulast
  let ulast = ue
end
let normal_start_ns = (ulast - 10u)*1e9
print normal_start_ns

* LNTA output after the ramp, within 10 mV of the reference level
let ex = abs(v(xa) - xf)
meas tran tx when ex=0.01 cross=last
let start_x_ns = (tx - 10u)*1e9
if start_x_ns < 0
  let start_x_ns = 0
end
print start_x_ns
rusage all
shell sh $ROOT/bench/cpu_seconds.sh
.endc

.end

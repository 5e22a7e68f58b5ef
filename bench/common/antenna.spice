* ============================================================================
* antenna.spice    antenna port, coil and L-match
* ============================================================================

.subckt antenna EMF RFIN

Rsrc    EMF   port   50

* 9.6 nH coil, Q = 30 at 915 MHz
Lcoil   port  coil   9.6n
Rcoil   coil  RFIN   1.84

* with the LNTA's 0.73 pF, steps 50 ohm up to its 110 ohm
Cmatch  RFIN  0      1.09p

.ends antenna

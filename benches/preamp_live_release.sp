* preamp_live_release : stage 1 released during a live 2.25 MHz input
* ------------------------------------------------------------------
* Eight copies of the stage release az at eight phases of a 30 mV
* differential tone that stops at a zero crossing after 8 periods.

.param vcm=0.6 amp=30m freq=2.25meg

* ==================================================================
* Supplies and bias
* ==================================================================
vsup  vdd   0     {vdd}
iref  vdd   ibias 1u
xbias vdd   0     ibias vbp ec_bias

* ==================================================================
* Tone and staggered releases
* ==================================================================
bsig  sig   0    v=(time < 8/freq) ? amp*sin(2*pi*freq*time) : 0
binp  inp   0    v={vcm}+0.5*v(sig)
binn  inn   0    v={vcm}-0.5*v(sig)
vaz0  az0  0    pwl(0 {vdd} 2.0000e-06 {vdd} 2.0100e-06 0)
vaz1  az1  0    pwl(0 {vdd} 2.0556e-06 {vdd} 2.0656e-06 0)
vaz2  az2  0    pwl(0 {vdd} 2.1111e-06 {vdd} 2.1211e-06 0)
vaz3  az3  0    pwl(0 {vdd} 2.1667e-06 {vdd} 2.1767e-06 0)
vaz4  az4  0    pwl(0 {vdd} 2.2222e-06 {vdd} 2.2322e-06 0)
vaz5  az5  0    pwl(0 {vdd} 2.2778e-06 {vdd} 2.2878e-06 0)
vaz6  az6  0    pwl(0 {vdd} 2.3333e-06 {vdd} 2.3433e-06 0)
vaz7  az7  0    pwl(0 {vdd} 2.3889e-06 {vdd} 2.3989e-06 0)

xdut0 vdd 0 inp inn az0 vbp gp0 gn0 outp0 outn0 ec_preamp
xdut1 vdd 0 inp inn az1 vbp gp1 gn1 outp1 outn1 ec_preamp
xdut2 vdd 0 inp inn az2 vbp gp2 gn2 outp2 outn2 ec_preamp
xdut3 vdd 0 inp inn az3 vbp gp3 gn3 outp3 outn3 ec_preamp
xdut4 vdd 0 inp inn az4 vbp gp4 gn4 outp4 outn4 ec_preamp
xdut5 vdd 0 inp inn az5 vbp gp5 gn5 outp5 outn5 ec_preamp
xdut6 vdd 0 inp inn az6 vbp gp6 gn6 outp6 outn6 ec_preamp
xdut7 vdd 0 inp inn az7 vbp gp7 gn7 outp7 outn7 ec_preamp

.control
tran 2n 4.5u
let held0 = 1000*(v(gp0)-v(gn0))
meas tran stored0_mv find held0 at=4.4u
let held1 = 1000*(v(gp1)-v(gn1))
meas tran stored1_mv find held1 at=4.4u
let held2 = 1000*(v(gp2)-v(gn2))
meas tran stored2_mv find held2 at=4.4u
let held3 = 1000*(v(gp3)-v(gn3))
meas tran stored3_mv find held3 at=4.4u
let held4 = 1000*(v(gp4)-v(gn4))
meas tran stored4_mv find held4 at=4.4u
let held5 = 1000*(v(gp5)-v(gn5))
meas tran stored5_mv find held5 at=4.4u
let held6 = 1000*(v(gp6)-v(gn6))
meas tran stored6_mv find held6 at=4.4u
let held7 = 1000*(v(gp7)-v(gn7))
meas tran stored7_mv find held7 at=4.4u
let phases = vector(8)
let phases[0] = abs(stored0_mv)
let phases[1] = abs(stored1_mv)
let phases[2] = abs(stored2_mv)
let phases[3] = abs(stored3_mv)
let phases[4] = abs(stored4_mv)
let phases[5] = abs(stored5_mv)
let phases[6] = abs(stored6_mv)
let phases[7] = abs(stored7_mv)
let worst_mv = vecmax(phases)
print worst_mv
.endc
.end

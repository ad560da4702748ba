saclna standby current: enable low, reference off, tone off
.include ../cells/coil.spice
.include ../cells/saclna.spice
.include ../build/rgate.spice

* macro and its next stage
Xdut vdd 0 rfin out en tm iref test saclna
Xquad out lo vcm 0 mixer_quad
Vlo lo 0 0.8
Vvcm vcm 0 0.3

* supply
Vdd vdd 0 {vdd}

* 50 ohm source, tone off
Vrf rfs 0 0
Rs rfs rfin 50

* enable and test mode low, tester holds the test pin at 0.8 V
Ven ens 0 0
Ren ens en 200
Vtm tms 0 0
Rtm tms tm 200
Vtest test 0 0.8

* bench reference off, its 1 Mohm compliance kept
Iref 0 iref 0
Rref iref 0 1meg

.control
save i(vdd)
tran 1n 2u 0 2n
meas tran idd avg i(vdd) from=1u to=2u
let i_standby_ua = -idd*1e6
print i_standby_ua
.endc
.end

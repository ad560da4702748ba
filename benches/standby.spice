saclna standby current: enable low, reference off, tone off, tm at both levels
.include ../cells/coil.spice
.include ../cells/saclna.spice
.include ../build/rgate.spice
.include reference.spice

* macro and its next stage
Xdut vdd 0 rfin out en tm gs iref test saclna
Xquad out lo vcm 0 mixer_quad
Vlo lo 0 0.8
Vvcm vcm 0 0.3

* supply
Vdd vdd 0 {vdd}

* 50 ohm source, tone off
Vrf rfs 0 0
Rs rfs rfin 50

* enable low, tester holds the test pin at 0.8 V; tm low in the first run, high in the second
Ven ens 0 0
Ren ens en 200
Vtm tms 0 0
Rtm tms tm 200
Vgs gss 0 0
Rgs gss gs 200
Vtest test 0 0.8

* bench reference off: its mirror's sink at 0
Vref vref 0 {vdd}
Xref iref vref 0 bench_reference sink=0

.control
save i(vdd) v(vdd)
op
let supply = v(vdd)
set supply = "$&supply"
tran 1n 2u 0 2n
meas tran idd_tm_low avg i(vdd) from=1u to=2u
let low = -idd_tm_low*1e6
set low = "$&low"

* tm high, from standby again
alter vtm dc = $supply
tran 1n 2u 0 2n
meas tran idd_tm_high avg i(vdd) from=1u to=2u
let i_standby_tm_high_ua = -idd_tm_high*1e6
let i_standby_tm_low_ua = $low

* the worse of the two
let i_standby_ua = i_standby_tm_low_ua
if i_standby_tm_high_ua > i_standby_tm_low_ua
  let i_standby_ua = i_standby_tm_high_ua
end
print i_standby_tm_low_ua i_standby_tm_high_ua i_standby_ua
.endc
.end

saclna standby current: enable low, reference off, tone off, tm and gs at both levels, gs at mid-rail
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

* enable low, tester holds the test pin at 0.8 V; tm and gs low in the first run, then each high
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
set wr_singlescale
set wr_vecnames
save i(vdd) v(vdd) v(en) v(tm) v(gs)
op
let supply = v(vdd)
set supply = "$&supply"

* tm low, gs low
tran 1n 2u 0 2n
wrdata standby_tm_low.dat i(vdd) v(en) v(tm) v(gs)

* tm high, from standby again
alter vtm dc = $supply
tran 1n 2u 0 2n
wrdata standby_tm_high.dat i(vdd) v(en) v(tm) v(gs)

* gs high with tm high, then with tm low
alter vgs dc = $supply
tran 1n 2u 0 2n
wrdata standby_gs_high_tm_high.dat i(vdd) v(en) v(tm) v(gs)
alter vtm dc = 0
tran 1n 2u 0 2n
wrdata standby_gs_high_tm_low.dat i(vdd) v(en) v(tm) v(gs)

* gs at half the supply, as a pin left floating might sit, tm low: the gain select's gate on gs
* must draw no crowbar current while en is low
let half = $supply / 2
set half = "$&half"
alter vgs dc = $half
tran 1n 2u 0 2n
wrdata standby_gs_mid.dat i(vdd) v(en) v(tm) v(gs) v(vdd)
.endc
.end

saclna test mode: detector at -30 dBm, replica current, gain at 2.44 GHz, low gain at -15 dBm
.include ../cells/coil.spice
.include ../cells/saclna.spice
.include ../build/rgate.spice
.include reference.spice

* macro and its next stage
Xdut vdd 0 rfin out en tm gs iref test saclna
Xquad out lo vcm 0 mixer_quad
Vlo lo 0 0.8
Vvcm vcm 0 0.3

* supply 1 mV higher from 300 to 420 ns, between the readings V1 and V1s, as a tester's supply
* may drift between two readings; enable and the bench reference stay where they are
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 300n {vdd} 301n {vdd+0.001} 420n {vdd+0.001} 421n {vdd})
* enable, bench reference from a PMOS mirror
Ven ens 0 {vdd}
Ren ens en 200
Vref vref 0 {vdd}
Xref iref vref 0 bench_reference sink=50u

* 50 ohm source: 20 mV open-circuit amplitude is -30 dBm available, on at 200 ns; at 450 ns
* 92.47 mV more in phase make 112.47 mV, -15 dBm (200 ns is 488 whole cycles)
Vrf rfs rfx dc 0 ac 1 sin(0 20m 2.44g 200n)
Vextra extra 0 pwl(0 0 450n 0 451n 92.47m)
Bextra rfx 0 v = v(extra)*sin(6.283185307179586*2.44e9*time)
Rs rfs rfin 50

* test mode low until 20 ns, then high
Vtm tms 0 pwl(0 0 20n 0 21n {vdd})
Rtm tms tm 200
* gain select low until 450 ns, then high (low gain), 30 ns after the supply is back
Vgs gss 0 dc 0 pwl(0 0 450n 0 451n {vdd})
Rgs gss gs 200

* tester: reads vdd - test (10 Mohm, 10 pF on test), and holds the pin at 0.8 V through its own
* relay while tm is low to read the replica current
Rtester test 0 10meg
Ctester test 0 10p
Vhold hold 0 0.8
Shold hold test relay 0 relay_model
Vrelay relay 0 pwl(0 1 20n 1 21n 0)
.model relay_model sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
set wr_singlescale
set wr_vecnames

* gain at 2.44 GHz with tm low, as in the gain row; then in low gain
op
let supply = v(vdd)
set supply = "$&supply"
ac lin 1 2.44g 2.44g
wrdata testmode_ac.dat v(out)
alter vgs dc = $supply
ac lin 1 2.44g 2.44g
wrdata testmode_ac_low.dat v(out)
alter vgs dc = 0

* replica over 10 to 20 ns; with tm high, V0 over 170 to 200 ns and V1 over 270 to 300 ns,
* V1s over 390 to 420 ns with the supply 1 mV up, then in low gain V2 over 550 to 580 ns,
* checked against 520 to 550 ns. The reading follows a supply step with a time constant of
* about 12 ns at tt, so V1s, 90 ns after it, is within 0.05 % of its final value; the supply's
* return at 420 ns, at the gs edge, left a tail in V2 of 0.01 dB at tt, so gs rises 30 ns later.
* Gear damps the 2.44 GHz tank by 0.37 dB at 17 ps steps, by 0.01 dB at 6 ps. At tt the detector
* constant reads 0.24959 V/V^2 at 6 ps, 0.24958 at 8 ps and 0.24964 at 10 ps, and the gain error
* 0.031, 0.064 and 0.108 dB; 10 ps takes 161 s of CPU, about half of 6 ps, for CI time.
save v(out) v(test) v(tm) i(vhold) i(vdd) v(gs) v(rfs) v(vdd)
tran 10p 580n 0 10p
meas tran replica_a avg i(vhold) from=10n to=20n
let i_replica_ua = -replica_a*1e6
echo "i_replica_ua = $&i_replica_ua"
wrdata testmode_tran.dat v(out) v(test) v(tm) i(vdd) v(gs) v(rfs) v(vdd)
.endc
.end

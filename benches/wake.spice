saclna wake-up: two enable edges, -40 dBm tone at 2.44 GHz, quad load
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

* 50 ohm source: 6.3246 mV open-circuit amplitude is -40 dBm available
Vrf rfs 0 dc 0 ac 1 sin(0 6.3246m 2.44g)
Rs rfs rfin 50

* enable: high in .op and .ac (dc value), in the transient rising at 50 ns,
* falling at 550 ns and rising again at 750 ns after 200 ns of standby
Ven ens 0 dc {vdd} pulse(0 {vdd} 49.5n 1n 1n 499n 700n)
Ren ens en 200

* test mode off, tester holds the test pin at 0.8 V
Vtm tms 0 0
Rtm tms tm 200
Vgs gss 0 0
Rgs gss gs 200
Vtest test 0 0.8

* bench reference from a PMOS mirror
Vref vref 0 {vdd}
Xref iref vref 0 bench_reference sink=50u

* the most the reference pin may carry: at each wake the reference charges it from 0 V
Cpin iref 0 2p

.control
save v(out) v(en) v(xdut.fc) v(vdd) i(vdd)
set wr_singlescale
set wr_vecnames

* settled state with en at its dc value
op
let en_op_v = v(en)
let fc_op_v = v(xdut.fc)
print en_op_v fc_op_v
let supply = v(vdd)
set supply = "$&supply"
ac lin 1 2.44g 2.44g
let gain_ac_db = db(2*mag(v(out)))
print gain_ac_db

* Take the final amplitude from a transient that starts settled with en held
* high, so that it shares the wake run's integration error (about 0.3 dB of
* gain with gear at 24 steps a cycle) and not from the end of a wake slot.
alter @ven[pulse] = [ $supply $supply 49.5n 1n 1n 499n 700n ]
tran 17p 200n 0 17p
let en_reference_min_v = vecmin(v(en))
print en_reference_min_v
wrdata wake_reference.dat v(en) v(out)

* the two wakes; the tran operating point takes the pulse's first value, en low
alter @ven[pulse] = [ 0 $supply 49.5n 1n 1n 499n 700n ]
tran 17p 1.25u 0 17p
let en_tran_start_v = v(en)[0]
print en_tran_start_v
wrdata wake_tran.dat v(en) v(out) v(xdut.fc) v(vdd) i(vdd)
.endc
.end

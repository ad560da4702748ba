saclna wake-up: two enable edges at -40 dBm, then the gs edges at -10 dBm, 2.44 GHz, quad load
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

* 50 ohm source: 6.3246 mV open-circuit amplitude is -40 dBm available; at 1250 ns, where the
* second wake's slot ends, 193.6754 mV more in phase make 200 mV, -10 dBm (3050 whole cycles)
Vrf rfs rfx dc 0 ac 1 sin(0 6.3246m 2.44g)
Vextra extra 0 pwl(0 0 1250n 0 1251n 193.6754m)
Bextra rfx 0 v = v(extra)*sin(6.283185307179586*2.44e9*time)
Rs rfs rfin 50

* enable: high in .op and .ac (dc value), in the transient rising at 50 ns,
* falling at 550 ns and rising again at 750 ns after 200 ns of standby, high to the end
Ven ens 0 dc {vdd} pwl(0 0 49.5n 0 50.5n {vdd} 549.5n {vdd} 550.5n 0 749.5n 0 750.5n {vdd})
Ren ens en 200

* test mode off, tester holds the test pin at 0.8 V
Vtm tms 0 0
Rtm tms tm 200
* gain select: low through both wakes and in .op and .ac; at -10 dBm high gain for 100 ns, low
* gain from 1350 to 1600 ns, then high gain to the end at 1850 ns.
* Each gs edge settles within 1 dB in under 2 ns, and in runs held 350 ns each way (ss_cold,
* ff_hot, low-gain devices as schematic) the tone moves under 0.02 dB between the last two 50 ns
* windows 250 ns after an edge. So each hold is what the row needs: its 200 ns and the last 50 ns,
* over which the tone must stay in band and its final is taken; M1's gate is read at each edge
* and 200 ns after it. High gain at -10 dBm takes 4.3 times the steps of -40 dBm (256 a ns against
* the 59 of the 17 ps limit, at ss_cold), so it is kept to the 100 ns before gs rises, which the
* high gain's final before the edge needs, and the 250 ns after gs falls.
Vgs gss 0 dc 0 pwl(0 0 1349.5n 0 1350.5n {vdd} 1599.5n {vdd} 1600.5n 0)
Rgs gss gs 200
Vtest test 0 0.8

* bench reference from a PMOS mirror
Vref vref 0 {vdd}
Xref iref vref 0 bench_reference sink=50u

* the most the reference pin may carry: at each wake the reference charges it from 0 V
Cpin iref 0 2p

.control
* reltol 1e-3 in this deck, against the project's 1e-4: high gain at -10 dBm cuts the steps to a few
* ps, and at ss_cold the run takes 508 s of CPU against 865 s. Run so, it reads the wake time the
* same to 1 ps (120.077 ns), the gains 0.09 dB lower (16.85 against 16.94 dB), the gs times the same
* (2.05 and 1.64 ns), and M1's gate shifts at the gs edges within 2 mV of the other run's.
option reltol=1e-3
save v(out) v(en) v(xdut.fc) v(vdd) i(vdd) v(gs) v(rfs) v(xdut.xcore.g1)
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
alter @ven[pwl] = [ 0 $supply 49.5n $supply 50.5n $supply 549.5n $supply 550.5n $supply 749.5n $supply 750.5n $supply ]
tran 17p 200n 0 17p
let en_reference_min_v = vecmin(v(en))
print en_reference_min_v
wrdata wake_reference.dat v(en) v(out)

* the two wakes and the gs edges; the tran operating point takes the first value of the pwl, en low
alter @ven[pwl] = [ 0 0 49.5n 0 50.5n $supply 549.5n $supply 550.5n 0 749.5n 0 750.5n $supply ]
tran 17p 1.85u 0 17p
let en_tran_start_v = v(en)[0]
print en_tran_start_v
wrdata wake_tran.dat v(en) v(out) v(xdut.fc) v(vdd) i(vdd)
wrdata wake_gs.dat v(gs) v(rfs) v(xdut.xcore.g1)
.endc
.end

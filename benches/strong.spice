saclna strong signal: low gain at -8 dBm, 2.44 GHz, against the low-gain gain at .ac
.include ../cells/coil.spice
.include ../cells/saclna.spice
.include ../build/rgate.spice
.include reference.spice

* macro and its next stage
Xdut vdd 0 rfin out en tm gs iref test saclna
Xquad out lo vcm 0 mixer_quad
Vlo lo 0 0.8
Vvcm vcm 0 0.3

* supply, enable, bench reference from a PMOS mirror
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 200
Vref vref 0 {vdd}
Xref iref vref 0 bench_reference sink=50u

* 50 ohm source: 251.79 mV open-circuit amplitude is -8 dBm available, on at 20 ns
Vrf rfs 0 dc 0 ac 1 sin(0 251.79m 2.44g 20n)
Rs rfs rfin 50

* test mode off, tester holds the test pin at 0.8 V; gain select high (low gain)
Vtm tms 0 0
Rtm tms tm 200
Vgs gss 0 {vdd}
Rgs gss gs 200
Vtest test 0 0.8

.control
set wr_singlescale
set wr_vecnames

* low-gain gain at 2.44 GHz
ac lin 1 2.44g 2.44g
wrdata strong_ac.dat v(out)

* Gain over 380 to 420 ns, checked against 340 to 380 ns; M1's gate DC before the tone and at the end.
* The quad's IF nodes re-bias under the tone with a time constant of 70 ns at tt and 101 ns at
* ss_cold (low-gain devices as schematic): the gain moves 0.05 and 0.02 dB over the first 150 ns,
* and its last two 40 ns windows differ by 0.0003 and 0.0004 dB. M1's gate, with a tenth of the
* high gain's swing, ends within 0.1 mV of its level before the tone.
* Gear at 6 ps reads the low gain 0.003 dB under .ac at -40 dBm (tt), and holds its step at
* -8 dBm; at 17 ps it reads 0.025 dB under, and shortens its steps as the level rises. The
* compression at ss_cold reads 0.072 dB at 6 ps, 0.076 dB at 8 ps and 0.080 dB at 10 ps, which
* takes 149 s of CPU against 213 s at 6 ps, for CI time.
save v(out) v(rfs) v(xdut.xcore.g1)
tran 10p 420n 0 10p
wrdata strong_tran.dat v(out) v(rfs) v(xdut.xcore.g1)
.endc
.end

saclna detector sweep: test pin step from -45 to -20 dBm at 2.44 GHz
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

* 50 ohm source whose open-circuit amplitude follows level
* Six levels from -45 to -20 dBm in 5 dB steps (20 mV is -30 dBm), each held 200 ns from
* 200 ns, so that every level settles as long as the testmode bench's single tone does.
Vlevel level 0 pwl(0 0 200n 0 201n 3.5566m 400n 3.5566m 401n 6.3246m 600n 6.3246m
+ 601n 11.247m 800n 11.247m 801n 20m 1000n 20m 1001n 35.566m 1200n 35.566m 1201n 63.246m)
Brf rfs 0 v = v(level)*sin(6.283185307179586*2.44e9*time)
Rs rfs rfin 50

* test mode low until 20 ns, then high
Vtm tms 0 pwl(0 0 20n 0 21n {vdd})
Rtm tms tm 200
Vgs gss 0 0
Rgs gss gs 200

* tester: reads vdd - test (10 Mohm, 10 pF on test), and holds the pin at 0.8 V through its own
* relay while tm is low, as in the testmode bench
Rtester test 0 10meg
Ctester test 0 10p
Vhold hold 0 0.8
Shold hold test relay 0 relay_model
Vrelay relay 0 pwl(0 1 20n 1 21n 0)
.model relay_model sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
set wr_singlescale
set wr_vecnames

* the tank is damped by gear at longer steps, so 6 ps as in the testmode bench
save v(level) v(test) v(tm) v(vdd)
tran 6p 1.4u 0 6p
wrdata detector_sweep.dat v(level) v(test) v(tm) v(vdd)
.endc
.end

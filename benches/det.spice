saclna_det alone: detector constant in test mode, a 2.44 GHz tone on out, the mux and the tester as load
.include ../cells/saclna_mux.spice
.include reference.spice

* supply; enable and test mode high through 200 ohm, as the pins are driven
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 200
Vtm tms 0 {vdd}
Rtm tms tm 200

* iref: the core's mirror input, fed 50 uA from the bench reference
Xmirror iref vdd 0 mirror_input
Vref vref 0 {vdd}
Xref iref vref 0 bench_reference sink=50u

* A copy of the core's mirror input and its cascode bias, device for device as in saclna_core:
* iref is the gate of the one-finger M3, whose drain M3C holds near M1's (0.30 V at tt). A
* diode-connected M3 in its place sits at its own Vgs, 0.54 V: through DIBL that put iref 17 mV
* low and read K 0.62 dB high at tt (0.332 against 0.288 V/V^2, schematic). The sink's gates
* follow iref, so the copy must hold M3's drain where the core does.
.subckt mirror_input iref vdd vss
Xm3c iref vcas m3d vss sg13_lv_nmos w=4u l=0.13u ng=1
Xm3 m3d iref vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xm5 pg iref vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xmp5 pg pg vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
Xmp6 vcas pg vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
Xmd vcas vcas cy vss sg13_lv_nmos w=4u l=0.13u ng=1
Xrc cy vss vss rppd w=1u l=19.2u
.ends mirror_input

* out: the tank coil's DC (vdd) and a 60 mV peak tone from 100 ns, about the tank's amplitude at
* -30 dBm (244 whole cycles before it starts). An ideal source stands for the tank: Rl's 85 ohm
* across it is under a tenth of the 100 fF coupling cap's 650 ohm at 2.44 GHz, and the post reads
* the tone's amplitude at the pin, so the constant is taken against what reaches out.
Vtone out vdd dc 0 sin(0 60m 2.44g 100n)

* next stage: the mux onto the tester (10 Mohm, 10 pF); the core's replica sink holds rep at vss
Xmux det rep test en tm vdd 0 saclna_mux
* (an ideal 0 V: with tm high the replica path is open, so only its off leakage reaches rep)
Vrep rep 0 0
Rtester test 0 10meg
Ctester test 0 10p

Xdut out det iref en tm vdd 0 saclna_det

.control
set wr_singlescale
set wr_vecnames
* The reading vdd - test without the tone over 60 to 100 ns, and with it over 250 to 300 ns,
* checked against 200 to 250 ns. Gear at 10 ps steps, as in the test-mode bench.
save v(out) v(vdd) v(test)
tran 10p 300n 0 10p
wrdata det_tran.dat v(out) v(vdd) v(test)
.endc
.end

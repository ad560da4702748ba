* saclna top level (schematic only)

* Lg 11.5 nH with Ls tunes the input loop (Cgs of M1 in series with Cin, and the drawn core's 68 fF
* on the gate node) to 2.44 GHz.
* Ls 0.56 nH: wT.Ls with the losses of Lg and the gate term puts Re(Zin) near 50 ohm (S11 -20 dB at tt,
* extracted core).
* Ld 24 nH resonates the tank's capacitance near 2.44 GHz. Rl loads the tank to a Q under 1, so
* the gain moves by under 0.1 dB for Ld from 17 to 24 nH.
.subckt saclna vdd vss rfin out en tm gs iref test lg=11.5n ls=0.56n ld=24n
* input loop: gate coil, measured gate resistance of M1, core input
Xlg rfin ng coil l={lg}
Rg ng rfg {rg_m1}
* wire loads between the cells are estimates, since the top level is not drawn (the core, the
* detector and the mux are, and are simulated extracted): 2 fF per 10 um of planned route.
* 50 um from the gate coil pad
XCw_rfg rfg vss cparasitic c=10f

* LNA core between its source coil and the tank coil
Xcore rfin rfg out src iref rep enb fc fcb low vdd vss saclna_core
* 50 um from the input pad to the low-gain switches
XCw_rfin rfin vss cparasitic c=10f
Xls src vss coil l={ls}
Xld vdd out coil l={ld}
* 100 um of tank route to the quad and the detector
XCw_out out vss cparasitic c=20f

* wake-up and gain control
Xwake en gs enb fc fcb low vdd vss saclna_wake
* 50 um each between the wake cell and the core
XCw_en en vss cparasitic c=10f
XCw_enb enb vss cparasitic c=10f
XCw_fc fc vss cparasitic c=10f
XCw_fcb fcb vss cparasitic c=10f
XCw_low low vss cparasitic c=10f

* test mode: detector and mux onto the test pin
Xdet out det iref en tm vdd vss saclna_det
Xmux det rep test en tm vdd vss saclna_mux
* 50 um each between the core, detector and mux (estimated)
XCw_det det vss cparasitic c=10f
XCw_rep rep vss cparasitic c=10f
XCw_iref iref vss cparasitic c=10f
.ends saclna

* saclna top level (schematic only)

.subckt saclna vdd vss rfin out en tm iref test lg=13.75n ls=0.52n ld=24n
* input loop: gate coil, measured gate resistance of M1, core input
Xlg rfin ng coil l={lg}
Rg ng rfg {rg_m1}
XCw_rfg rfg vss cparasitic c=10f

* LNA core between its source coil and the tank coil
Xcore rfg out src iref rep bias en enb fc fcb vdd vss saclna_core
Xls src vss coil l={ls}
Xld vdd out coil l={ld}
XCw_out out vss cparasitic c=20f

* wake-up control
Xwake en enb fc fcb vdd vss saclna_wake
XCw_en en vss cparasitic c=10f
XCw_enb enb vss cparasitic c=10f
XCw_fc fc vss cparasitic c=10f
XCw_fcb fcb vss cparasitic c=10f

* test mode: detector and mux onto the test pin
Xdet out det bias en tm vdd vss saclna_det
Xmux det rep test tm vdd vss saclna_mux
XCw_det det vss cparasitic c=10f
XCw_rep rep vss cparasitic c=10f
XCw_bias bias vss cparasitic c=10f
.ends saclna

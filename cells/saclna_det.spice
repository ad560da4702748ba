* saclna squaring envelope detector

.subckt saclna_det out det iref en tm vdd vss
* load current from iref
* Four fingers of the core's mirror finger (4 um, L 0.13 um): 233 uA at tt, 202 to
* 266 uA over corners through DIBL, since its drain is raw. It comes from iref, so it
* moves with neither beta nor the rppd sheet.
Xsink raw iref vss vss sg13_lv_nmos w=16u l=0.13u ng=4

* supply switch, on only with en and tm both high
* A NAND of en and tm drives a PMOS header, so in standby with tm high nothing of the
* detector reaches vdd and the tester at 0.8 V draws no current through the load.
* The NAND is minimum size, since it drives only the header's gate. The header is wide
* so that it drops only 17 to 22 mV at the sink's 202 to 266 uA.
Xnandp1 off en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xnandp2 off tm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xnandn1 off en nandx vss sg13_lv_nmos w=1u l=0.13u ng=1
Xnandn2 nandx tm vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xhead supply off vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4

* squarer and its diode load, same type and L
* The two share the sink's current, 101 to 133 uA each over corners, so Vov is 0.25 to
* 0.32 V, above the tank's peak of at most 111 mV at -30 dBm. The squarer's mean current rises by beta.A^2/4
* against a fixed sink, and raw rises by that over gm_load + gm_squarer, which go as
* sqrt(beta.I): K follows sqrt(beta). PMOS is used because its beta has the smaller
* temperature exponent (1.70 against 2.42), and because the load's Vsg puts raw at
* 0.29 V at ss_cold, below the mux's dead zone.
Xload raw raw supply vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xsquare raw gate supply vdd sg13_lv_pmos w=4u l=0.13u ng=1

* squarer gate bias from raw, 50 kohm
* A mirror of the load at DC. Its corner with Cc is 30 MHz, and it carries no current,
* so its sheet does not enter K.
Xfeed raw gate vss rppd w=0.5u l=96u

* coupling from the tank, 100 fF
* Ten times the squarer's gate (10 fF): 91% of the tank reaches the gate, the divider
* moves under 0.1 dB with the cap spread, and the tank sees about 9 fF.
Xcouple out gate cap_cmim w=8.2u l=8.2u

* low-pass: 1 pF, 300 ohm, 1 pF
* With the load's 660 ohm and the tester's 10 pF behind the mux the corner is 13 MHz; an
* amplitude step settles to 0.1% in 60 ns.
Xcraw raw vss cap_cmim w=26u l=26u
Xfilter raw det vss rppd w=2u l=2.3u
Xcdet det vss cap_cmim w=26u l=26u
.ends saclna_det

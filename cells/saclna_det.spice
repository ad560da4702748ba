* saclna squaring envelope detector

.subckt saclna_det out det bias en tm vdd vss
* load current from iref
* Four fingers of the core's mirror finger (4 um, L 0.13 um): 190 uA at tt, 155 to
* 225 uA over corners through DIBL. It comes from iref, so it moves with neither beta
* nor the rppd sheet.
Xsink sink bias vss vss sg13_lv_nmos w=16u l=0.13u ng=4

* power switches, on only with en and tm both high
* Wide so that the pair drops about 50 mV and the mirror's drain stays at 0.30 V at
* ss_cold, still in saturation.
Xen enx en sink vss sg13_lv_nmos w=20u l=0.13u ng=4
Xtm raw tm enx vss sg13_lv_nmos w=20u l=0.13u ng=4

* squarer and its diode load, same type and L
* The two share the sink's current, about 95 uA each at 24 uA/um, so Vov is near 0.25 V,
* above the 150 mV peak on the gate. The squarer's mean current rises by beta.A^2/4
* against a fixed sink, and raw rises by that over gm_load + gm_squarer, which go as
* sqrt(beta.I): K follows sqrt(beta). PMOS is used because its beta has the smaller
* temperature exponent (1.70 against 2.42), and because the load's Vsg puts raw at
* 0.35 V at ss_cold, below the mux's dead zone.
Xload raw raw vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xsquare raw gate vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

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

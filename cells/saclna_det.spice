* saclna squaring envelope detector

.subckt saclna_det out det iref en tm vdd vss
* load current from iref, through a stacked sink
* Two of the core's mirror fingers' shape (4 um, L 0.13 um) in series, eight each, so that their
* threshold tracks the core's finger: 193 to 221 uA over corners. The tester reads vdd - test,
* and raw moves with vdd; a single device's DIBL turned that into 100 to 114 uA/V of sink
* current and a residual of 0.035 to 0.062 V/V in the reading. The lower device holds the
* upper one's source, which brings it to 34 to 43 uA/V, and the residual to -0.011 to +0.013 V/V
* with the header's share (DC, five corners, schematic).
Xsinkt raw iref sinkm vss sg13_lv_nmos w=32u l=0.13u ng=8
Xsinkb sinkm iref vss vss sg13_lv_nmos w=32u l=0.13u ng=8

* supply switch, on only with en and tm both high
* A NAND of en and tm drives a PMOS header, so in standby with tm high nothing of the
* detector reaches vdd and the tester at 0.8 V draws no current through the load.
* The NAND is minimum size, since it drives only the header's gate. The header is wide
* so that it drops only 12 to 24 mV at the sink's current; that drop falls as vdd rises, by
* 0.005 to 0.030 V/V, against the sink's share in the reading.
Xnandp1 off en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xnandp2 off tm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xnandn1 off en nandx vss sg13_lv_nmos w=1u l=0.13u ng=1
Xnandn2 nandx tm vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xhead supply off vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4

* squarer and its diode load, same type and L
* The two share the sink's current, 97 to 111 uA each over corners, at Vsg 0.60 to 0.76 V,
* so Vov stays well above the tank's peak of at most 111 mV at -30 dBm. The squarer's mean current rises by beta.A^2/4
* against a fixed sink, and raw rises by that over gm_load + gm_squarer, which go as
* sqrt(beta.I): K follows sqrt(beta). PMOS is used because its beta has the smaller
* temperature exponent (1.70 against 2.42), and because the load's Vsg puts raw at
* 0.30 V at ss_cold, below the mux's dead zone.
Xload raw raw supply vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xsquare raw gate supply vdd sg13_lv_pmos w=4u l=0.13u ng=1

* squarer gate bias from raw, 50 kohm
* A mirror of the load at DC. Its corner with Cc is 30 MHz, and it carries no current,
* so its sheet does not enter K.
* Drawn as four segments of 23.455 um with three bends, 96 um as the model counts a bend,
* written here as the PCell takes it.
Xfeed raw gate vss rppd w=0.5u l=23.455u b=3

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

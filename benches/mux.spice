saclna_mux alone: on-resistance of each path at the level it passes
.include ../cells/saclna_det.spice

* Two copies of the mux with en high: one in test mode (tm high), passing the detector's output to
* the tester, and one with tm low, passing the tester's 0.8 V to the replica. Each path's
* on-resistance is the change of the voltage across it over the change of the current through it,
* between two DC points, both nodes read at the mux's pins.

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vtmd tm_d 0 {vdd}
Vtmr tm_r 0 0

* the core's mirror input, a bench copy: in the core iref is the gate of Xm3, a 4 um / 0.13 um
* finger fed 50 uA through its cascode Xm3c. Here the finger is a diode fed 50 uA from a bench
* source, which differs only by the finger's drain voltage, close enough for the detector's sink.
Iref vdd iref 50u
Xm3 iref iref 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

* detector path: the detector in test mode with no tone, its tank input at the tank's DC level vdd,
* feeding det through a 0 V source that reads the path's current; the tester on test (10 Mohm,
* 10 pF), and a bench source drawing 0 and then 10 uA from test
Xdetd vdd det_o iref en tm_d vdd 0 saclna_det
Vdetm det_o det_d 0
Xmuxd det_d rep_d test_d en tm_d vdd 0 saclna_mux
Rtestd test_d 0 10Meg
Ctestd test_d 0 10p
Idraw test_d 0 0
* the replica, a bench copy of the core's mirror finger, pulls the open path's rep to vss
Xm4d rep_d iref 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

* replica path: the tester holds test at 0.8 V, rep sinks the replica's 50 uA and then none,
* through a 0 V source that reads the path's current; the detector beside it is off with tm low
Xdetr vdd det_r iref en tm_r vdd 0 saclna_det
Xmuxr det_r rep_r test_r en tm_r vdd 0 saclna_mux
Vtester test_r 0 0.8
Rtestr test_r 0 10Meg
Ctestr test_r 0 10p
Vrepm rep_r rep_s 0
Irep rep_s 0 0

.control
set wr_singlescale
set wr_vecnames
dc idraw 0 10u 10u
wrdata mux_det.dat v(det_d) v(test_d) i(vdetm) v(en) v(tm_d)
dc irep 0 50u 50u
wrdata mux_rep.dat v(test_r) v(rep_r) i(vrepm) v(en) v(tm_r)
.endc
.end

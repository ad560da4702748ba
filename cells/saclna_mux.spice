* saclna test mux

.subckt saclna_mux det rep test en tm vdd vss
* select: the detector path only with en and tm both high
* Near-minimum sizes, the NAND's series NMOS doubled: the gates drive only the two small
* halves, 6 um of gate each.
Xnandp1 selb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xnandp2 selb tm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xnandn1 selb en nandx vss sg13_lv_nmos w=2u l=0.13u ng=1
Xnandn2 nandx tm vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xinvp sel selb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xinvn sel selb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* detector path, on with sel
* At ss_cold and 1.08 V neither half conducts between 0.45 and 0.65 V. The detector sits
* at 0.34 V there, so the NMOS carries it: 10 um gives 274 ohm. The PMOS helps at the fast
* corners, where det reaches 0.73 V, so 4 um is enough: 274 to 327 ohm at tt, ss_cold and
* ff_hot (mux bench, extracted, commit 95ff925).
Xdetn det sel test vss sg13_lv_nmos w=10u l=0.13u ng=2
Xdetp det selb test vdd sg13_lv_pmos w=4u l=0.13u ng=1

* replica path, on with selb
* The tester holds test at 0.8 V, where only the PMOS conducts at ss_cold: 10 um gives
* 702 ohm, 35 mV at the replica's 50 uA (same run). The NMOS helps at the typical and fast
* corners: 519 ohm at tt, 371 ohm at ff_hot.
Xrepn rep selb test vss sg13_lv_nmos w=2u l=0.13u ng=1
Xrepp rep sel test vdd sg13_lv_pmos w=10u l=0.13u ng=2
.ends saclna_mux

* saclna squaring envelope detector

.subckt saclna_det out det bias en tm vdd vss
* coupling from the tank and gate bias of the squarer
Xcc out g cap_cmim w=8u l=8u
Xrg g bias vss rppd w=0.5u l=100u

* squarer, read by a diode load fed from a PMOS source
Xms raw g vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xml raw raw vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xps raw tm vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1

* output low-pass
Xrf raw det vss rppd w=0.5u l=20u
Xcf det vss cap_cmim w=20u l=20u
.ends saclna_det

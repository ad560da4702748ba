* saclna LNA core

.subckt saclna_core rfg out src iref rep bias en enb fc fcb vdd vss
* input DC block and gate feed
Xcin rfg g1 cap_cmim w=36.5u l=36.5u
Xrb bias g1 vss rppd w=0.5u l=100u

* fast-charge transmission gate across Rb
Xfn bias fc g1 vss sg13_lv_nmos w=2u l=0.13u ng=1
Xfp bias fcb g1 vdd sg13_lv_pmos w=4u l=0.13u ng=1

* input device and cascode
Xm1 x g1 src vss sg13_lv_nmos w=192u l=0.13u ng=48
Xm2 out vcas x vss sg13_lv_nmos w=192u l=0.13u ng=48

* cascode gate driven from enb, decoupled
Xpc vcas enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xnc vcas enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xccas vcas vss cap_cmim w=36.5u l=36.5u

* mirror, one finger of M1's, with a cascode copy
Xm3c iref vcas y vss sg13_lv_nmos w=4u l=0.13u ng=1
Xm3 y iref vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xsb iref en bias vss sg13_lv_nmos w=1u l=0.13u ng=1
Xdump iref enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* replica
Xm4c rep vcas z vss sg13_lv_nmos w=4u l=0.13u ng=1
Xm4 z bias vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* tank load
Xrl vdd out vss rppd w=2u l=10u
.ends saclna_core

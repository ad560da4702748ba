* The cells of bench noise, hand-made case
* saclna_core, two M1 fingers with drain and source in either order, M2 on g1's neighbour x
.subckt saclna_core rfg out src iref rep enb fc fcb vdd vss
X3 x g1 src vss sg13_lv_nmos w=4u l=0.13u
X7 src g1 x vss sg13_lv_nmos w=4u l=0.13u
X9 out vcas x vss sg13_lv_nmos w=4u l=0.13u
X12 iref g1 vss rppd l=30.87u w=0.5u b=5
X47 vdd out vss rppd l=9u w=20u b=0
X50 cy vss vss rppd l=19.2u w=1u b=0
.ends saclna_core

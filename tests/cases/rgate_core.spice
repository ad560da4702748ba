* Input stage for the gate resistance tests

.subckt stage in out src vss
Xm2 out vdd x vss sg13_lv_nmos w=180u l=0.13u ng=40
XM1 x in src vss sg13_lv_nmos
+ w=180u l=0.13u ng=40
.ends stage

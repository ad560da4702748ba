* saclna test mux

.subckt saclna_mux det rep test tm vdd vss
* tm inverter
Xpi tmb tm vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xni tmb tm vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* detector path, on with tm high
Xnd det tm test vss sg13_lv_nmos w=10u l=0.13u ng=2
Xpd det tmb test vdd sg13_lv_pmos w=20u l=0.13u ng=4

* replica path, on with tm low
Xnr rep tmb test vss sg13_lv_nmos w=10u l=0.13u ng=2
Xpr rep tm test vdd sg13_lv_pmos w=20u l=0.13u ng=4
.ends saclna_mux

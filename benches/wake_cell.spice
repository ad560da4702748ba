saclna_wake alone: the fast-charge pulse of two wakes, with the core's gates as its loads
* en rises through 200 ohm with a 1 ns edge at 20 ns, falls at 420 ns and rises again at 620 ns
* after 200 ns of standby, as in the macro's wake bench; gs is held low (high gain). Each slot holds
* en high for 400 ns, the wake row's limit, so that a pulse up to that long is still read.

Vdd vdd 0 {vdd}
Ven ens 0 pwl(0 0 19.5n 0 20.5n {vdd} 419.5n {vdd} 420.5n 0 619.5n 0 620.5n {vdd})
Ren ens en 200
Vgs gss 0 0
Rgs gss gs 200

Xdut en gs enb fc fcb low vdd 0 saclna_wake

* The core's loads, as bench-side devices of the core's sizes (cells/saclna_core.spice), and the
* top level's estimated wires between the cells, 10 fF each (cells/saclna.spice).
* enb: the power-down switches Xpdi and Xpdc, on while enb is high, their channels at vss as the
* core holds iref and vcas in standby
Xpdi_l 0 enb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
Xpdc_l 0 enb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
* fc and fcb: the fast-charge gate Xfcn and Xfcp across Rb, their channels on a 0.55 V source,
* within the 0.47 to 0.65 V where iref and g1 sit when the fast charge ends
Vbias bias 0 0.55
Xfcn_l bias fc bias 0 sg13_lv_nmos w=12u l=0.13u ng=2
Xfcp_l bias fcb bias vdd sg13_lv_pmos w=24u l=0.13u ng=4
* low: Xse's gate, and the shunt switches Xsh and Xpad (44 um) behind their 20 kohm gate
* resistors; drains and sources sit at 0 V DC in the core
Xse_l 0 low 0 0 sg13_lv_nmos w=40u l=0.13u ng=10
Xrgsh_l low gsh 0 rppd w=0.5u l=18.635u b=1
Xsh_l 0 gsh 0 0 sg13_lv_nmos w=24u l=0.13u ng=6
Xrgpad_l low gpad 0 rppd w=0.5u l=18.635u b=1
Xpad_l 0 gpad 0 0 sg13_lv_nmos w=20u l=0.13u ng=5
* wires, estimated
XCw_en en 0 cparasitic c=10f
XCw_enb enb 0 cparasitic c=10f
XCw_fc fc 0 cparasitic c=10f
XCw_fcb fcb 0 cparasitic c=10f
XCw_low low 0 cparasitic c=10f

.control
* gear at the project's reltol, steps of at most 50 ps: the edges take 0.2 to 1 ns
save v(en) v(fc) v(fcb) v(vdd)
set wr_singlescale
set wr_vecnames
tran 50p 1020n 0 50p
wrdata wake_cell.dat v(en) v(fc) v(fcb) v(vdd)
.endc
.end

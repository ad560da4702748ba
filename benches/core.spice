saclna_core alone: gain at 2.44 GHz into the lumped tank and the quad
.include ../cells/coil.spice
.include ../cells/mixer_quad.spice
.include ../build/rgate.spice
.include reference.spice

* supply and reference
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Xref iref vref 0 bench_reference sink=50u

* wake outputs in their settled active state, high gain, through 200 ohm
Venb enbs 0 0
Renb enbs enb 200
Vfc fcs 0 0
Rfc fcs fc 200
Vfcb fcbs 0 {vdd}
Rfcb fcbs fcb 200
Vlow lows 0 0
Rlow lows low 200

* 50 ohm source, gate coil, measured gate term
Vs vs 0 dc 0 ac 1
Rs vs rfin 50
Xlg rfin ng coil l=11.5n
Rg ng rfg {rg_m1}

* core with its source and tank coils, replica into a tester held at 0.8 V
Xcore rfin rfg out src iref rep enb fc fcb low vdd 0 saclna_core
Xls src 0 coil l=0.56n
Xld vdd out coil l=24n
Vtest rep 0 0.8

* next stage at LO DC bias
Xquad out lo vcm 0 mixer_quad
Vlo lo 0 0.8
Vvcm vcm 0 0.3

.control
op
let i_core = i(l.xls.l1)*1e3
echo "i_core_ma = $&i_core"
ac lin 1 2.44e9 2.44e9
let gain = db(2*mag(v(out)))
echo "gain_db = $&gain"
.endc
.end

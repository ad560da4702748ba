* saclna wake-up control

.subckt saclna_wake en gs enb fc fcb low vdd vss
* enable buffers
* enb: the core's power-down switches and their wire, tens of fF; it follows en's edge within
* 0.4 ns at ss_cold, so a few ns still holds with several times that load
Xpe enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xne enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* ena: drives only the delay resistor and no fast load, so minimum width and L 0.26 um to cut leakage
Xpa ena enb vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1
Xna ena enb vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1

* RC delay of en
* 200 kohm (770 squares) into 0.75 pF, RC 150 ns: the trip point near vdd/2 gives 94 ns at tt,
* 83 ns with ss and bcs passives where the core's charge takes about 70 ns, 120 ns at ss_cold
* Drawn as eighteen segments of 20.7 um with seventeen bends under Xcd, 385 um as the model
* counts a bend (0.727 um), written here as the PCell takes it.
Xrd ena dly vss rppd w=0.5u l=20.7u b=17
Xcd dly vss cap_cmim w=22.4u l=22.4u
* discharge at en low: tens of uA at ss_cold empty 0.75 pF in under 20 ns, so a wake after
* 200 ns of standby gets the whole delay again
Xnd dly enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* square up the delayed enable
* L 0.5 um keeps the crowbar current low while dly ramps for tens of ns; P:N of 2:1 puts the
* trip point near vdd/2, where the delay moves least with the trip point
Xp1 d1 dly vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
Xn1 d1 dly vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
Xp2 den d1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xn2 den d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* fc = en and not den, a static NOR of enb and den, so fc is driven low in standby and after the delay
* fc: the 12 um NMOS half of the fast-charge gate, the fcb inverter and wire, about 40 fF,
* 0.2 to 0.5 ns edges; series PMOS twice the width of the NMOS
Xpf1 fx enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xpf2 fc den fx vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xnf1 fc enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xnf2 fc den vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* fcb: the 24 um PMOS half of the fast-charge gate and wire, about 60 fF, edges within
* 0.4 ns of fc's so that the two halves open together
Xpb fcb fc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xnb fcb fc vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* gain select: low = gs and en, so gs does nothing in standby
* A NAND of gs and en, then an inverter: with en low the NAND's NMOS stack is open and its en PMOS
* holds lowb high, so gs at any level, even floating at mid-rail, draws no current in standby.
* (An inverter on gs ahead of a NOR with enb drew 33 uA at ff_hot, 1.32 V, with gs at mid-rail.)
* Minimum size: the NAND drives only the gates of low's 4 um and 2 um inverter.
Xpg1 lowb gs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xpg2 lowb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xng1 lowb gs gx vss sg13_lv_nmos w=1u l=0.13u ng=1
Xng2 gx en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* low drives Xse's 40 um gate, two 20 kohm gate resistors with 44 um of gates behind them, and its wire:
* 4 um and 2 um give edges under 1 ns
Xpl low lowb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xnl low lowb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends saclna_wake

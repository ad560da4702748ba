* saclna wake-up control

.subckt saclna_wake en enb fc fcb vdd vss
* enable inverter driving the core's power-down switches
Xpi enb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xni enb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* RC delay of en: 200 kohm rppd into 0.5 pF cap_cmim
Xrd en dly vss rppd w=0.5u l=384u
Xcd dly vss cap_cmim w=18.3u l=18.3u
* discharge the delay node while en is low
Xnd dly enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* square up the delayed enable
Xp1 d1 dly vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xn1 d1 dly vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xp2 den d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xn2 den d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* fc = en and not den, as NOR(enb, den)
Xpa fx enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xpb fc den fx vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xna fc enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xnb fc den vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xp3 fcb fc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xn3 fcb fc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends saclna_wake

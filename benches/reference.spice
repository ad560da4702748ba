* Bench reference current

* A PMOS mirror off the supply, as the reference reaches the pin on a chip. The sink is the
* bench's 50 uA; the mirror sits on a source of its own at vdd so that its current stays out
* of the macro's supply current.
.subckt bench_reference out supply vss sink=50u
Xdiode in in supply supply sg13_lv_pmos w=10u l=1u ng=1
Xout out in supply supply sg13_lv_pmos w=10u l=1u ng=1
Isink in vss {sink}
.ends bench_reference

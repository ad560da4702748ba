* saclna two-port from rfin to the tank, quad as the only load
.include ../cells/coil.spice
.include ../cells/saclna.spice
.include ../build/rgate.spice
.include reference.spice

* supply, enable, test mode, gain select, reference
Vdd vdd 0 {vdd}
Ven enx 0 {vdd}
Ren enx en 200
Vtm tmx 0 0
Rtm tmx tm 200
Vgs gsx 0 0
Rgs gsx gs 200
Vref vref 0 {vdd}
Xref iref vref 0 bench_reference sink=50u

* bond wire and board on the reference pin: 1.5 nH and 20 pF in the second case, open in the first
Lpin iref pinw 1.5n
Cpin pinw 0 1e-18

* tester holding the test pin for the replica current
Vtest test 0 0.8

* 50 ohm source at rfin; the post removes it from the measured matrix
Rs rfin 0 50

* port excitations: 1 A into rfin, then 1 A into out
I1 0 rfin dc 0 ac 1
I2 0 out dc 0 ac 0

Xlna vdd 0 rfin out en tm gs iref test saclna

* next stage at LO DC bias
Xquad out lo vcm 0 mixer_quad
Vlo lo 0 0.8
Vvcm vcm 0 0.3

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = "$&supply"
echo "vd_m1_v = $&v(xlna.xcore.x)"
echo "vd_m3_v = $&v(xlna.xcore.m3d)"
echo "vd_m4_v = $&v(xlna.xcore.repx)"
echo "vcas_v = $&v(xlna.xcore.vcas)"
echo "iref_v = $&v(iref)"
let headroom = v(vdd) - v(iref)
echo "iref_headroom_v = $&headroom"
let i_vdd = -i(vdd)*1e3
echo "i_vdd_ma = $&i_vdd"
let i_ls = i(l.xlna.xls.l1)*1e3
echo "i_ls_ma = $&i_ls"
let i_rep = -i(vtest)*1e6
echo "i_replica_ua = $&i_rep"

* excitation at port 1: band for S11 and gain, wide for mu
* The band sweep reaches 2.3 to 2.6 GHz for the datasheet's curves, in 1 MHz steps, so that
* 2.40, 2.44 and 2.48 GHz stay points of the sweep.
ac lin 301 2.30e9 2.60e9
wrdata sp_band_port1.dat v(rfin) v(out)
let swing = mag(v(xlna.xcore.g1)[140])/25
echo "gate_swing_hi = $&swing"
ac dec 100 0.1e9 10e9
wrdata sp_wide_port1.dat v(rfin) v(out)

* excitation at port 2
alter i1 acmag=0
alter i2 acmag=1
ac lin 301 2.30e9 2.60e9
wrdata sp_band_port2.dat v(rfin) v(out)
ac dec 100 0.1e9 10e9
wrdata sp_wide_port2.dat v(rfin) v(out)

* both excitations again, wide, with the bond wire and board on the reference pin
alter cpin = 20p
ac dec 100 0.1e9 10e9
wrdata sp_pin_port2.dat v(rfin) v(out)
alter i1 acmag=1
alter i2 acmag=0
ac dec 100 0.1e9 10e9
wrdata sp_pin_port1.dat v(rfin) v(out)

* low gain, the reference pin open again
* M1's gate swing is printed over half the source's open-circuit voltage (50 V for the 1 A
* into 50 ohm): 2.8 is the matched high gain's, as the input loop's Q sets it
alter cpin = 1e-18
alter vgs dc = $supply
ac lin 301 2.30e9 2.60e9
wrdata sp_low_band_port1.dat v(rfin) v(out)
let swing = mag(v(xlna.xcore.g1)[140])/25
echo "gate_swing_lo = $&swing"
ac dec 100 0.1e9 10e9
wrdata sp_low_wide_port1.dat v(rfin) v(out)
alter i1 acmag=0
alter i2 acmag=1
ac lin 301 2.30e9 2.60e9
wrdata sp_low_band_port2.dat v(rfin) v(out)
ac dec 100 0.1e9 10e9
wrdata sp_low_wide_port2.dat v(rfin) v(out)
.endc
.end

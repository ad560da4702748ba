* Mixer switch quad at LO DC bias (fixed load of the LNA)

.subckt mixer_quad in lo vcm vss
* RF coupling, 2 pF each (36.5 um square): in drives the positive RF node, the negative one is AC-grounded
Xcin in rfp cap_cmim w=36.5u l=36.5u
Xcrfn rfn vss cap_cmim w=36.5u l=36.5u

* common mode 0.3 V onto both RF nodes, 10 kohm each (rppd 260 ohm/sq, 38.5 squares)
Xrcmp rfp vcm vss rppd w=1u l=38.5u
Xrcmn rfn vcm vss rppd w=1u l=38.5u

* LO gates held at the LO DC level through 1 kohm (rppd, 3.85 squares)
Xrlop lo lop vss rppd w=2u l=7.7u
Xrlon lo lon vss rppd w=2u l=7.7u

* four switches, W 10 um, L 0.13 um, 4 fingers of 2.5 um; at the LO DC level they sit near threshold,
* so the load they present moves widely over corners
Xm1 rfp lop ifp vss sg13_lv_nmos w=10u l=0.13u ng=4
Xm2 rfp lon ifn vss sg13_lv_nmos w=10u l=0.13u ng=4
Xm3 rfn lon ifp vss sg13_lv_nmos w=10u l=0.13u ng=4
Xm4 rfn lop ifn vss sg13_lv_nmos w=10u l=0.13u ng=4

* IF hold capacitors, 5 pF each (57.7 um square)
Xcifp ifp vss cap_cmim w=57.7u l=57.7u
Xcifn ifn vss cap_cmim w=57.7u l=57.7u
.ends mixer_quad

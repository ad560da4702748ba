* saclna LNA core

.subckt saclna_core rfin rfg out src iref rep enb fc fcb low vdd vss
* input DC block, 1.5 pF: 43 ohm at 2.44 GHz, taken up by Lg. It is kept small because
* iref charges it to Vgs at wake (0.8 pC of the charge that iref delivers).
Xcin rfg g1 cap_cmim w=31.6u l=31.6u

* gate feed, 100 kohm: its noise is about 90 kohm^2/Rb = 0.9 ohm in series (0.08 dB),
* and its time constant with Cin and Cgs (230 ns) is bypassed at wake by the FC gate.
* Drawn as six segments of 30.87 um with five bends, written here as the PCell takes it.
Xrb iref g1 vss rppd w=0.5u l=30.87u b=5

* fast-charge transmission gate across Rb. At ss_cold both halves sit near threshold
* with the bias at 0.63 V, so they are wide: there the gate node settles to 1% within
* 6 ns of the bias node. The NMOS half is half the PMOS width to cancel most of the charge the PMOS
* injects when FC opens (2 mV left on the gate, 0.2 dB of gain, gone through Rb).
Xfcn iref fc g1 vss sg13_lv_nmos w=12u l=0.13u ng=2
Xfcp iref fcb g1 vdd sg13_lv_pmos w=24u l=0.13u ng=4

* input device M1, 48 fingers of 4 um (192 um), 2.4 mA at 12.5 uA/um.
* Channel noise is 4kT.gamma.gm ("Noise sources in MOSFET transistors", section 1.1), so
* gm is bought with width at a moderate density: 192 um sets Lg's loss, 1/(Q.w.Cgs), near
* 14 ohm, the largest term of the noise figure.
* Gate poly adds 4kT.Rg.gm^2/(12n^2) with the n fingers contacted at both ends, four
* times that from one end (same reference, section 1.3.1): as a series input resistance
* R_eff = r_sq.W_f/(12.n.L) = 7 x 4/(12 x 48 x 0.13) = 0.37 ohm (0.03 dB), 1.5 ohm if
* strapped at one end only. More, narrower fingers would halve it for 0.02 dB while
* adding drain perimeter, so the gate is strapped at both ends on 4 um fingers.
* Bulk noise enters through gmb, about 0.12 gm here (same reference, section 1.3.2);
* the drawn device is six groups of eight fingers with a substrate tie column between
* groups and a ring around them, so no channel is more than four fingers (2 um) from a
* tie and 4kT.R_b.gmb^2 stays small against the channel term (an estimate: the kit has
* no substrate network, and the schematic carries none).
* The source is on src alone, so Ls degenerates M1 and nothing else.
Xm1 x g1 src vss sg13_lv_nmos w=192u l=0.13u ng=48

* cascode M2, the same 48 fingers of 4 um as M1, so that a single finger copies its Vgs
Xm2 out vcas x vss sg13_lv_nmos w=192u l=0.13u ng=48

* cascode gate decoupling, 0.75 pF: 21 ohm at 10 GHz; larger would lengthen the wake,
* since the cascode bias branch charges it
Xccas vcas vss cap_cmim w=22.4u l=22.4u

* mirror: iref enters M3C's drain, which is M3's gate, so the pin sits at Vgs3 alone.
* M3 is one finger of M1's (I_core = I_ref x 48) and M3C a one-finger copy of M2 on the
* same cascode gate, so M3's drain sits where M1's does at every supply and the ratio
* does not move through DIBL.
Xm3c iref vcas m3d vss sg13_lv_nmos w=4u l=0.13u ng=1
Xm3 m3d iref vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* low-voltage cascode bias: a mirror finger copies iref into a PMOS mirror, whose output
* feeds a one-finger copy of M2 over Rc. The copy runs near M2's density with its source
* at I.Rc, so vcas = Vgs2 + I.Rc and M1's drain sits near I.Rc. M5's drain is at vdd less
* the PMOS Vsg, so it copies iref 17 to 41 % high through DIBL, and Mp6 is at the edge of
* saturation at ss_cold: M1's drain sits at 0.27 V at ss_cold and 0.37 V at ff_hot, and
* moves with the supply by about 0.3 V/V. PMOS at L 0.5 um and 16 um to keep Mp6 near
* saturation with 0.16 V across it.
Xm5 pg iref vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xmp5 pg pg vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
Xmp6 vcas pg vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
Xmd vcas vcas cy vss sg13_lv_nmos w=4u l=0.13u ng=1
* Rc 5 kohm, 19.2 squares
Xrc cy vss vss rppd w=1u l=19.2u

* replica: one finger of M1's under a one-finger copy of M2, drain on rep (test pin)
Xm4c rep vcas repx vss sg13_lv_nmos w=4u l=0.13u ng=1
Xm4 repx iref vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* power-down: enb high pulls the iref input (the bias node) and the cascode gate to vss,
* so M1 to M5, the cascodes and the PMOS mirror carry no current and iref is dumped.
* The switches run from enb alone, so the core takes no en. 2 um on iref sinks a reference
* left on in standby with tens of mV; vcas has no outside source, so 1 um holds it.
Xpdi iref enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xpdc vcas enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* tank load, about 85 ohm across Ld: gain about (wT/w).R_load/Rs, 13.9 to 17.7 dB with the
* quad at every corner (extracted core).
* The quad's switches at the LO DC level make the IM3, which rises as the tank swing cubed, so
* the input IIP3 gains about 1.6 dB for each dB of Rl taken off and the gain loses 1. Rl is set
* where the worst IIP3 (ff_cold) and the lowest gain (ff_hot) both keep room: 120 ohm gave
* -14.7 dBm two-tone at ff_cold; 85 ohm gives -11.3 dBm there (0.7 dB over -12 dBm) with 13.9 dB
* of gain at ff_hot (0.4 dB over 13.5 dB). 93 ohm missed the IIP3, 78 ohm the gain.
Xrl out vdd vss rppd w=20u l=6.5u

* low-gain mode, with low high
* The gate coil's inner end is grounded, so M1's gate swings 26 dB less and M1 neither
* compresses nor carries the signal, while its gate keeps its DC bias: rfg sits at 0 V on
* both sides of the switch and Cin blocks the rest. Rfin then reaches the tank through a
* switch and a coupling cap, and a pad to ground holds the match. No device sits in series
* with the high-gain path.

* The two shunt switches take low through their own 20 kohm gate resistors (76 squares): an off
* gate then follows its drain at RF, so rfg's swing in high gain cannot turn Xsh on, and the RF
* that Xse puts on low in low gain does not reach the other gates. With about 30 fF of gate the
* edge is 1 ns. Xse's gate stays on low: a resistor there let its gate float, coupling rfin to nc
* through Cgd and Cgs in series, which cost 0.07 dB of high gain at ff_hot and mu fell from 2.09
* to 1.86 at ss_cold. Without it the off Xse conducts on the tank's negative peaks, which adds
* about 0.2 dB of compression to high gain at -12 dBm at ff_hot, where the low-gain mode takes over.
* Each gate resistor is drawn as two segments of 18.635 um with one bend, 38 um as the model counts
* a bend, written here as the PCell takes it.

* rfg shunt, 24 um: leaves 0.13 to 0.17 of the high gain's gate swing. Off, its junction
* on rfg costs 0.1 dB of high gain at ff_hot; 90 um cost 0.7 dB.
Xsh rfg gsh vss vss sg13_lv_nmos w=24u l=0.13u ng=6
Xrgsh low gsh vss rppd w=0.5u l=18.635u b=1

* series switch, 40 um, 16 to 22 ohm, and coupling cap, 1.35 pF (48 ohm at 2.44 GHz)
* With the gate coil as a shunt inductor at rfin, these set the low gain near 0 dB
* (-1.2 dB at ff_hot to +0.5 dB at ss_cold) for a step of 15 to 17 dB. A smaller cap
* raises Zin at ss_cold, where the quad is open and the tank is highest.
* Xse is drawn with rfin contacted on one half of each finger and nc on the other, so that the
* open switch couples 0.6 fF from rfin to nc and not 4.7 fF; that costs about 3 ohm of its on
* resistance, which the extraction does not see.
Xse rfin low nc vss sg13_lv_nmos w=40u l=0.13u ng=10
Xcc nc out cap_cmim w=30u l=30u
* holds nc at 0 V while the switch is open; 50 kohm through Cc is no load on the tank.
* Drawn as four segments of 23.455 um with three bends under Cc, 96 um as the model counts a
* bend, written here as the PCell takes it.
Xrnc nc vss vss rppd w=0.5u l=23.455u b=3

* input pad, 200 ohm with its switch: the tank alone would leave Zin near 86 + j42 ohm
* at ss_cold (S11 -8 dB); the pad brings S11 under -12 dB at every corner
Xrpad rfin npad vss rppd w=4u l=2.46u
Xpad npad gpad vss vss sg13_lv_nmos w=20u l=0.13u ng=5
Xrgpad low gpad vss rppd w=0.5u l=18.635u b=1

.ends saclna_core

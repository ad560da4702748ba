Design review
=============

The plan was reviewed twice before transistors were sized, the design again after it landed and
after its bias was reworked, and the plan's later parts once more. Each finding below is a failing
case, worked through by hand in the first two reviews and the last, and simulated in the others,
with its severity, the fix taken or the reason for
none, and the test or run that covers it. Where a later part of the work brings the covering run, the
row says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The tank alone is 1 to 4 kohm and the quad at its LO DC level hardly loads it, so the gain
       would be 29 to 42 dB and -30 dBm would swing the tank by 0.3 to 1.3 V, past the cascode's
       headroom and the detector's square law. A 50 ohm second port in the sp bench hid this.
     - Blocks test mode
     - An rppd resistor Rl across the tank sets the load for 16 to 22 dB. The sp bench leaves port 2
       open (Z-parameters) with the quad as the only load.
     - Rows gain, function and testmode; the testmode bench prints the tank amplitude at -30 dBm
       (tank_mv).
   * - R2
     - The noise split was optimistic. The gate coil's loss is about 1/(Q w Cgs), and Rb adds about
       90 kohm squared over Rb in series. With a 100 um input device the noise figure reached 4.2 to
       5.0 dB at ss_hot.
     - Risks nf
     - M1 of at least 170 um, Rb of at least 50 kohm, and Ls sized for 50 ohm with the losses
       included.
     - Row nf at every corner; the noise bench prints the Lg, Rb and Rg shares.
   * - R3
     - An NMOS-only fast-charge switch passes only about 0.45 V of the 0.65 V gate bias at
       ss_cold, and the rest settles through Rb (Cin + Cgs) in about 690 ns.
     - Blocks wake
     - The fast-charge switch is a transmission gate driven by fc and fcb.
     - Row wake at ss_cold.
   * - R4
     - Two series switches without a gate leave fc undriven after the delay, so the fast-charge
       path stays on charge and shunts Rb with 1/gm3. The noise figure rises by about 1 dB and the
       gain falls by 2 dB.
     - Risks nf, gain
     - fc and fcb come from a static CMOS gate in saclna_wake, driven both ways.
     - The wake bench prints fc after each delay; rows nf and gain.
   * - R5
     - A plain square law gives a detector constant that drifts with beta (temperature exponent
       2.42 in the kit's card), plus rppd and the coupling divider: +3.05 dB at ss_cold against the
       2.5 dB limit.
     - Blocks testmode
     - The square-law current is read by a diode load of the same type and length, fed from an
       iref mirror, so the constant moves as the square root of beta. The coupling capacitor is at
       least five times the detector's gate capacitance.
     - Row testmode at every corner, and at the crossings with bcs and wcs passives
       (doc/records/crossings.md).
   * - R6
     - While the fast charge is on, the gate sees 1/gm3 and the tone is held low, so the wake time
       is the fast-charge delay. A 200 ns delay grows to about 400 ns at ff, wcs passives, 85 C and
       1.32 V.
     - Risks wake at a crossing
     - The fast charge ends just past the iref-limited charge (70 to 120 ns at tt), and the delayed
       enable is squared up by two inverters.
     - Row wake, and at the crossings (111.5 ns at ff, wcs, 85 C, 1.08 V, in
       doc/records/crossings.md).
   * - R7
     - The mirror ratio moves with supply through DIBL when the mirror device sits at Vds = Vgs and
       M1 at vdd - Vgs2: about 1 dB of gain and 10 % of Re(Zin), and the replica reads 17 % high.
     - Risks gain, s11
     - Cascode copies of M2 on the mirror and the replica, connected so that their drains sit
       where M1's drain does.
     - Rows gain and s11 at ss_cold; the testmode bench prints i_replica_ua at every corner.
   * - R8
     - A tester held at 0.6 V puts the replica path in the dead zone of the transmission gates at
       ss_cold, where Vtn + abs(Vtp) is about 1.18 V.
     - Risks test mode
     - The tester holds the pin at 0.8 V, the mux is sized at ss_cold and the detector output sits
       where the mux conducts.
     - The testmode bench prints i_replica_ua at every corner.
   * - R9
     - The planned layout fault (M1 strapped at one end) moves the noise figure by about 0.04 dB,
       so no row would catch it.
     - Costs a fault
     - It is caught by the project's own test of the drawn device, which measures the gate
       resistance of the drawn core and requires both ends.
     - The planted fault m1_one_end_strap, which ``make gate-term-check`` refuses with "both gate
       ends must be strapped".
   * - R10
     - CI would take about 28 to 33 min, mostly in the wake transient and the test-mode mismatch
       run.
     - Costs time
     - The model's gain row uses an AC-only fit, compression runs only for iip3, and the testmode
       transient stays under 1.5 CPU-min.
     - .ci/run prints the wall time of each configuration.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The core had no port for M1's source, so Ls would sit under every device of the core. On the
       chip the shared substrate ties of all blocks would then shunt Ls, Re(Zin) would fall to the
       coil losses and S11 would rise to about -5 to -7 dB.
     - Risks s11 after layout
     - The core has a port ``src`` for M1's source alone, and Ls runs from ``src`` to vss. M1's
       bulk, the ties, the mirror, the replica, Ccas and the switches stay on vss.
     - Row s11 at every corner. The drawn core's LVS keeps ``src`` apart from vss.
   * - S2
     - The wake bench could take the end of an enabled slot as the final amplitude. With a slow
       gate node (Rb 100 kohm, 5.6 pF) the slot's end is still 1.7 dB low, and a wake that truly
       takes 800 ns would pass.
     - Hides a wake miss
     - The final amplitude comes from the same circuit's .ac gain with the enable high, and both
       wakes are measured against it.
     - Row wake; the wake measurement's tests include a tone that settles after the record ends.
   * - S3
     - The committed detector constant could go stale after a detector change, and a constant 1 dB
       off would hide test-mode errors above 2.5 dB.
     - Hides a testmode miss
     - Every CI run measures the constant afresh at tt, 27 C and fails when the committed value
       differs by more than 0.05 dB of inferred gain.
     - ``make detector-check``, run by ``make check``. The planted fault detector_cap_resized
       resizes the detector's coupling cap, in the schematic and the drawing, without a new
       constant, and the check must refuse it.

Review of the first landing
---------------------------

The landed schematic was reviewed once more, each case simulated on a copy at one corner. The
fixes below reworked the bias, the detector's supply and the mux select.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The iref pin was the top of a two-diode stack and the cascode gate, at 1.305 V at ss_cold
       with vdd at 1.08 V. Fed from a PMOS mirror off vdd (W 10 um, L 1 um), as an on-chip
       reference would feed it, it delivered 5.3 uA of 50 uA, and the gain fell to 8.9 dB.
     - Blocks every row at the slow corners in a real system
     - The reference enters M3C's drain, which is M3's gate, so the pin sits at Vgs3 alone. A
       low-voltage cascode branch in the core (M5, a PMOS mirror, Md over Rc) makes the cascode
       gate at Vgs2 + I.Rc, so M1's and M3's drains both sit near I.Rc at either supply end.
     - Every bench feeds iref from a PMOS mirror off vdd. Own row iref_headroom (at least 0.3 V,
       every corner; 0.435 V at ss_cold in the sign-off run) and the crossings
       record.
   * - L2
     - The cascode gate was the iref pin. With 1.5 nH and 20 pF on the pin, mu fell to -1.15 at
       4.37 GHz at tt.
     - Fails stability in a real assembly
     - The cascode gate is internal (L1), decoupled by Ccas, and reaches no pin. The pin sees the
       mirror's diode, which is 100 kohm away from M1's gate.
     - Own row stability_iref_pin: the sp bench's second case with 1.5 nH and 20 pF on iref,
       mu at least 1 from 0.1 to 10 GHz (1.75 at ss_cold in the sign-off run, extracted core).
   * - L3
     - In standby with tm high, the detector's PMOS load fed the tester at 0.8 V through a mux path
       selected by tm alone: 70.2 uA at ff_hot.
     - Fails standby
     - The mux selects the detector path with a NAND of en and tm, and a PMOS header driven by
       another NAND of en and tm cuts the detector from vdd unless both are high.
     - Row standby: the bench runs tm low and tm high and prints the worse (0.198 uA at ff_hot,
       tm high, in the sign-off run).
   * - L4
     - With the quad as load, two tones 10 MHz apart at tt gave IM3 rising 2.9 dB per dB at small
       signal, an IIP3 of -15.3 dBm (-13.6 dBm with the reference from a PMOS mirror), and a linear
       load in place of the quad gave none. Higher orders cancel the quad's cubic from about
       -40 dBm, so a cubic fitted where single-tone compression is easy to see (-40 dBm and up)
       reads the IIP3 near -5 dBm, 10 dB better than the transistors.
     - Misleads the model's iip3 figure (stretch row)
     - The compression run holds its step fixed and resolves 1e-4 dB (a linear stand-in's levels
       agree to 2e-11 dB). Its cubic comes from -60 to -45 dBm with a Vs^4 term, read over 12
       cycles from 9.8 ns after the tone starts, because the quad's IF nodes re-bias in about
       75 ns and follow a 10 MHz beat only by a fifth, and the cubic peaks there before the
       re-bias. On the first core the settled cubic read -10.2 dBm at tt, the early one -13.4 dBm,
       and two tones -13.9 dBm. The model carries that cubic, a knee above which it fades, and a
       tanh limiter fitted to -30 to -10 dBm settled, so its P1dB is within 0.6 dB of the
       transistors' at every corner. The quad is unchanged; the tank load was lowered to 85 ohm
       (G3 below), which lifts the IIP3 over -12 dBm at every corner.
     - Model bench (model.iip3_dbm, stretch row iip3; the model's and the transistors' P1dB);
       doc/records/compression.md (the model's and the transistors' two-tone IIP3 and the IM3
       slope at every corner); the linear stand-in's test in tests/test_tones.py.

Review of the reworked bias
---------------------------

The reworked core, detector and mux were reviewed before the core was drawn, with only the
specification, the plan and the netlists in hand. The reviewer simulated each case at tt, ss_cold,
ff_hot and one crossing (16 ngspice runs, seed 1, mismatch seeds 101 to 110).

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - With 20 pF on the iref pin the first wake took 584 ns at tt and the second 491 ns. The pin
       falls to 18 mV in standby, and the reference needs about 220 ns to charge 20 pF back to
       0.56 V, far past the 94 ns fast-charge window. With 3 pF the wake at ss, bcs, -40 C and
       1.08 V still took 83.9 ns, but the pin settled only 8 ns before the window closed.
     - Blocks wake with more than about 3 pF on the pin
     - No change to the core. The reference is off in standby (the standby row is taken so), so
       the pin must be charged at every wake whatever the core does with it. The pin is therefore
       specified for an on-chip reference with at most 2 pF on it. The 1.5 nH and 20 pF case stays
       as a stability case only.
     - The wake bench carries 2 pF on iref at every corner (row wake, 120 ns at ss_cold on the
       extracted core) and at the crossings; the README's pin table states the limit.
   * - N2
     - M5's drain sits at vdd - Vsg of the PMOS mirror (0.45 to 0.79 V) against M3's 0.25 to
       0.32 V, so M5 copies iref 17 to 41 % high through DIBL. I.Rc then reaches 0.32 V at ff_hot,
       and M3C has 0.154 V across it against a Vdsat of 0.198 V (0.111 V at ff, wcs, 85 C,
       1.32 V). The core's ratio to iref moves from 47.8 to 50.0.
     - Cosmetic (0.2 to 0.4 dB of gain over corners)
     - None. A cascode on M5 would need a start-up path, since vcas at 0 V is then a second
       stable state, and every row holds with margin. The comments now give the drain voltages as
       they are.
     - Rows gain and s11 at every corner and at the crossings; the sp bench prints the drain
       voltages of M1, M3 and M4 and vcas.
   * - N3
     - Mp6 is at the edge of triode at ss_cold (0.162 V across it against 0.177 V), so vcas follows
       the supply by 0.25 to 0.32 V/V and M1's drain sits at 0.24 to 0.42 V over corners, not at
       0.25 V whatever the supply.
     - Cosmetic (M1 keeps at least 90 mV above Vdsat)
     - The comments in the core now say what the branch does.
     - Row gain at every corner and crossing; M1's drain voltage in the sp bench.
   * - N4
     - Stale figures: the new branch draws 0.15 mW at tt, above the 0.1 mW line for bias and
       replica; the detector sink draws 202 to 266 uA, not 155 to 225 uA; the detector sits at
       0.294 V at ss_cold, not 0.35 V.
     - Cosmetic
     - The comments of the core and the detector now carry the simulated figures.
     - Row power (3.07 mW at tt); the testmode bench prints i_detector_ua and det_v0_v.
   * - N5
     - The detector's output follows the supply at 0.93 to 0.95 V/V, and its step at -30 dBm is
       1.25 mV at ff_hot. A supply shift of 0.3 mV between the readings with the tone off and on
       gives 0.9 dB of gain error on a tester.
     - Risks testmode on a tester, not in simulation
     - The tester reads vdd - test, and the detector's sink is two mirror-finger devices in series,
       so the reading follows the supply at -0.011 to +0.013 V/V (was 0.035 to 0.062 V/V read that
       way, 0.93 to 0.95 V/V on the pin alone).
     - Row testmode_supply: the testmode bench steps the supply 1 mV between V1 and V1s; 0.003 to
       0.098 dB against 0.3 dB (doc/records/detector_constant.md, commit ddc72ad, with the core,
       detector and mux extracted).

Review of the plan for strong signals
-------------------------------------

The plan's later parts (the high-gain mode re-balanced for IIP3, a gain step on a pin gs, the test
path made to reject the supply and drawn, the wake cell drawn) were reviewed by hand with the
specification, the plan and the landed netlists; nothing was simulated in that review. G1, G2 and
G4 bear on the gain step and on the test path, G3 and G5 on the re-balance and on CI time. The gain
step and the test path's repair (G4) are now built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Low gain at -8 dBm, ss_cold. M1's gate swings the loop current times about 141 ohm, 2.8
       times half the source voltage when matched. S11 at -7 dB allows Re(Zin) up to 131 ohm, so a
       series loss in the input loop cuts M1's swing by 4 to 5 dB at most, and a source resistor
       reads at the gate as about R - j8R and fails S11 first. M1 alone compresses near -12 dBm,
       so these means cannot reach a low-gain P1dB of -8 dBm.
     - Risks the low-gain P1dB
     - The gain step keeps M1 biased and steers its signal current to vdd while a passive path
       feeds the tank, or uses a matched switched pad ahead of Lg. Built: a 24 um switch grounds
       the gate coil's inner end (rfg), which leaves M1 0.09 to 0.18 of its high-gain gate swing
       over half the source voltage (2.85 to 3.06 in high gain), and a 40 um switch with a 1.35 pF
       cap carries rfin into the tank, with a switched 200 ohm pad across rfin for the match.
     - Before the drawing, on the schematic (the step's devices as schematic beside the core
       extracted at commit 6d2afc5): the low-gain sp at five corners, S11 in low gain -13.3 to
       -17.9 dB and M1's gate swing over half the source voltage 0.09 to 0.18 in low gain and 2.89
       to 3.06 in high gain (sp.gate_swing_lo and gate_swing_hi), and one settled -8 dBm run at
       ss_cold on the strong bench, 0.053 dB of compression with the gain settling at a 101 ns
       time constant (doc/failures.rst, "Gain step"). Since, rows p1db_low (one settled -8 dBm
       run at every corner), s11_low and gain_step on the extracted core.
   * - G2
     - gs from 1 to 0 while active after a low-gain mode that moved M1's gate: the fast charge
       fires only on en's edge, and the gate recovers through Rb in about 1 us to 1 dB.
     - Risks the gs edge
     - M1's gate keeps its DC bias in both modes, within 10 mV: the rfg switch works on the coil
       side of Cin, where both of its ends sit at 0 V DC, so no switch touches the gate node.
     - Row gs_edge (wake bench, -10 dBm after the second wake, gs up and down, every corner); the
       bench prints M1's gate voltage at each edge and 200 ns later (wake.g1_gs_up_shift_mv and
       g1_gs_down_shift_mv), within about 1 mV at ss_cold and ff_hot.
   * - G3
     - After the re-balance, a series switch in the input loop costs about 0.05 dB of NF per ohm,
       and the plan first allowed 3.5 dB at ss_hot against the 3.0 dB the re-balance keeps. The
       measured worst was 2.42 dB (ff_hot), so the room was 0.58 dB.
     - Risks the re-balance's NF bound
     - The NF budget is the measured one. The re-balance lowered Rl from 120 to 85 ohm, which took
       0.12 dB (2.54 dB at ff_hot), all of it in Rl's own share (0.34 to 0.46 dB); nothing of a later
       low-gain circuit may sit in series with the high-gain path.
     - Own row nf_room (at most 3.0 dB at every corner). The noise bench prints the Lg, Rg, M1, Rb
       and Rl shares; doc/failures.rst lists them before and after, with the three attempts at the
       tank load. The gain step puts nothing in series with the high-gain path: the off switches
       sit in shunt on rfg, rfin and, through Cc, on the tank. With them drawn and extracted the NF
       is 2.57 dB at ff_hot against 2.54 dB before (row nf_room, CI on commit d6172da).
   * - G4
     - The detector referred to vss: K goes as the square root of beta, and NMOS beta's temperature
       exponent (2.42 against 1.70) adds about 0.4 dB of drift; its output would sit at 0.67 to
       0.75 V at ss_cold, on the edge of the mux's dead zone (R8).
     - Risks testmode margin and the mux
     - Either keep the PMOS detector with a differential reading against vdd and a sink whose
       residual coupling is at most about 0.05 V/V, or refer it to vss and re-size the mux.
     - Built the first way: the PMOS detector is kept and read as vdd - test, and its sink is
       stacked (two of the core's 4 um, 0.13 um mirror finger in series, eight fingers each), which
       tracks the core's finger and keeps its current at 193 to 221 uA; a single sink lengthened to
       0.5 or 1 um spread it over 184 to 341 uA (doc/failures.rst, "Detector output followed the
       supply"). The residual coupling is -0.011 to +0.013 V/V. Row testmode_supply holds 1 mV of
       supply between the readings at 0.3 dB at every corner (at most 0.098 dB, ff_hot), and
       K's spread over the sign-off corners is -0.63 to +0.62 dB (doc/records/detector_constant.md,
       commit ddc72ad). The mux was not re-sized: its worse path reads 0.70 kohm at most (row
       mux_ron, signoff/saclna_mux.toml).
   * - G5
     - CI time: a gs-edge transient the size of the wake deck, a settled P1dB sweep, low-gain test
       mode, the supply step and three more drawn cells add 12 to 20 CPU-min a corner against about
       8, or 50 to 70 min in all. The model fault alone reran a 5-minute model bench at five
       corners (831 s of a 1532 s run).
     - Costs time
     - The model bench is under 3 CPU-min at its slowest corner: its large levels are read from
       the limit of the IF re-bias, extrapolated from five windows up to 160 ns, and the
       transistors' wake run stops at 250 ns, with every printed figure unchanged but P1dB (0.02
       to 0.04 dB lower). Later benches join the existing decks.
     - .ci/run prints each configuration's wall time. On a fresh clone of commit 3741aa0 with an
       empty HOME, CI took 19 min 43 s on 8 cores; the whole macro's configuration took 1034 s, of
       which its planted faults took 506 s (908 s before the cut). With the gain step, CI on commit
       2fed56f took 51 min (rows 1702 s, faults 963 s); after the cuts in doc/failures.rst ("CI
       over its 30 minutes") CI on commit e3a4d05 took 27 min (1609 s), and on commit d6172da, with
       the testmode and strong transients at 10 ps, 25.4 min (1526 s): the whole macro 1515 s, its
       rows 1205 s and faults 309 s. The gs edges run in the wake deck after its second wake, the
       -15 dBm reading in the testmode transient, the low-gain cases in the sp, noise and standby
       decks, and the P1dB row is one settled -8 dBm run (strong bench).
   * - G6
     - Found by .noise at test: flicker noise scatters short or spaced reading pairs past 2.5 dB
       at ff_hot (3 sigma).
     - Tester risk
     - Datasheet: V0, V1 back to back, each 1 ms or longer.
     - Not covered: the testmode transient is noiseless.

Review of the gain step before it was drawn
-------------------------------------------

The low-gain circuit (the changed top level, core and wake cell) was reviewed before it was drawn by
a reviewer who had no part in it, with only the specification, the plan and the changed netlists,
for about fifteen minutes. The reviewer's benches were its own: the changed netlists with ideal
coils of Q 15, 68 fF in place of the drawn core on M1's gate, an ideal 50 uA reference, the quad,
and no detector or mux, at tt, ss_cold, ff_hot and ff_cold (ac, noise, transient and standby runs,
one thread each). Its figures are comparisons with and without the step's devices on those
benches, not the project's extracted figures. It found no case that breaks a row of the low-gain
mode, and these risks.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Standby with gs left floating at mid-rail: the gain select's inverter on gs was always
       powered, and drew 33.5 uA at ff, 85 C, 1.32 V (13.5 uA at 1.08 V), against 0.16 uA with gs
       at a rail. The standby row drives gs to a rail, so it passed.
     - Risk: standby in use
     - The gain select is a NAND of gs and en, then an inverter: with en low the NAND's NMOS stack
       is open and its en PMOS holds its output high, so gs draws nothing at any level. The
       datasheet says to drive gs while en is high.
     - Own row standby_gs_mid (standby bench, gs at half the supply, at most 2 uA at ff_hot):
       0.209 uA with the NAND.
   * - H2
     - Reverse isolation in low gain: the series switch and Cc join the tank to rfin, so S12 at
       2.44 GHz is -6.2 to -6.7 dB in low gain against -35.7 to -36.6 dB in high gain. What a
       switching mixer puts on the tank (LO feedthrough, kickback) reaches the antenna about 6 dB
       down. The benches hold the LO at DC, so no row sees it.
     - Risk: LO leakage in low gain
     - None in the circuit: feeding the passive path into the cascode's source so that M2 isolates
       it would put the low-gain signal current through M2, which at -8 dBm is near its bias
       current. The sp bench prints S12 in both modes and the datasheet states it, for the user's
       LO-leakage budget. A record with a switching LO is not made.
     - sp bench figures s12_db and s12_low_db at every corner (-33.1 and -6.4 dB at tt on the
       extracted core).
   * - H3
     - High gain at -12 dBm: Cc (1.35 pF) against about 60 fF on nc makes nc follow the tank's
       swing around 0 V, so the off series switch (gate at 0 V) conducts on the tank's negative
       peaks (nc to -0.42 V at ss_cold, -0.27 V at ff_hot). At ff_hot the gain at -12 dBm read
       14.24 dB with the step's devices and 14.60 dB without, 0.21 dB more compression than their
       small-signal cost.
     - Risk: high-gain compression above -15 dBm
     - A 20 kohm gate resistor on each switch was tried. On the series switch it removed the extra
       compression (schematic run at ff_hot, -12 dBm) but let its gate float at RF, which coupled
       rfin to nc through Cgd and Cgs in series: 0.07 dB of small-signal high gain at ff_hot, where
       the own row gain_room has about 0.2 dB left, and mu fell from 2.09 to 1.86 at ss_cold. So
       the series switch keeps its gate on low, and the two shunt switches (on rfg and on the pad)
       take 20 kohm gate resistors, which cost nothing and keep the RF that the series switch puts
       on low off their gates. The extra compression stays; the low-gain mode is for inputs above
       about -20 dBm.
     - The high-gain P1dB with the devices in place: the model bench prints the transistors'
       single-tone P1dB at every corner (-10.75 to -15.92 dBm in the CI run of commit d6172da),
       and doc/records/compression.md holds the settled figure at four corners (ff_hot is not
       recorded, signoff/pending records_gain_step); rows gain_room and stability on the extracted
       core.
   * - H4
     - The off devices cost 0.16 to 0.19 dB of high gain and 0.02 to 0.03 dB of NF at the four
       corners the reviewer ran, more than the 0.1 dB the core's comment then gave for the rfg
       switch alone, which leaves less of gain_room's margin for the drawing.
     - Risk: gain_room at ff_hot
     - The drawing keeps the new wires off rfg, g1 and out: the rfg switch sits at Cin's corner,
       Cc lies over the out plane, and the series switch is drawn with rfin and nc contacted on
       opposite halves of each finger so that its strips do not couple the tank back to rfin
       (doc/failures.rst, "Series switch's strips coupled rfin to nc").
     - Rows gain_room (13.68 dB at ff_hot with the step drawn and extracted, schematic 13.75 dB),
       nf_room and iip3 on the extracted core.
   * - H5
     - M1's gate keeps its bias because rfg returns to 0 V through Lg and the source. An
       application that AC-couples rfin with no DC return leaves the rfin and rfg island floating,
       and the switches' charge then stays on it.
     - Note
     - With rfin at DC 0 V a gs edge moved the gate by at most 0.8 mV (reviewer's run); for a
       floating island about 33 fC of the rfg switch's channel into about 10 pF gives 1.3 mV, still
       within the 10 mV budget. The datasheet states that rfin needs a DC path to 0 V.
     - Row gs_edge with the gate's voltage at each edge and 200 ns later; the datasheet's pin table.
   * - H6
     - The series switch's drain and, behind 200 ohm, the pad switch now sit on the rfin pad, where
       before there were only the gate coil and a MIM cap. An ESD event, or a swing below about
       -0.4 V on a pin shared with a transmitter while en is low, forward-biases their junctions.
     - Note, argued only
     - None in the macro; the pad's ESD plan must take the two NMOS drains, and the datasheet says
       so.
     - Not simulated: ESD and the pad ring are outside the macro.

Checked and held by the reviewer: the gain select's logic (low = gs and en; in standby low sits at a
few uV whatever gs is); no DC path through the switches in any mode, since every switch terminal sits
at 0 V; supply current the same with gs at 0 or 1 within 0.03 uA; low gain +0.10 to -0.95 dB, step
16.0 to 17.4 dB, S11 -14.9 to -17.8 dB, NF 7.2 to 9.0 dB and mu at least 1.49 on its benches; low
gain at -8 dBm within 0.1 dB of -30 dBm at ss_cold and ff_hot; a gs edge either way within one
10-cycle window at -30 dBm; a wake with gs high within 1 dB by 62 ns; gs falling inside the
fast-charge window giving the same trace as a wake in high gain from 120 ns on, with M1's gate within
1.2 mV of the bias node when the fast charge ends. Not run by the reviewer: the two-tone IIP3 with
the step's devices in place (the model bench's iip3 row and `make records` take it), the extracted
core, the detector and mux in test mode (argued: they share no node with the step's devices), and a
switching LO.

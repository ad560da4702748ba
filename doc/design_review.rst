Design review
=============

The plan was reviewed twice before transistors were sized. Each finding below is a failing case that
was worked through by hand against the plan, with its severity, the fix taken and the test or run
that covers it. Where a later part of the work brings the covering run, the row says so.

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
     - Row testmode at every corner; the crossings with bcs and wcs passives come with the closing
       of the corners.
   * - R6
     - While the fast charge is on, the gate sees 1/gm3 and the tone is held low, so the wake time
       is the fast-charge delay. A 200 ns delay grows to about 400 ns at ff, wcs passives, 85 C and
       1.32 V.
     - Risks wake at a crossing
     - The fast charge ends just past the iref-limited charge (70 to 120 ns at tt), and the delayed
       enable is squared up by two inverters.
     - Row wake; the crossings are recorded with the closing of the corners.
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
     - Comes with the drawn core (a fault with a command and its expected message).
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
     - ``make detector-check``, run by ``make check``. The planted fault detector_load_resized
       resizes the detector load without a new constant, and the check must refuse it.

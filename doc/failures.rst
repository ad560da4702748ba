Design failures
===============

Each failure met while the macro was sized and its benches were written, with its cause and the fix
that was taken. Figures are from schematic simulations at the corner named.

Core
----

Silent noise source resistor
   The noise bench first gave the 50 ohm source resistor ``dtemp={16.85-temper}``. ngspice then
   treats the resistor as behavioural, and its noise vanishes from ``.noise`` with no warning. The
   bench now reads the resistor's temperature after the operating point and sets ``dtemp`` with
   ``alter``, and it prints ``source_temp_k``, the source temperature recovered from the source's
   noise and the transfer, which reads 290 K at every corner.

Fast-charge gate in its dead zone at ss_cold
   With the first transmission gate (1 um NMOS, 2 um PMOS) both halves sit near threshold at
   ss_cold, where the bias is 0.63 V: 8.8 Mohm and 19.5 kohm. The gate node then lagged the bias
   node by tens of millivolts when the fast charge ended, and the rest would settle through Rb.
   The halves are now 12 um and 24 um (1.6 kohm at ss_cold). The wider NMOS also cancels most of the
   charge that the PMOS injects as it opens, which drops from 4 to 5 mV to about 2 mV.

Too much charge at wake
   The first core (Cin 2 pF, Ccas 1 pF) needed about 3.4 pC from iref at tt before the gain
   settled. Cin of 1.5 pF and Ccas of 0.75 pF bring it to about 2.6 pC, for 0.2 dB of gain and
   0.03 dB of noise figure.

Wake-up
-------

Transient gain offset from the .ac gain
   The first wake bench took its final amplitude from the .ac gain. With gear integration at 24
   steps a cycle, the settled tone of the transient sits 0.3 to 0.4 dB away from the .ac value, and
   halving the step only halves the offset. That error would have moved every wake time. The final
   amplitude now comes from a separate transient that starts settled with en held high, with the
   same step as the wake run, so the two share their integration error. It agrees with the end of
   each enabled slot within 0.015 dB at every corner. The .ac gain is still printed as a
   cross-check.

Second wake faster than the first
   On the first core, the second wake took 3.7 ns against 52 ns for the first, because the bias
   node stayed charged through standby. The reworked core pulls the bias node and the iref input to
   vss while en is low, and both wakes now match within 1 ps.

Detector and mux
----------------

Detector output at the edge of the mux dead zone
   The first detector (a separate 50 uA PMOS reference and an 8 um load) sat at 0.41 V at
   ss_cold, at the edge of the band from 0.45 to 0.65 V where neither half of a transmission gate
   conducts at 1.08 V. A narrower load with a higher overdrive puts the output at 0.35 V there.

Detector too slow into the tester
   The second detector (2 um load, 1 kohm filter) drove the tester's 10 pF through about 2.5 kohm,
   a 4.8 MHz corner with a time constant of 33 ns. The squarer is now biased from the load node, so
   both share the sink current and the output resistance is 1/(gm_load + gm_squarer), about 660
   ohm. The corner is 13 MHz and the 50 uA reference branch is gone.

Tank damped by the integration step
   Gear integration at 17 ps steps damped the tank by 0.37 dB against .ac, which appeared as
   test-mode gain error. The testmode transient runs at 6 ps steps, where the difference is
   0.01 dB.

Detector baseline not settled
   The baseline V0 still drifted by 40 uV (1.7 % of the step) 140 ns after tm rose, while the
   tester's capacitance moved away from 0.8 V. tm now rises at 20 ns and V0 is read 150 to 180 ns
   later.

Measurements
------------

Input device not found by the gate-term measurement
   The first gate-resistance measurement looked for the instance XM1 with its case as written, and
   the core names it Xm1, so ``make`` stopped with "no instance XM1". SPICE names are not case
   sensitive, and the measurement now compares them that way. A test reads a lower-case instance.

First detector constant unreadable
   With no committed constant, the testmode post failed, and ``signoff sim`` then shows none of a
   failing post's figures, so the first constant could not be taken from its output. With no
   constant file, ``make detector-constant`` now reads k_measured from the post's own log, whose
   path signoff names in its failure message.

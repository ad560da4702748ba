Design failures
===============

Each failure met while the macro was sized and its benches were written, with its cause and the fix
that was taken. Each figure names its corner and whether it comes from the schematic or the extracted
core.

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


Input match lost after extraction
   With the drawn core in place of the schematic, S11 rose to -7.9 dB at tt and -7.0 dB at
   ss_cold. The gate node g1 carries 68 fF of wiring in the drawing against the 20 fF estimate
   (Cin's bottom plate over M1's gate bar, the gate bars' stack to Metal5, and the wires to Rb and
   the fast-charge gate), so the input loop tuned low. Lg went from 13.75 to 11.5 nH and Ls from
   0.52 to 0.56 nH, which gives -20.2 dB at tt and -15.7 dB at ff_hot on the extracted core. The
   extra capacitance on g1 and on M1's drain also costs about 1.3 dB of gain at tt.

Two-tone IIP3 short with the first tank load
   With Rl at 120 ohm the two-tone IIP3 of the transistors was -14.7 dBm at ff_cold and -13.9 dBm
   at tt, under the stretch row's -12 dBm, while the gain kept 4.9 dB of room at ff_hot. The
   quad's switches near threshold make the IM3 current, which goes as the tank swing cubed and
   flows into the same tank, so the input IIP3 rises about 1.5 dB for each dB of tank resistance
   taken off, and the gain falls 1 dB. Rl was shortened in three attempts. Each bound that the
   high-gain mode keeps (IIP3 at least -12 dBm from the transistors' two tones and from the model,
   gain at least 13.5 dB, NF at most 3.0 dB) was read at the five corners on the extracted core.
   The transistors' IIP3 comes from two tones 10 MHz apart at -60 dBm each, the model's from the
   cubic that the model bench fits (read 5 to 25 ns after the tone starts, as it then was), and gain
   and NF from the model bench's port and noise decks. Rl carries no DC, so the active power is
   the same in every attempt: 3.07 mW at tt (2.65 to 3.51 mW over the corners).

   .. list-table::
      :header-rows: 1

      * - Rl
        - Figure
        - tt
        - ss_hot
        - ss_cold
        - ff_hot
        - ff_cold
      * - 120 ohm (l 9 um), landed
        - IIP3, transistors / model (dBm)
        - -13.90 / -13.44
        - -12.55 / -11.83
        - -9.18 / -7.75
        - -12.30 / -11.94
        - -14.73 / -14.33
      * -
        - gain / NF (dB)
        - 18.14 / 1.94
        - 18.77 / 2.25
        - 19.94 / 1.47
        - 15.88 / 2.42
        - 17.40 / 1.58
      * - 93 ohm (l 7 um), attempt 1
        - IIP3, transistors / model (dBm)
        - -11.26 / -10.77
        - -9.67 / -8.81
        - -7.30 / -6.51
        - -9.95 / -9.52
        - -12.11 / -11.68
      * -
        - gain / NF (dB)
        - 16.49 / 2.01
        - 17.10 / 2.33
        - 18.19 / 1.52
        - 14.39 / 2.51
        - 15.77 / 1.64
      * - 78 ohm (l 6 um), attempt 2
        - IIP3, transistors / model (dBm)
        - -9.56 / -9.02
        - -7.72 / -6.65
        - -6.35 / -5.88
        - -8.49 / -7.94
        - -10.42 / -9.95
      * -
        - gain / NF (dB)
        - 15.43 / 2.06
        - 16.03 / 2.38
        - 17.08 / 1.56
        - 13.44 / 2.58
        - 14.73 / 1.68
      * - 85 ohm (l 6.5 um), attempt 3
        - IIP3, transistors / model (dBm)
        - -10.45 / -9.94
        - -8.75 / -7.81
        - -6.82 / -6.20
        - -9.24 / -8.77
        - -11.31 / -10.86
      * -
        - gain / NF (dB)
        - 15.98 / 2.04
        - 16.59 / 2.35
        - 17.66 / 1.54
        - 13.94 / 2.54
        - 15.28 / 1.66

   Attempt 1 left the transistors 0.11 dB short at ff_cold, and attempt 2 left the gain 0.06 dB
   short of 13.5 dB at ff_hot. Attempt 3 is kept: 0.69 dB of IIP3 room at ff_cold and 0.44 dB of
   gain room at ff_hot. Its NF shares at ff_hot, the worst corner, against the landed core: Lg
   0.77 dB (0.79), Rl 0.46 dB (0.34), M1 0.37 dB (0.38), the gate term 0.03 dB (0.03), Rb
   0.015 dB (0.015). Only the tank load's share grew. The project's own rows gain_room, nf_room,
   s11_room and power_room now hold these bounds in every sign-off run.
   The layout keeps Rl's top end under the vdd bar, so the out strap lengthens as Rl shortens: the
   first drawing moved the vdd bar with Rl and cut the PMOS mirror's well from vdd (LVS).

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

Detector constant moved with the supply header
   Once the detector's NMOS enable switches gave way to a PMOS header, the sink's drain sat at the
   detector output instead of behind two switches. Its current rose from 190 to 233 uA at tt
   through DIBL, and the constant fell from 0.350 to 0.252 V/V^2. The constant was measured again;
   the test-mode error stays within 0.62 dB at the five corners.

Detector's own bench read the constant high
   The drawn detector's bench first fed iref into a diode-connected copy of the core's mirror
   finger (4 um, L 0.13 um) from the 50 uA bench reference. Its drain then sat at its own Vgs,
   0.54 V at tt, where the core holds M3's drain under M3C at 0.30 V, so through DIBL iref sat
   17 mV low, the sink ran light and K read 0.332 V/V^2 against 0.288 V/V^2 with the core's mirror
   input, 0.62 dB high at tt (schematic). The bench now carries a copy of the core's mirror input
   and its cascode bias, device for device, and a test holds the copy equal to the core's devices.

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

Noise shares lost with the extracted core
   The noise bench named the core's devices (``xm1``, ``xrb``, ``xrl``) in its ``let`` lines. The
   extracted netlist numbers devices afresh (``X12`` for Rb) and splits M1 into 48 one-finger
   devices with drain and source in either order, so every run failed. The bench now writes
   every device's spot noise to an ASCII raw file, and its post finds M1, Rb and Rl by their
   connections in the bench's own netlist.

Junction areas printed from a device name
   The sp bench printed M1's junction areas from the kit model's instance parameters, which
   exist only in the schematic. The extracted netlist gives each finger its own areas, so the
   print was dropped.

Fault patch left behind the gs pin
   When gs was added to the macro's subcircuit line, the fault patch that swaps the gate and
   source coils kept the old line as its context, so ``git apply --check`` refused it on the
   netlist. The patch now carries the line with gs, and a test applies every fault patch to the
   tree.

Standby run with tm high lost the supply
   The second standby transient took tm high to ``$supply``, but the bench saved only ``i(vdd)``,
   so ``v(vdd)`` did not exist and ngspice stopped with "no assignment found". The bench now saves
   ``v(vdd)`` and reads it after an operating point.

Model and its fit
-----------------

Input loop fitted as a zero capacitance
   The first series R-L-C fit solved for L and 1/C in SI units, whose columns differ by 20 orders
   of magnitude, and returned 1/C of -3e-32. The fit now solves for the two reactances at
   2.44 GHz, with frequency scaled to the centre.

Second noise run read from a plot that was not there
   The fit's noise deck selected the second noise run's spectrum with ``setplot noise3``, which
   does not exist, since a noise run leaves its spectrum as the current plot. The deck now reads
   each spectrum straight after its run.

Bench reference drawn from the model's supply
   The model's decks fed iref with ``Iref vdd iref 50u``, which added 50 uA to the supply current
   of the packet-timing record (80.6 uA at 1.2 % duty, against 30.6 uA without it). The reference
   now comes from ground, as the transistor benches take it from a supply of its own.

Enable edges rounded to 10 ns
   The packet-timing schedule wrote its PWL times with seven digits, which rounds a time of 14 ms
   to 10 ns, so the wake times spread by 9 ns around the first-order 94.6 ns. The times are written
   to 13 digits, and the long-gap wakes read 94.4 to 94.5 ns.

Model's wake time read short
   The model bench's wake run was cut from 350 to 250 ns, for the transistors, whose 1 dB wake
   time read the same to the picosecond. The model shares the run, and its single time constant
   (up to 55 ns) is still 0.2 dB short of its final over 200 to 250 ns, so its final read low and
   its wake time 0.4 to 8.2 ns short. The model's wake run keeps 350 ns, under a second of CPU.

Cubic fitted with the large-signal levels
   A first fit took the small-signal gain, the cubic, the knee and the limiter together from every
   level. Its cubic moved with the large-signal shape and read the IIP3 1.5 dB away from the
   small-signal levels' own cubic at ff_hot and 1.4 dB at ss_cold. The cubic and the small-signal
   gain now come from the small-signal levels alone, and only the knee and the limiter from the
   rest.

Settled cubic against two tones
   The quad's IF nodes re-bias under a tone in about 75 ns at tt. The cubic read 330 ns after the
   tone starts gave an IIP3 of -10.2 dBm at tt, 3.7 dB above two tones 10 MHz apart (-13.9 dBm),
   whose 10 MHz beat the IF bias follows by about a fifth. Read 20 to 40 ns after the tone starts,
   the cubic gave -13.0 dBm at tt, still 0.9 dB above two tones. The small-signal levels are now
   read 5 to 25 ns after the tone
   starts, as early as the input loop allows, which gives -13.4 dBm at tt and the model within
   0.4 to 0.9 dB of the transistors' two tones at four corners (1.3 dB at ss_cold). The
   large-signal levels stay settled, as a CW tone sees them.

Model's two-tone IIP3 above the transistors' at ss_hot
   With the tank at 85 ohm the cubic read 5 to 25 ns after the tone starts put the model's
   two-tone IIP3 1.08 dB above the transistors' at ss_hot (-7.67 against -8.75 dBm) and 0.51 to
   0.66 dB above at the other corners. Reading the cubic in 12-cycle windows along the first
   100 ns showed why. It grows over the first 10 to 14 ns at tt and ss_hot and falls after as the
   IF nodes re-bias, so a 49-cycle window from 5 ns averages over both. A complex cubic was ruled
   out first: the early runs' phase moves by under 3 millidegrees up to -45 dBm, which changes the
   IIP3 by under 0.08 dB. The cubic is now read over 12 cycles from 9.8 ns, where it peaks at tt
   and ss_hot, and the model's two tones lie 0.44 to 0.87 dB above the transistors' at the five
   corners (``make records`` on commit a106fa7). The small-signal runs end at 37 cycles in place
   of 62. The model stays memoryless, so the rest of the gap is the IF bias following the 10 MHz
   beat, which it cannot carry.

Model's two-tone products inexact
   The model converges in one or two Newton steps, so the compression deck's reltol of 1e-6 on
   the 1.2 V at out left its two-tone products, 95 dB under the tones at -60 dBm, inexact: the
   model read -12.7 dBm where its cubic gives -13.0 dBm, and the IM3 slope read 3.07. The
   record runs the model's two tones at reltol 1e-9, which reads -12.99 dBm at -70 dBm.

Low-gain network 1 dB off
   A first low-gain model kept the tank fitted in high gain and shunted the control node with a
   resistor alone, sized to the residual that gm carries. On the network fitted at ss_cold it read
   the low gain 1.05 dB under the transistors' (-0.61 against +0.45 dB). The high-gain tank carries
   the load of the open series switch and of the input device's feedback (0.95 mS and 104 fF at
   ss_cold), which low gain takes off: 0.45 dB of the miss. The residual lagged V(rfin) by 78
   degrees where the transistors' lags by 113, the input device's degeneration adding its own lag,
   and it adds to the series path nearly in phase: the other 0.6 dB. The model now takes the tank's
   change from Y22, and the shunt as an R-C from the residual's magnitude and phase, which leaves its
   low gain at 2.44 GHz as the transistors' and its S11 within 0.06 dB of theirs over the band at
   the five corners. These figures come from the model bench on commit 624c3fb, simulated with the
   low-gain devices as schematic beside the extracted core of commit 6d2afc5; the first network's
   gain is worked out from its equations with that run's fitted parameters and ports.

Model bench over its CPU budget
   With the low-gain runs the model bench took 4.8 CPU-minutes at ss_cold and 4.6 at ff_hot, in
   the configuration named below, over the 3 minutes a corner that lets the model fault rerun it
   at every corner. Four tones at -30 to -10 dBm of 44 s each took 176 s; the transistors' wake
   ran under truncation-error control at about 30 points a cycle, 56 s. The wake now runs at a
   fixed trapezoidal 12th of a cycle, the fit leaves out -30 dBm, whose gain it gives within
   0.017 dB without it, and the transistors' tones run at 16 steps a cycle in place of 24, which
   moves their P1dB 0.12 dB at most; the fit's source gives each figure beside its count. The
   bench takes 2.4 to 2.5 CPU-minutes at the five corners (commit 624c3fb, low-gain devices as
   schematic beside the extracted core of commit 6d2afc5).

CI over its 30 minutes
   The first CI run with the gain step (a fresh clone of commit 2fed56f, empty HOME, 8 cores) ended
   SIGNOFF PASS on both configurations but took 51 min: the whole macro's rows 1702 s and its
   faults 963 s. The wake bench ran 17 to 19 min a corner, twice its time before, since high gain
   at -10 dBm cut the steps to a few ps; the testmode transient, 600 ns at 6 ps, ran 15 times (five
   corners and ten mismatch samples) at about 5.7 min; and the faults run one after another inside
   each fault, so the model fault refitted the model at five corners in 16 min, and the detector
   fault ran the testmode bench twice, 10 min. Before the sign-off, pytest and the detector check
   ran alone for 6.5 min. Now the wake deck runs at reltol 1e-3 (the same wake and gs times, gains
   0.09 dB lower, three fifths of the CPU), the testmode and strong transients at 8 ps with the
   low-gain reading 80 ns shorter, the model fault is caught by the model's own check on a
   committed tt fit in seconds, and `make check` runs its parts side by side: 27 min on commit
   e3a4d05. The same code took 31.5 min on commit 27177d9 (documents only changed), with every
   bench 20 to 30 % slower on the machine that day (the model bench 4.3 CPU-min at ss_cold against
   2.5), so the testmode and strong transients now run at 10 ps, about half the CPU of 6 ps, with
   the detector constant within 0.0001 V/V^2 of it at tt: 25.4 min on commit d6172da.

Records with the gain step
   ``make records`` on commit e3a4d05 (a clean clone, run alone after CI) wrote a compression
   record with failures. At ff_hot the low gain compresses 0.91 dB at +10 dBm, the sweep's highest
   level, and the generator fails the corner, so neither mode is recorded there. The low gain's
   two tones at -15 dBm a tone give IM3 slopes of -1.0 to 6.5 at tt, ss_hot and ff_cold, which
   were taken for the transient's numerical floor, and only ss_cold reads a slope of 3. The
   packet-timing record's model run, at reltol 1e-5, failed its operating point ("timestep too
   small" on vdd's branch) with the model's low-gain equations, so that record is still the one of
   commit a106fa7. An earlier run of the same command beside a CI run, at nice 19, timed out in
   the model bench at every corner and was discarded.

   The causes, found on the model bench at ff_hot and at tt on commit 7f6862f (core, detector and
   mux extracted) and the record's runs on its transistors and fits. On this design the low gain's
   settled tones at ff_hot compress 0.55 dB at +6 dBm and 1.12 dB at +8 dBm (P1dB +7.67 dBm), and
   +16 dBm no longer settles (0.013 dB between its last two windows). The sweep now climbs from
   0 dBm in 2 dB steps until the gain has fallen 1 dB, to +14 dBm at most, and a corner that does
   not fall 1 dB there is recorded as a bound; a failed mode no longer takes the other's figures
   with it. The -15 dBm products were not the solver's: at reltol 1e-7 they read as at 1e-6 to
   0.001 dB. The low gain's IM3 passes a null near -10 dBm at tt, where its fifth order cancels
   its third; its slope is 1.4 from -20 to -15 dBm and 3.8 from -5 to 0 dBm, and 3 only at small
   signal (2.89 from -35 to -30 dBm at tt, 2.95 at ff_hot). The two tones now sit at -35 and
   -30 dBm at reltol 1e-8, where the products, 133 dB under 1 V on out, read the same at 1e-9,
   and an IIP3 is quoted only where both slopes lie within 2.7 to 3.3: +8.77 dBm at tt, +8.39 dBm
   at ff_hot. The packet-timing deck left rfin and out to the model: with gs low nothing holds rfin
   at DC (a singular matrix), and V(out) - V(vdd) is round-off, whose derivative the low-gain
   tank's low * dctank * ddt(V) makes an unknown of its own even while low is 0; its truncation
   error took the step to 1e-20 s at 20 ps. The deck now holds rfin by the source's 50 ohm and out
   at vdd, which carry nothing without a tone, and reads the wake times and currents of a model
   compiled without that term, in 7 s. Rewrites of the term that compute the same (its capacitance
   on a copy of the tank's voltage, its charge scaled, the product rule) let the packet timing run
   but left the model's two-tone runs at reltol 1e-9 unconverged, so the model is unchanged.

   What the trial records show, and stays open: the model's low-gain cubic conductance, fitted to
   one tone at +4 dBm, puts its two-tone IIP3 5.0 dB (tt) and 10.3 dB (ff_hot) above the
   transistors' small-signal one, and its P1dB 2.9 dB above theirs at ff_hot, where the
   transistors compress faster above +4 dBm than a cubic does.

First records all failed
   The first ``make records`` recorded every corner as failed. The record generators ran ngspice
   in the run folder with the deck's path relative to the project, and loaded the model's compiled
   file by a relative path, so ngspice found neither. The runner now passes the deck's name within
   its folder, and the compiled model's path is resolved.

Records marked with uncommitted changes
   The first records on the 85 ohm tank named their commit "with uncommitted changes", because a
   document was edited while ``make records`` ran and each generator reads the tree's state when
   it writes. The records were thrown away and made again with the tree left untouched until
   ``make records``, ``make crossings`` and ``make detector-record`` had written theirs.

Compression deck's own errors
   Four errors of the compression deck were found on its linear stand-in. Linear interpolation
   attenuated a tone by 0.07 %, so tones are resampled by a cubic spline. Truncation-error control
   shrank the step fourfold at -10 dBm and made the levels of a linear circuit disagree by 0.004 dB,
   so the step is fixed at a 24th of a cycle. A cosine start put the source voltage across the
   input capacitor in the operating point and read the gain 0.1 dB low at -45 dBm, so the tone
   starts as a sine. A cubic-only fit over -55 to -45 dBm read k3 11 % low, so the small-signal fit
   carries a Vs^4 term.

IM3 slope of 2
   The first two-tone figures divided the products by the source amplitude as gains, so the IM3
   slope read 2 dB per dB. Products are now output amplitudes, and a test recovers the IIP3 of a
   sampled cubic.

Gain step
---------

The figures of this section come from short sp and noise runs with the gain-step devices as
schematic, appended to the core extracted from its drawing before the step (commit 6d2afc5).

A path beside a matched M1
   With M1 still presenting 50 ohm at rfin, a switched path from rfin into the tank reaches at
   most -2.4 dB of low gain at ss_cold, where the tank is about 93 ohm (rfin then sees 50 ohm in
   parallel with the tank). The step would be 20.1 dB there, over the 20 dB bound, and a tap at
   rfg, where the input loop's voltage is highest, left S11 near -2 dB. The low-gain mode now
   grounds rfg, so the gate coil becomes a shunt inductor at rfin and M1's input leaves the match.
   The low gain is then -1.5 dB (ff_hot) to +0.4 dB (ss_cold).

Steering M1's current needs M2 switched
   A steering cascode beside M2 with its gate at vdd takes M1's current only while M2's gate sits
   below the steered node. At ss_cold the cascode gate is at 0.92 V and the steered node near
   0.5 V, so M2 stays on. Switching M2's gate off shares Ccas's charge with the mirror's cascode
   copies at every return to high gain and lifts the reference pin. This was analysed by hand and
   not built; the rfg shunt leaves M1's current where it is.

Shunt switch too wide
   A 90 um switch on rfg took the high gain at ff_hot from 13.93 to 13.25 dB, under the 13.5 dB
   of gain_room, and S11 to -10.6 dB, since its junction detunes the input loop at its
   highest-impedance node. At 24 um it costs about 0.15 dB and leaves 0.09 to 0.18 of the high
   gain's gate swing, which keeps M1 linear at -8 dBm.

Low-gain match at ss_cold
   Without a pad, the low-gain input was 86 + j42 ohm at ss_cold (S11 -8.3 dB), because the quad
   is open there and the tank is at its highest. The switched 200 ohm pad brings S11 to -13.0 dB
   at ss_cold and -17.5 dB at ff_hot, and the step to 15.2 to 16.9 dB.

Gain select drew current from a floating gs
   The first gain select put an inverter on gs ahead of a NOR with enb, so the inverter was powered
   in standby. With gs at mid-rail it drew 33.5 uA at ff, 85 C and 1.32 V (review finding H1). The
   gain select is now a NAND of gs and en followed by an inverter; with en low the NAND's NMOS stack
   is open, and the standby bench reads 0.209 uA at ff_hot with gs at half the supply (row
   standby_gs_mid, on commit 2fed56f).

Gate resistor on the series switch
   A 20 kohm gate resistor on each of the three switches (review finding H3) let the series
   switch's gate float at RF, so its Cgd and Cgs in series coupled rfin to nc, and through Cc to the
   tank. On the sp bench with the devices as schematic beside the old extracted core, the high gain
   fell from 13.745 to 13.682 dB at ff_hot and mu from 2.09 to 1.86 at ss_cold. Without the series
   switch's resistor, with the two shunt switches' kept, the gain read 13.752 dB at ff_hot and the
   NF 2.573 dB, as with none. The series switch's gate is on low, and its conduction on the tank's
   negative peaks in high gain above about -15 dBm stays (doc/design_review.rst, H3).

Layout
------

Instances placed turned
   ``db.DTrans(10, 0)`` with whole numbers is read as a rotation code, so instances landed
   rotated. Instances are placed with ``DTrans(rotation, mirror, DVector(x, y))``.

Wrong device size read from the PCell
   The kit's nmos PCell draws Activ as several boxes, so reading the first box gave a 0.3 um
   device. Each layer of a placed PCell is merged before it is read.

Bent Rb failed LVS
   The rppd PCell's l is per segment. Magic adds 1.18 um per bend and the model 0.73 um, so five
   segments of 38 um with four bends extracted as 194.7 um, 2.5 % over. Rb is six segments of
   30.87 um with five bends (191.1 um to Magic, 188.9 um to the model), and the schematic gives
   the same l and b, so it simulates what is drawn.

Metal1 notch at the guard ring's corners
   Each ring side's Metal1 stopped 0.05 um short of the corner and left a notch (M1.b). The side
   Metal1 runs through the corners.

Metal2 buses too close
   The iref and g1 buses south of the ring were 0.20 um apart (M2.b); they are 0.25 um apart.

Via1 at the end of a widened strip
   216 Via1s sat 0.04 um from the end of the 0.21 um pad, past which the strip narrows to
   0.16 um (V1.c1). Via rows on strips keep 0.05 um from the pad's ends.

Via-stack pads under the minimum area
   A 0.30 by 0.29 um pad on the PMOS gate bar was under the 0.144 um2 minimum of Metal2 and
   Metal3. The pads are taller.

Series switch's strips coupled rfin to nc
   Drawn from the kit's nmos PCell, Xse's rfin and nc Metal1 strips ran side by side over the
   full 4 um fingers and coupled 4.7 fF across the open switch, which fed the tank back to rfin
   through Cc. On the sp bench at ff_hot with the core extracted, the high gain read 13.61 dB,
   and 13.68 dB with that one coupling taken out of the netlist. Xse is now drawn by hand with
   rfin contacted on the lower half of each finger and nc on the upper half, so that their Metal1
   never face each other (0.6 fF); the gain reads 13.67 dB. The C-only extraction cannot see the
   cost: half the contacts and 2 um of silicided diffusion to each far half add about 3 ohm to
   the switch's 16 to 22 ohm (a hand estimate), which would lower the low gain by about 0.15 dB.

Bent gate resistors failed LVS
   Rgsh and Rgpad, drawn as two segments with one bend but written as 38 um straight, extracted
   as 38.45 um (1.2 % over), and Rnc in four segments as 97.36 um. The schematic now gives each
   the l and b that the PCell takes (the model's length is unchanged), as for Rb.

Via arrays of the out joint too large
   A Via3 and Via4 array of 8 rows joining the out plane to Cc's bottom plate broke V3.b1 and
   V4.b1 (wider space in arrays over 3 by 3). The joint is two rows along Cc's edge.

Delay resistor off the grid
   The wake cell's delay resistor was first drawn in segments of 20.702 um, for 385 um exactly as
   the model counts a bend. The PCell then put the resistor's PolyRes, pSD, SalBlock and EXTBlock
   off the 5 nm drawing grid, which DRC refuses. The segments are 20.7 um: 384.96 um to the model,
   0.01 % short.

pSD notches between the wake cell's PMOS
   Each PMOS PCell draws pSD 0.18 um past its Activ, so with 0.5 um between the wake cell's PMOS
   their pSD stood 0.14 um apart (pSD.b, 0.31 um). One pSD rectangle covers the PMOS row.

Delay cap's plate on a net of its own
   The stack from the wake cell's tie row to the delay cap's bottom plate stood 0.1 um past the end
   of the tie row's Metal1 (M1.b), and LVS found the plate on a net of its own. The tie row runs on
   under the stack.

Detector output followed the supply
   The detector's output sits one PMOS Vsg below vdd, so the test pin alone followed the supply at
   0.93 to 0.95 V/V, and 1 mV of supply between the two readings moved the inferred gain by 1.3 to
   3.0 dB. Read as vdd - test, the residual was still 0.035 to 0.062 V/V (operating points at vdd
   and vdd + 1 mV, five corners, schematic detector), from the sink's DIBL: its drain is raw,
   which moves with vdd, and one 0.13 um device gave 100 to 114 uA/V. Lengthening a single sink to
   0.5 or 1 um cut that to 17 to 58 uA/V at the four other corners but spread its current over
   184 to 341 uA, since a long device's threshold no longer tracks the core's 0.13 um mirror
   finger, and at ss_cold its larger current pulled raw down toward the sink's triode edge
   (146 and 343 uA/V). The sink is now two of the
   mirror finger's shape in series, 8 fingers each: 34 to 43 uA/V, 193 to 221 uA over corners,
   and a residual of -0.011 to +0.013 V/V with the header's own share. The testmode bench steps
   the supply 1 mV between V1 and V1s; row testmode_supply holds the change at 0.3 dB.

Low gain unsettled after the supply step
   With the supply stepped up from 320 to 410 ns and back at the gs edge, the low gain's two
   windows (60 to 120 ns after the edge) differed by 0.025 dB against the bench's 0.02 dB, and
   the reading at V1s, 60 ns after the step, was 0.5 % of the step from its final value: the
   reading follows a supply step with a time constant of about 12 ns at tt, slower than the
   detector's filter alone. V1 is now read at 270 to 300 ns, the supply steps at 300 ns, V1s is
   read 90 ns after it (0.05 %), and the supply comes back at 420 ns. With gs rising at that same
   moment the low gain still moved 0.012 dB at tt between its windows, and 0.020 dB with a smaller
   coupling cap (a planted fault's run), against the 0.0004 dB of the bench without the supply
   step: gs now rises 30 ns after the supply is back, and V2 is read 100 to 130 ns after gs. The
   run is 580 ns long against 520 ns.

Detector fault no longer reached the benches
   The planted fault that resized the detector's load in the schematic alone passed the constant's
   freshness check once the detector was drawn: the whole macro's benches simulate the extracted
   detector, so the schematic's change never reached them (CI on commit 9ef4163, faults 4 of 5).
   The load's finger cannot be resized alone in the drawing, since the load and the squarer share
   one diffusion with their dummies. Cutting the stacked sink from 8 to 6 fingers a device, in the
   schematic and the drawing alike, passed DRC and LVS, but its lower current slowed the detector
   so that the testmode bench's low-gain settling check failed first (0.026 dB against 0.02 dB)
   and the check never printed the stale constant; 10 fingers did not fit the drawing. The fault
   now cuts the coupling cap from 8.2 to 6.2 um a side in both, which DRC and LVS pass and which
   leaves the detector's settling alone.

Gain-select fault in the schematic alone
   With the wake cell drawn and its layout key in the benches' file, the planted fault that swaps
   the gain select's NAND and inverter outputs in the schematic alone would no longer reach the
   benches, which simulate the extracted cell. The fault now also labels the port low on the
   NAND's output in the drawing and leaves the inverter's output unlabelled, which matches the
   swapped schematic, so DRC and LVS pass and the row gain must catch it.

Crossings' wake bench timed out under load
   ``make crossings`` on commit 7580bfc ran beside ``make plots`` (three detector sweeps and the
   tt benches) and a worker's record runs, and the wake bench at ss_hot_high_bcs had not finished
   after its 20 minutes, so the rows wake, function and gs_edge were not measured at any crossing
   and the record's verdict is FAIL; every other row, the low-gain ones and testmode_supply
   among them, passed at all four crossings. The record must be made again alone.

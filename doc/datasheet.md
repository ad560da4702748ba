# saclna datasheet

saclna is a 2.44 GHz low-noise amplifier macro for a duty-cycled radio receiver, on IHP SG13G2 with
sg13_lv MOS, for a supply of 1.08 to 1.32 V and a temperature of -40 to 85 C. It is a
cascode common-source amplifier with inductive source degeneration, whose tank drives the mixer
switch quad of the next stage. A cascode current mirror takes a 50 uA reference and biases the input
device at 48 times that current. A fast-charge path brings the bias up within about 120 ns of
enable, and power-down switches cut the core, the bias and the detector in standby. A gain step of
15 to 17 dB on pin gs takes strong signals up to -10 dBm and beyond: in low gain the inner end of the
gate coil is grounded, so the input device stays biased but carries almost no signal, and a switched
passive path carries rfin into the tank. For production test, a squaring detector on the tank or a
replica of the bias current can be put on one DC test pin. The gate, source and tank coils (11.5, 0.56 and 24 nH) belong to the macro's netlist as lumped
models with a Q of 15, and the drawn core does not contain them.

Every figure below names the run that made it. In the runs on commit 084de38 and later all four of
the macro's own cells (the core, the wake-up cell, the detector and the mux) are the drawn layouts,
extracted (capacitance only), while the mixer quad, the next stage, is a schematic with junction
areas; runs on earlier commits, named as such, had fewer cells drawn (the core alone before commit
9ef4163, then the core, the detector and the mux). Runs made with `plots/saclna_plots.toml` use its corners tt_cold and
tt_hot, which are tt at 1.2 V and -40 or 85 C.

## Pins

| pin | type | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rfin | RF input | from a 50 ohm source at DC 0 V, with the DC block inside the core |
| out | RF output | the tank, at vdd through the tank coil, which drives the mixer quad and the detector |
| en | CMOS input | enable, low for standby |
| tm | CMOS input | test mode select. With en high, high puts the detector voltage on `test` and low puts the replica current there |
| gs | CMOS input | gain select. With en high, low is high gain and high is low gain; with en low it does nothing and draws no current at any level. Drive it to a rail while en is high |
| iref | bias input | 50 uA into the pin from an on-chip PMOS mirror off vdd (see below) |
| test | DC output | detector voltage, read from vdd by a differential voltmeter, or replica current into a tester held at 0.8 V |

## Modes

| en | gs | tm | mode | what is on |
|---|---|---|---|---|
| 0 | either | either | standby | nothing, since core, bias, replica and detector carry no current and iref is pulled to vss |
| 1 | 0 | 0 | active, high gain | amplifier, with the replica current flowing into `test` |
| 1 | 1 | 0 | active, low gain | amplifier biased as in high gain, its gate coil grounded at the inner end, rfin switched into the tank through Cc, and a 200 ohm pad across rfin |
| 1 | either | 1 | test mode | amplifier in the gain that gs selects, and detector, with the detector voltage on `test` |

Every row of the specification is taken in high gain (gs low). The low-gain mode has the project's
own rows, listed under Results.

In standby the detector is cut from vdd whatever the level of tm, and its path to `test` is open. The
sign-off benches hold `test` at 0.8 V in active mode, and other terminations of the pin are not
simulated.

### Sequencing

1. Keep en low while the supply comes up. The reference may be off.
2. Turn the reference on and let it settle before en rises. The bias is charged from iref alone, so
   every wake-up time below assumes 50 uA at the enable edge.
3. Raise en with an edge of about 1 ns (the benches drive it through 200 ohm). For the first tens of
   nanoseconds the fast-charge switch ties the gate to the mirror, and the gain sits about 4 dB low
   at tt. An RC delay inside the macro then ends the fast charge, and the gain settles within 1 dB
   of its final value. The specification's limit is 400 ns. The wake bench reads 94.3 ns at tt and
   120.1 ns at ss_cold (`signoff sim signoff/saclna.toml wake --corner C --samples 0`), the same
   for both wakes.
4. Lower en for standby. The delay is discharged within 20 ns, so a wake-up after 200 ns of standby
   takes as long as the first. The wake bench covers exactly that case.
5. For test mode, raise tm while en is high, and allow the settling times of the tester procedure.
6. gs may be set before en rises or changed at any time while en is high, also inside a packet's
   preamble: the gain is within 1 dB of the new mode's within 2.0 ns of a gs edge at -10 dBm, at
   every corner (row gs_edge, limit 200 ns). A wake with gs high settles as one with gs low.

The reference can stay on in standby. Its 50 uA then flows to vss through the core's power-down
switch on iref, and it is not included in the standby current, which is specified with the
reference off.

## Reference current

The reference is 50 uA into `iref`, from a PMOS mirror off vdd on your chip. The pin is the gate and
drain of the bias mirror's input device, so it sits at the device's gate voltage. The sp bench reads
it at 0.469 V (ff_hot) to 0.645 V (ss_cold) over the five sign-off corners
(`signoff sim signoff/saclna.toml sp --corner C --samples 0`). Your mirror therefore sees as little
as 0.435 V between vdd and the pin (ss_cold, 1.08 V), and it must keep its current there. The
sign-off's own row iref_headroom requires at least 0.3 V at every corner.

The core pulls the pin to vss in standby, and the reference charges the pin from 0 V at every wake.
The pin may therefore carry at most 2 pF, which the wake bench places on it. Charging 2 pF to the
pin's 0.56 V at tt takes the 50 uA about 22 ns.

The two-port stays stable with a bond wire and board on the pin. The sign-off row stability_iref_pin
puts 1.5 nH and 20 pF there and reads a least mu of 1.96 from 0.1 to 10 GHz at tt (sp bench, as
above). That capacitance is ten times the 2 pF allowed for the wake-up time, so a reference brought
in from off chip is covered for stability and not for the wake-up time.

## Gain step

gs high with en high selects low gain. A switch grounds the inner end of the gate coil (rfg), so the
gate coil becomes a shunt inductor at rfin and the input device, still biased as in high gain, sees
0.09 to 0.18 of its high-gain gate swing. A switch and a 1.35 pF cap carry rfin into the tank, and a
switched 200 ohm pad across rfin holds the match. Nothing of the low-gain circuit sits in series with
the high-gain path, whose rows hold with the step's devices in place; M1's gate keeps its DC bias
in both modes, and a gs edge moves it by about 1 mV.

| figure | limit (own row) | worst | run |
|---|---|---|---|
| gain step, high less low gain at 2.44 GHz | 12 to 20 dB (gain_step) | 15.16 to 16.89 dB | sp bench |
| S11, 2.40 to 2.48 GHz | at most -7 dB (s11_low) | -13.2 dB, ss_hot | sp bench |
| NF at 2.44 GHz | at most 12 dB (nf_low) | 9.35 dB, ff_hot | noise bench |
| mu, 0.1 to 10 GHz | at least 1 (stability_low) | 1.45, ff_cold | sp bench |
| compression at -8 dBm, settled, against the .ac gain | at most 1 dB (p1db_low), so P1dB at least -8 dBm | 0.080 dB, ss_cold | strong bench |
| gs edge at -10 dBm, to within 1 dB of the new mode | at most 200 ns (gs_edge) | 2.0 ns, ss_cold | wake bench |
| test mode's inferred low gain at -15 dBm | within 2.5 dB (testmode_low) | 0.64 dB, ff_cold | testmode bench |
| standby with gs at half the supply | at most 2 uA at ff_hot (standby_gs_mid) | 0.209 uA | standby bench |

Each corner, from the same CI run (`signoff run signoff/saclna.toml` on a fresh clone of commit
5e4d18c, transistors with all four of the macro's own cells extracted); M1's gate swing is its 2.44 GHz amplitude over half
the source's open-circuit voltage, and the gate's move is its DC 200 ns after the gs edge less at
the edge:

| corner | high gain (dB) | low gain (dB) | step (dB) | S11, low, worst in band (dB) | NF, low (dB) | mu, low | compression at -8 dBm, low (dB) | gs edge up / down (ns) | M1 gate moved, 200 ns after gs up / down (mV) | test mode, low-gain error (dB) | S12 high / low (dB) | M1 gate swing over Vs/2, high / low |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15.67 | -0.40 | 16.07 | -15.7 | 8.17 | 1.52 | +0.032 | 1.6 / 1.6 | -0.3 / +1.7 | 0.02 | -33.1 / -6.4 | 2.96 / 0.12 |
| ss_hot | 16.22 | +0.15 | 16.08 | -13.2 | 8.83 | 1.63 | +0.056 | 2.0 / 1.6 | -0.5 / +1.9 | 0.60 | -33.0 / -6.4 | 3.03 / 0.18 |
| ss_cold | 17.28 | +0.39 | 16.89 | -13.2 | 7.19 | 1.56 | +0.080 | 2.0 / 1.6 | -0.3 / +2.0 | 0.19 | -33.8 / -6.0 | 2.89 / 0.15 |
| ff_hot | 13.67 | -1.49 | 15.17 | -17.6 | 9.35 | 1.55 | -0.039 | 1.2 / 1.6 | -0.5 / +1.7 | 0.05 | -33.1 / -7.3 | 3.02 / 0.12 |
| ff_cold | 14.99 | -1.06 | 16.05 | -17.6 | 7.62 | 1.45 | -0.000 | 1.2 / 1.6 | -0.2 / +1.8 | 0.65 | -33.5 / -6.8 | 2.86 / 0.09 |

A receiver's gain control uses the step as one coarse step ahead of its own: switch to low gain
when the wanted signal or a blocker at the LNA's input rises over about -25 dBm, where high gain is
still about 9 dB under its P1dB at the worst corner (-15.9 dBm at ss_cold, compression record), and back to high gain when it falls under about
-35 dBm, a 10 dB hysteresis that keeps a fading signal from toggling the step. The step is
15.2 to 16.9 dB over the corners, so the receiver measures it once (the tester's check below, or its own
RSSI before and after a switch) rather than assuming a fixed value. The switch settles in a few
cycles of the carrier, so it can be taken inside a packet's preamble; a receiver that switches
inside a packet sees a phase step of the carrier as well as the amplitude step.

In low gain the reverse transmission is far higher than in high gain (S12 at 2.44 GHz -6.0 to -7.3 dB
against -33.0 to -33.8 dB, 50 ohm at both ports, sp bench): what the mixer puts on the tank, its LO
feedthrough and its switching kickback, reaches rfin about 6 dB down. Budget the LO leakage at the
antenna in low gain with that figure; the benches hold the LO at its DC level and do not simulate
it.

rfin needs a DC path to 0 V, as the 50 ohm source of the benches gives: the rfg switch and M1's
gate bias rely on rfin and rfg sitting at 0 V. The series switch's drain sits on the rfin pad and the
pad switch behind 200 ohm, so the pad's ESD protection must take two NMOS drains; with en low a swing
below about -0.4 V at rfin forward-biases their junctions.

## Tester procedure

The test mode infers the gain from the detector's DC step, read as the voltage from the test pin
to vdd. The gain is defined as in the gain row, twice the tank voltage over the source's
open-circuit voltage, with the mixer quad as the load.

### Pin states

| pin | state |
|---|---|
| vdd | a fixed value from 1.08 to 1.32 V; with the reference current held constant, 1 mV of drift between the two detector readings moves the inferred gain by at most 0.10 dB, and a reference mirrored off the same vdd moves it further (below) |
| en | high |
| tm | high for V0 and V1, low for the replica check |
| iref | 50 uA |
| rfin | 50 ohm source, tone off for V0, a -30 dBm tone at 2.44 GHz for V1 |
| mixer quad | at its LO DC bias (0.8 V on the LO gates, 0.3 V common mode) |
| test | differential voltmeter from vdd to test for V0 and V1 (the benches model a 10 Mohm, 10 pF tester on test), held at 0.8 V for the replica check |

### Gain from the detector

1. With en high and the reference on, wait at least 400 ns for the wake-up.
2. Raise tm and wait at least 150 ns, then read V0 = vdd - test with the tone off.
3. Turn on the tone at -30 dBm and 2.44 GHz, an open-circuit amplitude Vs of 20 mV from 50 ohm.
   Wait at least 70 ns, then read V1 = vdd - test.
4. Compute the gain as

   G = 20 log10(2 sqrt((V0 - V1) / K) / Vs)

   with K = 0.27957 V/V² and Vs = 0.02 V.

The tone lifts the test pin toward vdd, so V1 is the smaller reading. The waits are those of the
testmode bench, which reads V0 over 150 to 180 ns after tm rises and V1 over 70 to 100 ns after
the tone starts. The test pin carries the detector's flicker noise, so one pair of readings
scatters. Read V0 and V1 back to back with an integrating voltmeter, each over 1 ms or longer, and
turn the tone on between them, or average several such pairs. Readings as short as the testmode
bench's windows, or spaced further apart than their length, scatter beyond the testmode row's
2.5 dB at ff_hot.

K is the step over the square of the tank's peak amplitude, taken once at tt and 27 C with the
core, the detector and the mux extracted (`make detector-constant`, which runs
`signoff sim signoff/saclna.toml testmode --corner tt --samples 0`). The record
[detector_constant.md](records/detector_constant.md) (commit ddc72ad) holds K at the five sign-off
corners and at tt at both temperature ends, each from `signoff sim CONFIG testmode --corner C
--samples 0`. One constant makes an error of 10 log10(K / 0.27957) dB in the inferred gain:

| corner | V0 - V1 at -30 dBm (mV) | K (V/V²) | error of the inferred gain from K alone (dB) | testmode gain error (dB) | 1 mV supply step (dB) |
|---|---|---|---|---|---|
| tt, 27 C | 1.011 | 0.2796 | +0.00 | 0.09 | 0.069 |
| tt_cold, -40 C | 1.243 | 0.3045 | +0.37 | 0.26 | 0.048 |
| tt_hot, 85 C | 0.806 | 0.2595 | -0.32 | 0.39 | 0.087 |
| ss_hot | 0.988 | 0.2419 | -0.63 | 0.74 | 0.003 |
| ss_cold | 1.508 | 0.2925 | +0.20 | 0.04 | 0.027 |
| ff_hot | 0.643 | 0.2792 | -0.01 | 0.06 | 0.098 |
| ff_cold | 1.002 | 0.3226 | +0.62 | 0.55 | 0.062 |

Over temperature at tt, K moves by -7.2 % to +8.9 %, which is -0.32 to +0.37 dB of inferred gain.
Over the five sign-off corners the error reaches -0.63 dB (ss_hot) and +0.62 dB (ff_cold). The
testmode gain error is the magnitude of the inferred gain less the .ac gain at that corner, and the
specification's limit is 2.5 dB.

### The gain step through the detector

The low gain is read as the high gain is, with the same constant K, at -15 dBm, where the tank's
swing is near that of high gain at -30 dBm:

1. After V1 in high gain, raise gs with the tone still on, and set the tone to -15 dBm (an
   open-circuit amplitude Vs of 112.47 mV from 50 ohm). Wait at least 100 ns, then read
   V2 = vdd - test.
2. Compute the low gain as G_low = 20 log10(2 sqrt((V0 - V2) / K) / Vs) with Vs = 0.11247 V, and
   the step as G - G_low.

The testmode bench reads V2 over 100 to 130 ns after gs rises and the tone steps, and checks it
against the 30 ns before. In the record's runs its inferred low gain lies within 0.65 dB of the low
gain at .ac at every sign-off corner (row testmode_low, limit 2.5 dB).

### Voltmeter resolution

The inferred gain moves by 10 log10 of the ratio of two steps, so a 0.1 dB resolution needs V0 - V1
to 2.3 % of itself. The smallest step at -30 dBm is 0.643 mV (ff_hot), so V0 - V1 must be known to
15 uV. The voltmeter's offset cancels in the difference. The test pin's own flicker noise, not the
voltmeter's resolution, sets the scatter of one pair, so a resolution of about 7 uV a reading at
0.62 to 0.78 V, the range of V0 over the corners, does not bring one pair to 0.1 dB.

### Supply between the readings

The detector's output sits one PMOS Vsg below vdd, so the test pin alone follows the supply at
0.93 to 0.95 V/V; read from vdd with the reference current held constant, it follows it at -0.011
to +0.013 V/V (operating points at vdd and vdd + 1 mV, five corners, schematic detector). The
testmode bench raises the supply by 1 mV between V1 and a second reading V1s, 90 ns later, while its
reference mirror runs from its own source at the nominal supply, and row testmode_supply holds the
change of the inferred gain at 0.3 dB; in the record's runs it is 0.003 dB (ss_hot) to 0.098 dB
(ff_hot). With the reference so held, a supply drift of up to 1 mV between V0 and V1 thus costs at
most 0.10 dB of inferred gain, and the change scales with the drift. A reference mirrored off the
same vdd, as under Reference current, follows the drift and moves the reading further. Both
readings must be taken against the vdd pin itself: a voltmeter referred to ground sees the supply's
whole drift, 1.3 to 3.0 dB for 1 mV.

### Replica-current check

With en high and tm low, hold `test` at 0.8 V and measure the current into the pin. It is a copy of
one finger of the input device under a copy of its cascode, 1/48 of the core current, and no tone is
needed.

| run | least | greatest |
|---|---|---|
| testmode bench, five sign-off corners and tt at -40 and 85 C (transient, tm low) | 49.12 uA (ss_cold) | 51.93 uA (ff_hot) |
| sp bench, the same seven corners (operating point) | 49.04 uA (ss_cold) | 51.85 uA (ff_hot) |
| sp bench, tt, 10 fixed-seed mismatch samples (`signoff sim signoff/saclna.toml sp --corner tt --samples 10`) | 41.65 uA | 54.27 uA (sigma 3.99 uA) |

The corner values come from the runs of the detector constant's record. Because the replica is a
single finger, mismatch spreads it over 12.6 uA in ten samples, against 2.9 uA over the corners. A
limit of 35 to 66 uA takes the corners' extremes with 3.5 sigma of the mismatch at tt on either
side.

## Curves

`make plots` draws these curves from the benches' own output files, at tt unless the curve says
otherwise, with all four of the macro's own cells extracted. The gain, noise and wake pictures were
drawn by `make plots` started on commit b3e0003 (the design of commit 595ed00, the curves' code of
the records' repair). The detector picture is that of commit ac9c65f, from runs of commit 595ed00:
in that later run the three detector sweeps, run beside the crossings, had not
finished within their 20 minutes, so it was not drawn again; its curve plots the test pin's own
step, which equals V0 - V1 of the reading vdd - test while the supply holds, and its title names
the core alone as extracted, as the curves' code did then.

![Gain and S11 from 2.3 to 2.6 GHz](plots/gain_s11.png)

Gain and S11 against frequency, with 2.40 to 2.48 GHz shaded (`signoff sim signoff/saclna.toml sp
--corner tt --samples 0`). S11 is the input match with the mixer quad as the only load, as in the
s11 row.

![Noise figure from 2.3 to 2.6 GHz](plots/noise_figure.png)

Noise figure against frequency, with the source at 290 K and the measured gate resistance in series
with the input gate (`signoff sim signoff/saclna.toml noise --corner tt --samples 0`, its band sweep).

![Gain envelope at the two wakes](plots/wake.png)

Gain envelope of a -40 dBm tone at 2.44 GHz, one point a cycle, with enable below it. Enable rises at
50 ns, falls at 550 ns and rises again at 750 ns (`signoff sim signoff/saclna.toml wake --corner tt
--samples 0`).

![Detector step against input power](plots/detector_step.png)

Detector step V0 - V1 of the tester's reading vdd - test against the available input power at
2.44 GHz, at tt and 1.2 V for -40, 27 and 85 C (`signoff sim plots/saclna_plots.toml detector_sweep
--corner C --samples 0`).
The tone rises in 5 dB steps, each held 200 ns. At -30 dBm the sweep agrees with the testmode bench
within 0.1 %.

## Results

These are the sign-off's figures, from `signoff run signoff/saclna.toml` in CI (`make check` with an
empty HOME on a fresh clone of commit 5e4d18c, which ended SIGNOFF PASS). All four of the macro's
own cells are extracted in every run, and the quad is a schematic, so the sign-off labels the
whole-macro rows as met on the schematic.
Mismatch rows take 10 fixed-seed samples at tt. The model's rows compare the fitted model with the
transistors of the same corner. Rows marked low gain are taken with gs high, all others with gs low.

| row | limit | worst | at | all corners | from |
|---|---|---|---|---|---|
| gain | at least 11 dB | 13.67 dB | ff_hot | 13.68 to 17.28 dB | transistors, extracted core, wake, detector and mux |
| nf | at most 4.5 dB | 2.57 dB | ff_hot | 1.56 to 2.57 dB | transistors, extracted core, wake, detector and mux |
| s11, 2.40 to 2.48 GHz | at most -7 dB | -15.7 dB | ss_cold | -18.2 to -15.7 dB | transistors, extracted core, wake, detector and mux |
| power | at most 10 mW at tt | 3.07 mW | tt | | transistors, extracted core, wake, detector and mux |
| wake | at most 400 ns | 122.5 ns | ss_cold | 75.0 to 122.5 ns | transistors, extracted core, wake, detector and mux |
| standby | at most 2 uA at ff_hot | 0.199 uA | ff_hot, gs and tm high | | transistors, extracted core, wake, detector and mux |
| testmode | at most 2.5 dB | 0.74 dB | ss_hot | 0.04 to 0.74 dB | transistors, extracted core, wake, detector and mux |
| function | at least 11 dB | 13.32 dB | ff_hot | 13.32 to 16.84 dB | transistors, extracted core, wake, detector and mux |
| stability (mu, 0.1 to 10 GHz) | at least 1 | 1.98 | ss_cold | 1.98 to 2.23 | transistors, extracted core, wake, detector and mux |
| gain_mismatch | at least 11 dB | 15.32 dB | tt, sample 8 | 15.32 to 16.03 dB | transistors, extracted core, wake, detector and mux |
| testmode_mismatch | at most 2.5 dB | 0.45 dB | tt, sample 8 | 0.04 to 0.45 dB | transistors, extracted core, wake, detector and mux |
| nf_typical (stretch) | at most 3.5 dB at tt | 2.07 dB | tt | | transistors, extracted core, wake, detector and mux |
| iref_headroom | at least 0.3 V | 0.435 V | ss_cold | 0.435 to 0.851 V | transistors, extracted core, wake, detector and mux |
| stability_iref_pin | at least 1 | 1.98 | ss_cold | 1.98 to 2.23 | transistors, extracted core, wake, detector and mux |
| gain_room | at least 13.5 dB | 13.67 dB | ff_hot | 13.68 to 17.28 dB | transistors, extracted core, wake, detector and mux |
| nf_room | at most 3.0 dB | 2.57 dB | ff_hot | 1.56 to 2.57 dB | transistors, extracted core, wake, detector and mux |
| s11_room | at most -10 dB | -15.7 dB | ss_cold | -18.2 to -15.7 dB | transistors, extracted core, wake, detector and mux |
| power_room | at most 6 mW at tt | 3.07 mW | tt | | transistors, extracted core, wake, detector and mux |
| gain_step, high less low gain | 12 to 20 dB | 16.89 dB | ss_cold | 15.17 to 16.89 dB | transistors, extracted core, wake, detector and mux |
| s11_low, low gain, 2.40 to 2.48 GHz | at most -7 dB | -13.2 dB | ss_hot | -17.6 to -13.2 dB | transistors, extracted core, wake, detector and mux |
| nf_low, low gain | at most 12 dB | 9.35 dB | ff_hot | 7.19 to 9.35 dB | transistors, extracted core, wake, detector and mux |
| stability_low, low gain (mu) | at least 1 | 1.45 | ff_cold | 1.45 to 1.63 | transistors, extracted core, wake, detector and mux |
| p1db_low, low gain's compression at -8 dBm | at most 1 dB | 0.080 dB | ss_cold | -0.039 to 0.080 dB | transistors, extracted core, wake, detector and mux |
| gs_edge, -10 dBm, each way | at most 200 ns | 2.0 ns | ss_cold | 1.6 to 2.0 ns | transistors, extracted core, wake, detector and mux |
| testmode_low, low gain at -15 dBm | at most 2.5 dB | 0.65 dB | ff_cold | 0.02 to 0.65 dB | transistors, extracted core, wake, detector and mux |
| testmode_supply, 1 mV of supply between the readings, read as vdd - test | at most 0.3 dB | 0.098 dB | ff_hot | 0.003 to 0.098 dB | transistors, extracted core, wake, detector and mux |
| standby_gs_mid, gs at half the supply | at most 2 uA at ff_hot | 0.193 uA | ff_hot | | transistors, extracted core, wake, detector and mux |
| model_gain | at most 0.5 dB | 0.230 dB | ss_cold | 0.104 to 0.230 dB | model against transistors |
| model_gain_low, worst over 2.40 to 2.48 GHz | at most 0.5 dB | 0.008 dB | ff_cold | 0.007 to 0.008 dB | model against transistors |
| iip3 (stretch) | at least -12 dBm | -10.50 dBm | ff_cold | -10.50 to -5.69 dBm | model |

The high-gain mode is loaded for linearity: Rl across the tank is 85 ohm, so that the quad's
third-order products leave the IIP3 above -12 dBm at every corner while the gain keeps at least
13.5 dB, the noise figure at most 3.0 dB and S11 at most -10 dB. The project's own rows gain_room,
nf_room, s11_room and power_room hold those bounds in every sign-off run.

### Linearity

The record [compression.md](records/compression.md) (`make records` on commit e3a4d05, a clean
tree) holds, at the five corners and in both gain modes, the model's P1dB and IIP3 beside the
transistors' settled single-tone P1dB and their two-tone IIP3, 10 MHz apart (high gain at -60 dBm a
tone, low gain at -15 dBm a tone).

| corner | high gain: input P1dB, transistors (dBm) | high gain: IIP3, transistors, two tones (dBm) | low gain: input P1dB, transistors (dBm) | low gain: IIP3, transistors, two tones (dBm) |
|---|---|---|---|---|
| tt | -13.01 | -10.06 | +5.42 | not small-signal (IM3 slope -1.0 / -0.3) |
| ss_hot | -15.01 | -8.24 | +4.47 | not small-signal (IM3 slope 3.7 / 6.5) |
| ss_cold | -15.92 | -6.36 | +3.38 | +13.65 (IM3 slope 2.9 / 3.0) |
| ff_hot | not recorded | not recorded | above +10 (-0.91 dB at +10 dBm, the highest level) | not recorded |
| ff_cold | -12.17 | -10.97 | +6.55 | not small-signal (IM3 slope 0.8 / 0.5) |

The record lists what it could not measure. At ff_hot the low gain compresses only 0.91 dB at
+10 dBm, the sweep's highest level, so the record marks the corner failed and prints neither mode
there; the model bench of the CI run gives the high gain's single-tone P1dB there as -10.75 dBm.
In low gain the third-order products of two tones at -15 dBm lie near a null of the IM3, where
its fifth order cancels its third, so at three corners their slope is not 3 and the IIP3 there is
not the small-signal one; ss_cold, with slope 3.0, reads +13.65 dBm. In two-tone runs on the
transistors of commit 7f6862f at tt (core, detector and mux extracted) the null lies near -10 dBm,
and the slope is 2.9 only from -35 to -30 dBm, where the IIP3 is +8.8 dBm. The low-gain P1dB is at least +3.4 dBm at every recorded corner, 11 dB over the
-8 dBm row, and the CI run's settled -8 dBm tone compresses at most 0.080 dB (row p1db_low).

The record's generator now sweeps the low gain's settled tone up to its 1 dB point or +14 dBm and
takes the low gain's two tones at -35 and -30 dBm (commit 57275e3), but `make records` has not been
run again on the final design (signoff/pending, records_gain_step). Single-corner trials of that
generator on commit 7f6862f (core, detector and mux extracted) read, at ff_hot and at tt: low-gain
P1dB +7.67 and +5.42 dBm on the transistors (+10.56 and +5.83 dBm on the model), low-gain IIP3
+8.39 and +8.77 dBm on the transistors (+18.66 and +13.78 dBm on the model), high-gain IIP3 -8.91
and -10.05 dBm on the transistors. The model's low-gain cubic, fitted to one tone at +4 dBm, reads
the low gain's intermodulation 5 to 10 dB too weak.

The quad's small-signal cubic expands the high gain at four corners and compresses it at ss_cold,
and higher orders take over from about -40 dBm, so the IIP3 describes small signals only. The
quad's IF nodes re-bias under a tone in about 75 ns, so a slowly modulated signal sees less
intermodulation than two tones 10 MHz apart. The model is memoryless: its cubic is the one read 10
to 15 ns after a tone starts, before the re-bias, and it reads the high gain's two-tone IIP3 0.4 to
0.9 dB high. The high gain's input P1dB stays under the -10 dBm that a receiver's strongest wanted
signal can reach, so strong signals take the low-gain mode (see Gain step).

## Touchstone views

[doc/touchstone/](touchstone/) holds the macro's own two-port as Touchstone v1 files, one for each
sign-off corner and gain mode: saclna_CORNER_high.s2p (gs low) and saclna_CORNER_low.s2p (gs high),
for tt, ss_hot, ss_cold, ff_hot and ff_cold. Port 1 is rfin and port 2 is out, with nothing on out:
your mixer takes the place of the quad that the sign-off benches put there. The S-parameters are
referred to 50 ohm at both ports, from 0.1 to 10 GHz in 50 MHz steps and from 2.30 to 2.60 GHz in
10 MHz steps. After them each file holds the noise parameters from 2.40 to 2.48 GHz in 20 MHz
steps: NFmin in dB, Gamma_opt as magnitude and angle referred to 50 ohm, and Rn over 50 ohm. Each
file's header names the corner (process, supply, temperature, passives), the mode, the cells (the
core, the wake cell, the detector and the mux extracted, capacitance only; the coils lumped, Q 15),
the run and the commit. They are made outside CI by `make touchstone` on the commit that they name
(0e9a390 for the files here), the reference held at 50 uA by a PMOS mirror and the test pin at
0.8 V.

To use them:

1. Terminate port 2 in the input impedance of your mixer, taken at its LO bias. The tank is no
   50 ohm port (S22 -11 to -15 dB in high gain), so S21 with 50 ohm on out (7.6 to 9.0 dB) is far
   from the gain in use. The gain 2|V(out)|/Vs from a 50 ohm source is
   |S21 (1 + GL) / (1 - S22 GL)|, and rfin sees S11 + S12 S21 GL / (1 - S22 GL), with GL the
   mixer's reflection referred to 50 ohm.
2. The noise parameters are the two-port's alone, taken with out open: the noise of a noiseless
   load does not change them, so add your mixer's noise as that of a following stage. The noise
   figure from a source of reflection GS is F = Fmin + 4 (Rn/50) |GS - Gopt|^2 /
   ((1 - |GS|^2) |1 + Gopt|^2).
3. mixer_quad_CORNER.s1p holds the input of the quad that the sign-off benches use, as a one-port
   at each corner, and sp_reference.csv the sp bench's gain and S11 of the same commit. The two-port
   terminated in that one-port gives the sp bench's gain and S11 at 2.44 GHz, and its worst S11 over
   2.40 to 2.48 GHz, within 0.0001 dB at every corner and in both modes (tests/test_touchstone.py
   holds them within 0.05 dB).

At 2.44 GHz, from the files (`make touchstone` on commit 0e9a390, the core, the wake cell, the
detector and the mux extracted). The gain is the one with the quad's one-port on out, as the gain row takes it.

| corner | mode | S11 (dB) | S21 (dB) | S12 (dB) | S22 (dB) | NFmin (dB) | Gamma_opt | Rn / 50 ohm | gain with the quad (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | high | -18.4 | 8.27 | -32.9 | -12.9 | 1.74 | 0.35 at 13 deg | 0.389 | 15.67 |
| ss_hot | high | -17.7 | 8.22 | -32.8 | -11.4 | 2.04 | 0.34 at 14 deg | 0.465 | 16.22 |
| ss_cold | high | -19.2 | 9.02 | -33.8 | -11.6 | 1.30 | 0.36 at 10 deg | 0.291 | 17.28 |
| ff_hot | high | -16.5 | 7.57 | -32.4 | -14.5 | 2.15 | 0.34 at 17 deg | 0.483 | 13.67 |
| ff_cold | high | -19.2 | 8.25 | -33.2 | -14.8 | 1.40 | 0.35 at 12 deg | 0.302 | 14.99 |
| tt | low | -16.5 | -4.98 | -6.2 | -13.7 | 7.60 | 0.33 at 85 deg | 1.849 | -0.40 |
| ss_hot | low | -20.3 | -4.74 | -6.3 | -15.6 | 8.45 | 0.26 at 87 deg | 2.096 | 0.15 |
| ss_cold | low | -19.1 | -4.56 | -6.0 | -14.9 | 6.77 | 0.30 at 90 deg | 1.355 | 0.39 |
| ff_hot | low | -15.4 | -5.51 | -6.8 | -13.5 | 8.62 | 0.32 at 79 deg | 2.545 | -1.49 |
| ff_cold | low | -14.3 | -5.41 | -6.5 | -12.9 | 6.94 | 0.36 at 80 deg | 1.678 | -1.06 |

In high gain Gamma_opt lies about 0.35 from the chart's centre, so a 50 ohm source costs 0.25 to
0.32 dB over NFmin. The noise parameters come from `.noise` at eight source impedances (Gamma 0,
0.3 and 0.6 around the chart, the source resistor at 290 K), fitted by least squares to
F = Fmin + (Rn/Gs)|Ys - Yopt|^2; the fit misses no point by more than 2e-8 dB. From 50 ohm the
two-port reads 2.034 dB at tt; the noise bench, with the quad on out, reads 2.064 dB, and 2.034 dB
once the quad's own devices are taken out of its output noise (`signoff sim signoff/saclna.toml
noise --corner tt --samples 0` on commit 797f494, with the wake cell a schematic).

## Model

`model/saclna.va` is a behavioural model of the macro for your system simulations, with the macro's
pins. Compile it with OpenVAF and load it with `pre_osdi`. The parameters of each corner are in
`saclna_fit.spice` in the model bench's run folder (`signoff sim signoff/saclna.toml model --corner C
--samples 0`), written as one `.model` line.

| parameter | meaning |
|---|---|
| rin, lin, cin | input loop seen at rfin, in series; the control voltage is the voltage across cin |
| gm | transconductance from the control voltage into out |
| cubic, vknee | small-signal cubic (1/V^2) and the voltage above which it fades |
| vsat | limiter, vsat tanh(x/vsat) |
| ltank, ctank, qtank | tank at out, a parallel R-L-C to vdd with R = qtank w0 ltank |
| vnoise, inoise | input noise voltage (V^2/Hz) and current (A^2/Hz) densities at 2.44 GHz, high gain |
| tau | wake-up time constant of the bias state |
| iactive, istandby | supply current enabled and in standby |
| riref | resistance of the iref pin at its operating point |
| rshunt, cshunt | low gain: shunt from the control node to vss, in parallel with cin |
| rpad, cpad | low gain: pad across rfin |
| rswitch, ccouple | low gain: series switch and coupling cap from rfin into the tank |
| dgtank, dctank | low gain: change of the tank's conductance and capacitance |
| g3tank | low gain: cubic conductance across the tank (A/V^3) |
| inoiselow | low gain: noise current density into the tank (A^2/Hz) at 2.44 GHz |

It covers the gain, the input match, the noise figure at 2.44 GHz, the compression and the wake-up,
with power-down through en, in both gain modes: gs high with en high selects low gain, and gs does
nothing while en is low. It does not model the test mode, so `test` and `tm` are open, and its
noise is white at the densities fitted at 2.44 GHz. Its wake-up is one time constant fitted to the
1 dB wake time, where the transistors wait about 40 ns for the reference to charge the iref pin and
then rise in a few tens of nanoseconds. The record [packet_timing.md](records/packet_timing.md) runs
120 wakes on the tt model and gives the mean supply current against duty cycle.

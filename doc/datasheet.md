# saclna datasheet

saclna is a 2.44 GHz low-noise amplifier macro for a duty-cycled radio receiver, on IHP SG13G2 with
sg13_lv MOS, for a supply of 1.08 to 1.32 V and a temperature of -40 to 85 C. It is a
cascode common-source amplifier with inductive source degeneration, whose tank drives the mixer
switch quad of the next stage. A cascode current mirror takes a 50 uA reference and biases the input
device at 48 times that current. A fast-charge path brings the bias up within about 120 ns of
enable, and power-down switches cut the core, the bias and the detector in standby. For production
test, a squaring detector on the tank or a replica of the bias current can be put on one DC test
pin. The gate, source and tank coils (11.5, 0.56 and 24 nH) belong to the macro's netlist as lumped
models with a Q of 15, and the drawn core does not contain them.

Every figure below names the run that made it. In all of these runs the core is the drawn layout,
extracted (capacitance only), while the wake-up, detector and mux cells and the mixer quad are
schematics with junction areas. Runs made with `plots/saclna_plots.toml` use its corners tt_cold and
tt_hot, which are tt at 1.2 V and -40 or 85 C.

## Pins

| pin | type | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rfin | RF input | from a 50 ohm source at DC 0 V, with the DC block inside the core |
| out | RF output | the tank, at vdd through the tank coil, which drives the mixer quad and the detector |
| en | CMOS input | enable, low for standby |
| tm | CMOS input | test mode select. With en high, high puts the detector voltage on `test` and low puts the replica current there |
| iref | bias input | 50 uA into the pin from an on-chip PMOS mirror off vdd (see below) |
| test | DC output | detector voltage into a voltmeter, or replica current into a tester held at 0.8 V |

## Modes

| en | tm | mode | what is on |
|---|---|---|---|
| 0 | either | standby | nothing, since core, bias, replica and detector carry no current and iref is pulled to vss |
| 1 | 0 | active | amplifier, with the replica current flowing into `test` |
| 1 | 1 | test mode | amplifier and detector, with the detector voltage on `test` |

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

## Tester procedure

The test mode infers the gain from the detector's DC step at the test pin. The gain is defined as in
the gain row, twice the tank voltage over the source's open-circuit voltage, with the mixer quad as
the load.

### Pin states

| pin | state |
|---|---|
| vdd | a fixed value from 1.08 to 1.32 V, held within 0.1 mV between the two detector readings |
| en | high |
| tm | high for V0 and V1, low for the replica check |
| iref | 50 uA |
| rfin | 50 ohm source, tone off for V0, a -30 dBm tone at 2.44 GHz for V1 |
| mixer quad | at its LO DC bias (0.8 V on the LO gates, 0.3 V common mode) |
| test | voltmeter for V0 and V1 (the benches model a 10 Mohm, 10 pF tester), held at 0.8 V for the replica check |

### Gain from the detector

1. With en high and the reference on, wait at least 400 ns for the wake-up.
2. Raise tm and wait at least 150 ns, then read V0 at `test` with the tone off.
3. Turn on the tone at -30 dBm and 2.44 GHz, an open-circuit amplitude Vs of 20 mV from 50 ohm.
   Wait at least 160 ns, then read V1.
4. Compute the gain as

   G = 20 log10(2 sqrt((V1 - V0) / K) / Vs)

   with K = 0.25026 V/V² and Vs = 0.02 V.

The waits are those of the testmode bench, which reads V0 over 150 to 180 ns after tm rises and V1
over 160 to 200 ns after the tone starts. A voltmeter that integrates longer only helps.

K is the step over the square of the tank's peak amplitude, taken once at tt and 27 C
(`make detector-constant`, which runs `signoff sim signoff/saclna.toml testmode --corner tt --samples 0`).
The record [detector_constant.md](records/detector_constant.md) holds K at the five sign-off corners and at tt at both
temperature ends, each from `signoff sim CONFIG testmode --corner C --samples 0`. One constant
makes an error of 10 log10(K / 0.25026) dB in the inferred gain:

| corner | V1 - V0 at -30 dBm (mV) | K (V/V²) | error of the inferred gain from K alone (dB) | testmode gain error (dB) |
|---|---|---|---|---|
| tt, 27 C | 0.987 | 0.2495 | -0.01 | 0.03 |
| tt_cold, -40 C | 1.245 | 0.2780 | +0.46 | 0.42 |
| tt_hot, 85 C | 0.772 | 0.2278 | -0.41 | 0.41 |
| ss_hot | 1.005 | 0.2224 | -0.51 | 0.55 |
| ss_cold | 1.583 | 0.2762 | +0.43 | 0.35 |
| ff_hot | 0.592 | 0.2384 | -0.21 | 0.20 |
| ff_cold | 0.971 | 0.2878 | +0.61 | 0.61 |

Over temperature at tt, K moves by -9.0 % to +11.1 %, which is -0.41 to +0.46 dB of inferred gain.
Over the five sign-off corners the error reaches -0.51 dB (ss_hot) and +0.61 dB (ff_cold). The
testmode gain error is the magnitude of the inferred gain less the .ac gain at that corner, and the
specification's limit is 2.5 dB.

### Voltmeter resolution

The inferred gain moves by 10 log10 of the ratio of two steps, so a 0.1 dB resolution needs V1 - V0
to 2.3 % of itself. The smallest step at -30 dBm is 0.592 mV (ff_hot), so V1 - V0 must be known to
14 uV. The voltmeter's offset cancels in the difference, but its resolution and noise enter both
readings. Each reading therefore needs a resolution of about 7 uV at 0.29 to 0.67 V, the range of
V0 over the corners.

### Supply between the readings

The detector's output follows the supply, so the supply must be held within 0.1 mV between the two
readings. At tt the output moves 0.93 V per volt of supply: V0 is 0.46992 V at 1.19 V and 0.48856 V at
1.21 V (`signoff sim signoff/saclna.toml testmode --corner tt --samples 0 --at vdd=1.19,1.21`). A
drift of 0.1 mV thus moves V1 - V0 by about 93 uV, which is 0.63 dB of inferred gain at the smallest
step and 0.39 dB at tt. For the full 0.1 dB resolution at every corner, the supply drift and the
voltmeter together must stay within the 14 uV above, which holds the supply to about 7 uV between
the readings, or you can read vdd with each reading and correct V0 by 0.93 times its change (a tt
figure).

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
otherwise.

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

Detector step V1 - V0 at the test pin against the available input power at 2.44 GHz, at tt and 1.2 V
for -40, 27 and 85 C (`signoff sim plots/saclna_plots.toml detector_sweep --corner C --samples 0`).
The tone rises in 5 dB steps, each held 200 ns. At -30 dBm the sweep agrees with the testmode bench
within 0.1 %.

## Results

These are the sign-off's figures, from `signoff run signoff/saclna.toml` in CI (`make check` with an
empty HOME on a fresh clone of commit 3741aa0, which ended SIGNOFF PASS). The core is extracted in
every run, and the wake-up, detector and mux cells and the quad are schematics, so the sign-off
labels the whole-macro rows as met on the schematic. Mismatch rows take 10 fixed-seed samples at tt.
The model's rows compare the fitted model with the transistors of the same corner.

| row | limit | worst | at | all corners | from |
|---|---|---|---|---|---|
| gain | at least 11 dB | 13.94 dB | ff_hot | 13.94 to 17.66 dB | transistors, extracted core |
| nf | at most 4.5 dB | 2.54 dB | ff_hot | 1.54 to 2.54 dB | transistors, extracted core |
| s11, 2.40 to 2.48 GHz | at most -7 dB | -14.6 dB | ff_hot | -18.8 to -14.6 dB | transistors, extracted core |
| power | at most 10 mW at tt | 3.07 mW | tt | | transistors, extracted core |
| wake | at most 400 ns | 120.1 ns | ss_cold | 73.8 to 120.1 ns | transistors, extracted core |
| standby | at most 2 uA at ff_hot | 0.198 uA | ff_hot, tm high | | transistors, extracted core |
| testmode | at most 2.5 dB | 0.61 dB | ff_cold | 0.03 to 0.61 dB | transistors, extracted core |
| function | at least 11 dB | 13.70 dB | ff_hot | 13.70 to 17.35 dB | transistors, extracted core |
| stability (mu, 0.1 to 10 GHz) | at least 1 | 2.18 | ss_cold | 2.18 to 2.23 | transistors, extracted core |
| gain_mismatch | at least 11 dB | 15.42 dB | tt, sample 9 | 15.42 to 16.15 dB | transistors, extracted core |
| testmode_mismatch | at most 2.5 dB | 0.53 dB | tt, sample 10 | 0.04 to 0.53 dB | transistors, extracted core |
| nf_typical (stretch) | at most 3.5 dB at tt | 2.04 dB | tt | | transistors, extracted core |
| iref_headroom | at least 0.3 V | 0.435 V | ss_cold | 0.435 to 0.851 V | transistors, extracted core |
| stability_iref_pin | at least 1 | 2.18 | ss_cold | 2.18 to 2.23 | transistors, extracted core |
| gain_room | at least 13.5 dB | 13.94 dB | ff_hot | 13.94 to 17.66 dB | transistors, extracted core |
| nf_room | at most 3.0 dB | 2.54 dB | ff_hot | 1.54 to 2.54 dB | transistors, extracted core |
| s11_room | at most -10 dB | -14.6 dB | ff_hot | -18.8 to -14.6 dB | transistors, extracted core |
| power_room | at most 6 mW at tt | 3.07 mW | tt | | transistors, extracted core |
| model_gain | at most 0.5 dB | 0.065 dB | ss_cold | 0.010 to 0.065 dB | model against transistors |
| iip3 (stretch) | at least -12 dBm | -10.94 dBm | ff_cold | -10.94 to -6.41 dBm | model |

The high-gain mode is loaded for linearity: Rl across the tank is 85 ohm, so that the quad's
third-order products leave the IIP3 above -12 dBm at every corner while the gain keeps at least
13.5 dB, the noise figure at most 3.0 dB and S11 at most -10 dB. The project's own rows gain_room,
nf_room, s11_room and power_room hold those bounds in every sign-off run.

### Linearity

The record [compression.md](records/compression.md) (`make records` on commit a106fa7) holds the
model's P1dB and IIP3 at the five corners beside the transistors' single-tone P1dB and their
two-tone IIP3 at -60 dBm a tone, 10 MHz apart.

| corner | input P1dB, transistors (dBm) | IIP3, transistors, two tones (dBm) | IIP3, model, two tones (dBm) |
|---|---|---|---|
| tt | -13.66 | -10.45 | -9.95 |
| ss_hot | -15.60 | -8.75 | -7.88 |
| ss_cold | -16.49 | -6.82 | -6.38 |
| ff_hot | -11.09 | -9.24 | -8.79 |
| ff_cold | -12.75 | -11.31 | -10.86 |

The quad's small-signal cubic expands the gain at four corners and compresses it at ss_cold, and
higher orders take over from about -40 dBm, so the IIP3 describes small signals only. The quad's
IF nodes re-bias under a tone in about 75 ns, so a slowly modulated signal sees less
intermodulation than two tones 10 MHz apart. The model is memoryless: its cubic is the one read
10 to 15 ns after a tone starts, before the re-bias, and it reads the two-tone IIP3 0.44 to
0.87 dB high. The input P1dB stays under the -10 dBm that a receiver's strongest wanted signal
can reach, so strong signals need the gain step that is planned as later work.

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

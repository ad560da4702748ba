# saclna

saclna is a duty-cycled 2.44 GHz low-noise amplifier macro for a low-power radio receiver, on IHP
SG13G2 with sg13_lv MOS at 1.2 V (1.08 to 1.32 V, -40 to 85 C). It is a cascode common-source LNA
with inductive source degeneration, whose tank drives a mixer switch quad. A low-voltage cascode
mirror takes a 50 uA reference and biases the input device, a switched fast-charge path wakes it
within about 120 ns, power-down switches cut the core and bias in standby, and a DC test mode puts a
squaring detector's output or a bias-current replica on one test pin. A gain step of 15 to 17 dB on
pin gs takes strong signals: in low gain the input device's gate coil is grounded at its inner end,
and a switched passive path carries rfin into the tank. Enable, test mode and gain select are pins.
There is no logic in saclna: its few gates are transistors inside their cells, so there is no logic
bench and no place-and-route flow.

The input device's layout follows MOSFET noise theory: its finger count, double-sided gate strapping
and close substrate ties come from the budget of channel, gate-poly and bulk noise ("Noise sources in
MOSFET transistors", sections 1.1 and 1.3). The core and the detector are each drawn by a
klayout.db script, and the gate resistance is measured on the drawing: fingers, their width and
length, and which finger ends reach the gate net. That resistance is inserted in series with the
gate in the noise and S11 benches.

## Block diagram

```
             vdd ──────────────┬────────────────────────────────┐
                               Ld (coil, Q 15) ∥ Rl (in core)    │
rfin ─┬─Lg─Rg─┐ rfg            │                                 │
      │ (coil)│   ┌─────────────┴─ out (tank) ──┬─► mixer_quad (next stage, bench load)
      │       └──►│ saclna_core  [drawn]        ├─► saclna_det ─ det ─┐
      └──────────►│ M1 input, M2 cascode,       │                     ├─ saclna_mux ─► test
   (low-gain path)│ M3/M3C mirror, M4 replica,  ├─ rep ───────────────┘   ▲ en, tm
 iref ──────┬────►│ cascode bias (M5, Mp5/Mp6,  │
            │     │ Md, Rc), Rb, Cin, Ccas,     │◄─ enb, fc, fcb, low ─ saclna_wake ◄─ en, gs
            │     │ power-down and FC switches, │   (buffers, rppd + cap_cmim delay,
            │     │ low-gain switches, Cc, pad  │    gain select low = gs and en)
            │     └──────┬──────────────┬───────┘
            │            src            vss
            │            Ls (coil, Q 15)
            └─► saclna_det (sink mirror)
```

M1's source has a port of its own (`src`), so that Ls degenerates M1 alone. Every tie, the mirror,
the replica and the switches sit on vss. The cascode gate is made inside the core and reaches no
pin.

## Pins

| pin | function |
|---|---|
| vdd, vss | supply, 1.08 to 1.32 V |
| rfin | RF input from a 50 ohm source, DC 0 V |
| out | tank (cascode drain), DC at vdd through Ld; drives the mixer quad and the detector |
| en | enable, CMOS level; 0 is standby |
| tm | test mode: with en high, 1 puts the detector voltage on `test` and powers the detector, 0 puts the replica current there |
| gs | gain select, CMOS level: with en high, 0 is high gain and 1 low gain; with en low it does nothing and draws nothing at any level. Drive it: a floating pin with en high sits where the gate's leakage puts it |
| iref | reference current, 50 uA into the pin from an on-chip PMOS mirror off vdd. The pin is the mirror's diode and sits at 0.47 to 0.65 V, at least 0.43 V below vdd. It must carry at most 2 pF, because the reference charges it from 0 V at every wake |
| test | test pin: detector voltage, read from vdd (tester 10 Mohm, 10 pF on the pin), or replica current into a tester held at 0.8 V |

The reference is off in standby, and the core pulls the pin to vss then. In standby the detector is
cut from vdd whatever the level of tm, and its mux path is open.

## Results

The whole-macro figures come from `signoff run signoff/saclna.toml` with all four of the macro's
own cells drawn and extracted (capacitance only: the core with the gain step's devices, the wake
cell, the detector and the mux) and the quad as a schematic with junction areas, coils as lumped
Q 15 models, run in `.ci/run` with an empty HOME on a fresh clone of commit 5e4d18c. All five
configurations ended SIGNOFF PASS, but CI took 32.8 min on 8 cores, over its 30 min (signoff/pending,
ci_time): the whole macro's configuration took 1964 s, its rows 1520 s and its planted faults
444 s, and the drawn cells' own configurations ran beside it in 29 to 85 s. signoff labels a row
"met on the schematic" whenever any block of its bench is a schematic; its note lists those
blocks (the quad).
The worst corner is named, and the mismatch rows take 10 fixed-seed samples at tt. Rows marked low
gain are taken with gs high; every other row with gs low.

| row | limit | worst | at | all corners | from |
|---|---|---|---|---|---|
| gain | >= 11 dB | 13.67 dB | ff_hot | 13.68 to 17.28 dB | extracted core, wake, detector and mux |
| nf | <= 4.5 dB | 2.57 dB | ff_hot | 1.56 to 2.57 dB | extracted core, wake, detector and mux |
| s11 (2.40 to 2.48 GHz) | <= -7 dB | -15.7 dB | ss_cold | -18.2 to -15.7 dB | extracted core, wake, detector and mux |
| power | <= 10 mW, tt | 3.07 mW | tt | | extracted core, wake, detector and mux |
| wake | <= 400 ns | 122.5 ns | ss_cold | 75.0 to 122.5 ns | extracted core, wake, detector and mux |
| standby | <= 2 uA, ff_hot | 0.199 uA | ff_hot, gs and tm high | | extracted core, wake, detector and mux |
| testmode | <= 2.5 dB | 0.74 dB | ss_hot | 0.04 to 0.74 dB | extracted core, wake, detector and mux |
| function_typical | >= 11 dB, tt | 15.27 dB | tt | | extracted core, wake, detector and mux |
| function | >= 11 dB | 13.32 dB | ff_hot | 13.32 to 16.84 dB | extracted core, wake, detector and mux |
| stability (mu, 0.1 to 10 GHz) | >= 1 | 1.98 | ss_cold | 1.98 to 2.23 | extracted core, wake, detector and mux |
| gain_mismatch | >= 11 dB | 15.32 dB | tt, sample 8 | 15.32 to 16.03 dB | extracted core, wake, detector and mux |
| testmode_mismatch | <= 2.5 dB | 0.45 dB | tt, sample 8 | 0.04 to 0.45 dB | extracted core, wake, detector and mux |
| nf_typical (stretch) | <= 3.5 dB, tt | 2.07 dB | tt | | extracted core, wake, detector and mux |
| iref_headroom (own) | >= 0.3 V | 0.435 V | ss_cold | 0.435 to 0.851 V | extracted core, wake, detector and mux |
| stability_iref_pin (own, 1.5 nH and 20 pF on iref) | >= 1 | 1.98 | ss_cold | 1.98 to 2.23 | extracted core, wake, detector and mux |
| gain_room (own) | >= 13.5 dB | 13.67 dB | ff_hot | 13.68 to 17.28 dB | extracted core, wake, detector and mux |
| nf_room (own) | <= 3.0 dB | 2.57 dB | ff_hot | 1.56 to 2.57 dB | extracted core, wake, detector and mux |
| s11_room (own) | <= -10 dB | -15.7 dB | ss_cold | -18.2 to -15.7 dB | extracted core, wake, detector and mux |
| power_room (own) | <= 6 mW, tt | 3.07 mW | tt | | extracted core, wake, detector and mux |
| gain_step (own) | 12 to 20 dB | 16.89 dB | ss_cold | 15.17 to 16.89 dB | extracted core, wake, detector and mux |
| s11_low (own, low gain, 2.40 to 2.48 GHz) | <= -7 dB | -13.2 dB | ss_hot | -17.6 to -13.2 dB | extracted core, wake, detector and mux |
| nf_low (own, low gain) | <= 12 dB | 9.35 dB | ff_hot | 7.19 to 9.35 dB | extracted core, wake, detector and mux |
| stability_low (own, low gain, mu) | >= 1 | 1.45 | ff_cold | 1.45 to 1.63 | extracted core, wake, detector and mux |
| p1db_low (own, low gain, compression at -8 dBm) | <= 1 dB | 0.080 dB | ss_cold | -0.039 to 0.080 dB | extracted core, wake, detector and mux |
| gs_edge (own, -10 dBm, each way) | <= 200 ns | 2.0 ns | ss_cold | 1.6 to 2.0 ns | extracted core, wake, detector and mux |
| testmode_low (own, low gain at -15 dBm) | <= 2.5 dB | 0.65 dB | ff_cold | 0.02 to 0.65 dB | extracted core, wake, detector and mux |
| testmode_supply (own, 1 mV of supply between V1 and V1s, read as vdd - test) | <= 0.3 dB | 0.098 dB | ff_hot | 0.003 to 0.098 dB | extracted core, wake, detector and mux |
| standby_gs_mid (own, gs at half the supply) | <= 2 uA, ff_hot | 0.193 uA | ff_hot | | extracted core, wake, detector and mux |
| model_gain | <= 0.5 dB | 0.230 dB | ss_cold | 0.104 to 0.230 dB | model against the extracted cells |
| model_gain_low (own, worst over 2.40 to 2.48 GHz) | <= 0.5 dB | 0.008 dB | ff_cold | 0.007 to 0.008 dB | model against the extracted cells |
| iip3 (stretch) | >= -12 dBm | -10.50 dBm | ff_cold | -10.50 to -5.69 dBm | model |

The high-gain mode is loaded for linearity. Rl across the tank is 85 ohm, where the quad's
third-order products leave the IIP3 over -12 dBm at every corner, on the model and on the
transistors' two tones (-10.97 dBm at ff_cold with the gain step's devices in place,
doc/records/compression.md, `make records` on commit e3a4d05, where ff_hot is not recorded). The own rows
gain_room, nf_room, s11_room and power_room hold the margins over the specification's gain, NF, S11
and power rows that this loading keeps.
doc/failures.rst holds the three attempts at the tank load and their figures at the five corners.

`signoff run signoff/saclna_core.toml` signs off the drawn core alone: zero DRC errors, an LVS
match, extraction, and its own row core_gain (the core with the lumped coils and the quad, at least
11 dB), 13.81 dB at ff_hot to 17.53 dB at ss_cold, extracted (the CI run above). The core, with
the gain step's switches, coupling cap, pad and gate resistors, is 57.43 by 78.14 um (4487 um2,
3618 um2 before the step); doc/saclna_core_layout.png shows it.

`signoff run signoff/saclna_mux.toml` signs off the drawn test mux alone: zero DRC errors, an LVS
match, extraction, and its own row mux_ron, the worse path's on-resistance (at most 2 kohm): 0.371
kohm at ff_hot to 0.702 kohm at ss_cold, extracted (commit 95ff925, 8.2 s of wall time with nothing
else of the project running; the same in the CI run on commit 9ef4163). Its bench (benches/mux.spice) drives the detector path from the
detector itself in test mode with no tone, and reads each path by two DC points at the mux's pins:

| corner | detector path, kohm | detector level, V | replica path at 0.8 V, kohm |
|---|---|---|---|
| tt | 0.327 | 0.529 | 0.519 |
| ss_cold | 0.274 | 0.335 | 0.702 |
| ff_hot | 0.309 | 0.726 | 0.371 |

The replica path is the worse at every corner, most at ss_cold, where only its PMOS conducts at
0.8 V. The mux is 8.30 by 14.78 um (122.7 um2); doc/saclna_mux_layout.png shows it.

`signoff run signoff/saclna_det.toml` signs off the drawn detector alone: zero DRC errors, an LVS
match, extraction, its planted fault det_no_dummies caught, and its own row det_k_cell. That row is
the detector constant of the cell alone in test mode (a 60 mV tone at 2.44 GHz on out over vdd,
iref from a copy of the core's mirror input fed 50 uA, the mux and the tester on det), given as the
error in inferred gain that it makes against the committed constant, |10 log10(K_cell /
K_committed)|, at most 1 dB. In the CI run on commit 9ef4163 it reads 0.048 dB at tt, 0.277 dB at
ss_cold and 0.056 dB at ff_hot against K = 0.27957 V/V², extracted (K_cell 0.2827, 0.2980 and
0.2832 V/V²; 61 s of wall time beside the whole macro's run); on commit 394e012 the schematic read
0.077 dB more K than the drawing at each corner, about 3 fF on the squarer's gate. The detector is
74.75 by 27.23 um (2035 um2), most of it its two 1 pF caps; doc/saclna_det_layout.png shows it.
The squarer and its diode load are one finger each on one diffusion between two dummy fingers, and
`make det-match-check` reads that from the drawing. They share their drain strip, so their
currents run in opposite directions; matching that as well would take two fingers each. Every
whole-macro bench simulates the detector and the mux extracted (their layout keys in
signoff/saclna.benches).

`signoff run signoff/saclna_wake.toml` signs off the drawn wake-up control alone: zero DRC errors,
an LVS match, extraction, and its own row fc_pulse, the fast-charge pulse from en's rising edge to
fc's fall at half the supply, 70 to 200 ns. Its bench (benches/wake_cell.spice) wakes the cell twice,
the second time after 200 ns of standby, with the core's gates on its outputs as bench-side devices
of the core's sizes and the top level's estimated wires. On commit f3bc68a (19.9 s wall, outside CI,
with the machine shared; the schematic by `signoff sim ... --schematic` on the same commit) the
pulse reads:

| corner | pulse, extracted, ns | pulse, schematic, ns | fc rises after en, extracted, ns | fcb rises after fc falls, extracted, ns |
|---|---|---|---|---|
| tt | 94.89 | 93.74 | 0.40 | 0.15 |
| ss_cold | 121.65 | 120.09 | 0.61 | 0.26 |
| ff_hot | 76.28 | 75.32 | 0.27 | 0.10 |

The second wake's pulse repeats the first's within 1 ps, so the delay is discharged in standby. The
drawn delay node's wiring lengthens the pulse by 1.2 to 1.3 %. The window's lower bound is the
slowest iref-limited charge of the core's bias (about 70 ns at ss with bcs passives, -40 C and
1.08 V), which the shortest pulse must cover; its upper bound keeps the wake row under 400 ns at
the crossings, where the delay stretches by up to about twice (design review, R6). The cell is
25.18 by 25.11 um (632 um2): the 0.75 pF delay cap covers the two rows of gates and most of the
delay resistor, which is folded in eighteen segments of 20.7 um with seventeen bends, 385 um as the
model counts a bend; doc/saclna_wake_layout.png shows it. Every whole-macro bench simulates the wake
cell extracted (its layout key in signoff/saclna.benches), so all four of the macro's own cells are
drawn and extracted there; only the quad, the next stage, stays a schematic.

The gate resistance of M1, measured on the drawing (48 fingers of 4 um, L 0.13 um, every finger
contacted at both ends), is 0.374 ohm of gate poly at 7.0 ohm/sq (process specification, section
"Rsil") and 0.156 ohm of contacts (96 contacts at 15 ohm), 0.530 ohm in all. Strapped at one end it
reads 1.496 ohm of poly. In the noise bench the gate term costs 0.03 dB at tt. The detector constant
is 0.27957 V/V² at tt and 27 C (benches/detector_k.spice), measured on commit 9a27f72 with the core,
the detector and the mux extracted; `make detector-check` measures it afresh in every CI run.

Before the corners were closed, every bench ran once at the four crossings of process, supply,
temperature and passives that the ranges allow. doc/records/crossings.md holds the last such run,
made by `make crossings` on commit 7580bfc with all four of the macro's own cells extracted, in
both gain modes. Every row that it measured held, with the gain at 14.86 dB or more, the NF at
2.50 dB or less, the step 15.39 to 16.48 dB and testmode_supply at most 0.113 dB; the wake bench
timed out at one crossing, run beside other simulations, so the record holds no wake, function or
gs_edge figure (signoff/pending, crossings_wake; the run of commit a106fa7 had held them).

Everything that is not met or not built yet is listed in `signoff/pending`, which `make check`
prints.

## Gain step

gs selects the gain while en is high: 0 is high gain, which every row of the specification judges,
and 1 is low gain, for inputs up to -10 dBm and beyond. In standby gs does nothing and draws no
current at any level. In low gain a 24 um switch grounds the inner end of the gate coil, so M1 stays
biased as in high gain but sees about a tenth of its gate swing; a 40 um switch and a 1.35 pF cap
carry rfin into the tank, and a switched 200 ohm pad across rfin holds the match. Nothing of it
sits in series with the high-gain path, and M1's gate keeps its DC bias in both modes (the
switches act on the coil side of Cin, where both their ends sit at 0 V).

| en | gs | tm | mode |
|---|---|---|---|
| 0 | x | x | standby, whatever gs is |
| 1 | 0 | 0 or 1 | high gain (test mode with tm 1) |
| 1 | 1 | 0 or 1 | low gain (test mode with tm 1) |

A receiver's gain control takes the step as one coarse step: low gain when the signal at the LNA
rises over about -25 dBm, high gain again under about -35 dBm, and the step measured once rather
than assumed, since it moves over the corners (see Results). A gs edge settles within a few
carrier cycles, so the step can be taken inside a packet's preamble. The tester checks the step as
it checks the gain, through the detector: after V1 in high gain at -30 dBm, gs high and the tone at
-15 dBm give V2, and the low gain is inferred from V2 - V0 with the same constant. The datasheet
gives both procedures, and states what low gain costs: reverse isolation (S12 about -6 dB), so LO
leakage from the mixer reaches rfin far less attenuated than in high gain.

## The model

`model/saclna.va` is a Verilog-A model of the macro with its pins, compiled by OpenVAF for ngspice.
It is continuous in time and reads like its equations: the input as a series R-L-C seen at rfin, a
transconductance on the voltage across that C with a small-signal cubic that fades above a knee
voltage and a tanh limiter, the tank as a parallel R-L-C with the quad's load folded in, input noise
voltage and current sources whose densities hold at 2.44 GHz, and a first-order bias state that en
drives through `ddt`. The gain, the supply current and the wake-up follow that state, so en low is
power-down. gs high with en high selects the low-gain mode, as `low = gs and en` does on the macro,
and gs does nothing while en is low. In low gain a shunt R-C to vss takes the voltage across that C
down, as the grounded gate coil does, and leaves gm a residual; a pad R-C sits across rfin; a
switch resistance and a coupling cap in series carry rfin into the tank; the tank loses the load
that high gain puts on it (the open switch and the input device's feedback); a cubic conductance
across the tank compresses; and one noise current into the tank stands for the passive path's, the
tank's and the input device's noise, in place of the input noise sources of high gain.

The model bench (`python3 -m model.fit`, the bench `model` in `signoff/saclna.toml`) fits it at each
corner from the transistors of that corner, the core extracted. It runs the macro's two ports over
2.40 to 2.48 GHz: the input loop is Z11 with the quad on out, gm comes from the short-circuit output
current over the input current (-Z21/Z22), and the tank is the output impedance with 50 ohm at rfin.
The noise sources come from `.noise` with 50 and 100 ohm sources, the wake-up time constant from a
wake run with a -40 dBm tone, and the nonlinearity from a single-tone compression run (model.fit
and saclna/compression.py). The cubic comes from -60 to -45 dBm read over 12 cycles from 9.8 ns
after the tone starts, where it peaks before the quad's IF nodes re-bias, as two tones 10 MHz apart
see it, and the knee and limiter from -20 to -10 dBm once the
quad's IF nodes have re-biased, as a CW tone sees them: the re-bias decays nearly geometrically, so
its limit is extrapolated from five windows up to 160 ns (Aitken's delta-squared), within 0.012 dB
of the window after 332 ns at every corner, in under half the time (tones at 24 steps a cycle).
The bench runs the transistors' tones at 16 fixed steps a cycle and their wake run at a 12th of a
cycle; model/fit.py says beside each count what it moves. The low-gain mode comes from the
same ports deck with gs driven high: the series R-C from -1/Y12 over the band, and at 2.44 GHz the
gate shunt from the residual Y21 - Y12 that gm carries (its magnitude and phase), the pad from what
is left of Y11 and the tank's change from what is left of Y22, so that the model's low-gain Y
matches the transistors' there. Its noise current comes from `.noise` at 50 ohm in that deck, over
the output impedance, and its cubic conductance from one tone at +4 dBm, read from the re-bias's
limit as the large levels are. The bench then compiles the
model, runs it in ngspice and prints the gain against the whole macro's, simulated in the same bench
(model.gain_err_db, row model_gain), the low gain's likewise (model.gain_err_low_db, row
model_gain_low), and the IIP3 of its cubic (model.iip3_dbm, stretch row iip3).
Beside them it prints the model's NF, S11, wake time and P1dB, and its low-gain S11 and NF, with
the transistors' figures of that corner, and every fitted parameter (`fit_*`).

The model's ports, noise and wake runs follow the transistors to within 0.23 dB of gain in the CI
run of commit 5e4d18c (0.07 dB before the gain step, `make records` on commit a106fa7), and its
two-tone IIP3 lies above the transistors' at the five corners (doc/records/compression.md). Its wake-up is a single time constant fitted to the 1 dB
wake time, so it rises from the edge where the transistors wait about 40 ns for the reference to
charge the iref pin and then rise faster.

The low-gain fit makes the model's Y equal to the transistors' at 2.44 GHz and its output noise
equal at 50 ohm, so at 2.44 GHz the low gain and its NF are the transistors' by construction;
model.gain_err_low_db is therefore the worst gain error over 2.40 to 2.48 GHz, where the fit is not
forced. The figures below come from the model bench at the five corners in the CI run of commit
5e4d18c named under Results (all four of the macro's own cells extracted). P1dB is the
model's beside the transistors' from the bench's single-tone levels.

| corner | gain_err_db | gain_err_low_db | low gain (transistors), dB | low S11, model / transistors, dB | low NF, model / transistors, dB | iip3_dbm | P1dB, model / transistors, dBm |
|---|---|---|---|---|---|---|---|
| tt | 0.173 | 0.0083 | -0.40 | -15.70 / -15.74 | 8.17 / 8.17 | -9.57 | -12.94 / -13.00 |
| ss_hot | 0.209 | 0.0070 | +0.15 | -13.14 / -13.18 | 8.83 / 8.83 | -7.44 | -15.00 / -15.00 |
| ss_cold | 0.230 | 0.0080 | +0.39 | -13.21 / -13.25 | 7.19 / 7.19 | -5.69 | -15.83 / -15.91 |
| ff_hot | 0.104 | 0.0072 | -1.49 | -17.57 / -17.64 | 9.35 / 9.35 | -8.49 | -10.23 / -10.74 |
| ff_cold | 0.133 | 0.0084 | -1.06 | -17.56 / -17.61 | 7.62 / 7.62 | -10.50 | -12.03 / -12.15 |

On the scratch configuration of commit 624c3fb (the step's devices as schematic beside the core
extracted at commit 6d2afc5) the bench took 2.4 to 2.5 CPU-min a corner, user and system time of
the whole command with ngspice, and on commit d1e0cfa, with the step drawn, 2.5 CPU-min at ss_cold
(`signoff sim signoff/saclna.toml model --corner ss_cold --samples 0`, nothing else running). The model fault is caught by `make model-check`, which runs the
committed tt fit (tests/cases/model_fit_tt.spice) through the model alone in seconds, since a
fault's run refits the model at the five corners one after another.

`make records` runs the model bench at every corner and
writes doc/records/compression.md (P1dB and IIP3 of the model beside the transistors' single-tone
P1dB and two-tone IIP3, in high gain and in low gain, where the transistors' P1dB comes from a
settled sweep) and doc/records/packet_timing.md (120 wakes over 16 ms on the model: wake
time spread and mean supply current against duty cycle).

## Touchstone views

doc/touchstone/ holds the macro's own two-port, port 1 rfin and port 2 out with nothing on out, as
Touchstone v1 files at the five sign-off corners and in both gain modes (saclna_tt_high.s2p to
saclna_ff_cold_low.s2p): S-parameters referred to 50 ohm at both ports from 0.1 to 10 GHz, and
after them the noise parameters from 2.40 to 2.48 GHz (NFmin, Gamma_opt as magnitude and angle,
Rn over 50 ohm). The core, the detector and the mux are extracted in them, and the wake cell is
a schematic; each file's header names its corner, mode, cells, run and commit. A user terminates
port 2 in the mixer's own input impedance: the tank is no 50 ohm port, so S21 alone is not the gain
in use.

`make touchstone` writes them outside CI (python3 -m saclna.touchstone). At each corner it runs the
touchstone bench of touchstone/saclna_touchstone.toml (benches/touchstone.spice: Z from 1 A into
each port in turn, the source network taken off port 1, in both modes from one run), the quad's
input alone as a one-port (benches/touchstone_quad.spice, written as mixer_quad_CORNER.s1p), and
the sp bench of signoff/saclna.toml, whose figures go into sp_reference.csv. The noise parameters
are fitted by least squares to F = Fmin + (Rn/Gs)|Ys - Yopt|^2 from `.noise` at eight source
impedances (Gamma 0, 0.3 and 0.6 around the chart) with out open, and a fit that misses any point
by more than 0.01 dB fails; the form is exact for a linear two-port, and the committed fits miss by
under 1e-7 dB. tests/test_touchstone.py terminates each committed two-port in the quad's one-port,
drives it from 50 ohm, and holds the gain and S11 at 2.44 GHz and the worst S11 over 2.40 to
2.48 GHz to the sp bench's within 0.05 dB in both modes; on the files of commit 0e9a390 (all four of
the macro's own cells extracted) they agree within 0.0001 dB. `make touchstone` took 112 CPU-s on commit 797f494 (104 s of wall time, one run at a time), about
25 CPU-s a corner (ss_cold: the touchstone bench 15.1 s, the quad 1.8 s, the sp bench 7.9 s).

## Release runs

`signoff run CONFIG --release` (the release bars, nothing open) was run once on each configuration,
outside CI, from a clean tree:

| configuration | commit | result | wall time |
|---|---|---|---|
| signoff/saclna.toml | 13f5406 | SIGNOFF PASS: 29 of 29 rows, 5 of 5 planted faults | 33.5 min, beside one worker's two simulations |
| signoff/saclna_core.toml | 084de38 | SIGNOFF PASS | under 1 min |
| signoff/saclna_det.toml | 084de38 | SIGNOFF PASS, its planted fault caught | under 1 min |
| signoff/saclna_mux.toml | 084de38 | SIGNOFF PASS | under 1 min |
| signoff/saclna_wake.toml | 084de38 | SIGNOFF PASS | under 1 min |

The drawn cells and their benches did not change after commit 084de38, and nothing that the whole
macro's configuration runs changed after commit 13f5406: later commits changed the records'
generators, the detector sweep of the curves (outside CI), their tests and the documents, and the
CI run named under Results covers them. No row stands out of reach, so no locked row carries
out_of_reach.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, KLayout's Python module for the kit's
PCells (`$PYTHON_EXE`), Python 3.11 with the packages in `requirements.txt`, and the sign-off
command `signoff`. The project needs `signoff` as a tool: it runs DRC, LVS and extraction on the
drawn core, runs the benches at every corner, and judges each figure against the specification's
limits. Only a run whose last line is SIGNOFF PASS is signed off. A row of the sign-off's that
stands in `signoff/pending` makes the run end SIGNOFF OPEN. The items there are the project's own,
beyond the specification's rows; `make pending` prints them.

```
make               # draw the core, measure its gate term, then every bench at tt
make check         # the test command: build, then side by side pytest, detector constant, gate straps, pair matching, model check, rules, signoff run
make model-check   # the committed tt fit through the model, against the transistors' gain of that fit
make gds           # build/gds/saclna_core.gds, saclna_det.gds, saclna_mux.gds and saclna_wake.gds (never committed)
make rules         # LU.b and the wide-line metal spacing on each drawn cell, worst case of each
make det-match-check  # the detector's squarer and load drawn as a matched pair, read from its GDS
make layout-png    # doc/saclna_core_layout.png, saclna_det_layout.png, saclna_mux_layout.png and saclna_wake_layout.png
make crossings     # every bench at the four crossings, outside CI; writes doc/records/crossings.md
make records       # the model fitted at every corner; writes doc/records/compression.md and packet_timing.md
make plots         # the datasheet's curves in doc/plots/, from the benches' own outputs
make detector-record  # the detector constant at every corner and both temperature ends
make touchstone    # the Touchstone views at the five corners, outside CI; writes doc/touchstone/
```

The datasheet, doc/datasheet.md, is the user's guide to the macro: pins, modes and their
sequencing, the reference current, the tester procedure and the results.

`make detector-constant` measures the detector constant at tt and 27 C again and writes
`benches/detector_k.spice`. `make check` fails when the committed constant no longer matches the
circuit by 0.05 dB of inferred gain, and when any finger of the drawn M1 is strapped at one end
only.

## Planted faults

The sign-off's faults check applies each patch in `tests/faults/` to a copy of the project and
requires a check that passes on the product to fail on the copy.

| fault | slip | caught by |
|---|---|---|
| lg_ls_swapped | gate and source coil values exchanged in the top netlist | row s11 |
| m1_one_end_strap | M1's gate fingers strapped at one end in the layout script; DRC and LVS still pass | `make gate-term-check` (contacted at one end) |
| det_no_dummies | the detector's squarer and load drawn without their dummy fingers; DRC and LVS still pass (signoff/saclna_det.toml) | `make det-match-check` (no dummy finger) |
| detector_cap_resized | the detector's coupling cap cut from 8.2 to 6.2 um a side, in the schematic and the drawing (DRC and LVS pass), without measuring the detector constant again | `make detector-check` (constant stale) |
| model_tank_q | the model's tank resistance written as Q/(omega L) in place of Q omega L | `make model-check` (the committed tt fit through the model misses the transistors' gain by 106 dB) |
| gs_phase_swapped | the gain select's NAND and inverter outputs exchanged, so the switches take the wrong phase of gs and gs low selects low gain; in the drawing, the port low labelled on the NAND's output (DRC and LVS pass) | row gain (sp bench) |

## Layout of the tree

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: saclna (top), saclna_core, saclna_wake, saclna_det, saclna_mux, mixer_quad (the next stage, used as the load), coil |
| layout/ | the klayout.db scripts of the core, the detector, the mux and the wake cell, the drawing primitives they share, their pictures, and the own rule check |
| benches/ | ngspice decks: sp, noise, wake (with the gs edges), standby, testmode, strong (low gain at -8 dBm), the core alone, the detector alone, the mux alone, the wake cell alone, the bench reference, the detector constant, and the Touchstone views' two-port and quad |
| saclna/ | measurements: gate resistance, the detector's pair matching, S-parameters and mu, mux on-resistance, noise shares, noise parameters, wake envelope, the wake cell's fast-charge pulse, detector inference, tone phasors, compression and two-tone runs, crossings and detector records, datasheet curves, Touchstone views |
| model/ | the Verilog-A model, its fit (the model bench) and the compression and packet-timing records |
| plots/ | the configuration of the datasheet's detector sweep and the detector record's temperature ends, outside CI |
| signoff/ | the sign-off configurations, the locked limits, the shared cells and benches, and the list of open items |
| crossings/ | the configuration that runs every bench at the crossings, outside CI |
| touchstone/ | the configuration of the Touchstone views' benches, outside CI |
| tests/ | pytest tests, their cases, and the planted faults |
| doc/ | datasheet, design review, design failures, records, curves, the Touchstone views and the layout pictures |

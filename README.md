# saclna

saclna is a duty-cycled 2.44 GHz low-noise amplifier macro for a low-power radio receiver, on IHP
SG13G2 with sg13_lv MOS at 1.2 V (1.08 to 1.32 V, -40 to 85 C). It is a cascode common-source LNA
with inductive source degeneration, whose tank drives a mixer switch quad. A mirror bias with a
switched fast-charge path wakes it within about 120 ns, power-down switches cut the core and bias in
standby, and a DC test mode puts a squaring detector's output or a bias-current replica on one test
pin. Enable and test mode are pins, and there is no logic.

The input device's layout follows MOSFET noise theory: its finger count, double-sided gate strapping
and close substrate ties come from the budget of channel, gate-poly and bulk noise ("Noise sources in
MOSFET transistors", sections 1.1 and 1.3). The gate-poly resistance is computed from the device
geometry and the salicided gate-poly sheet resistance, and it is inserted in series with the gate in
the noise and S11 benches.

## Block diagram

```
            vdd ──────────────┬────────────────────────────────┐
                              Ld (coil, Q 15) ∥ Rl (in core)    │
rfin ─Lg─Rg─┐                 │                                 │
 (coil)     │   ┌─────────────┴─ out (tank) ──┬─► mixer_quad (next stage, bench load)
            └──►│ saclna_core                 ├─► saclna_det ─ det ─┐
                │ M1 input, M2 cascode,       │                     ├─ saclna_mux ─► test
                │ M3 mirror, M4 replica,      ├─ rep ───────────────┘      ▲ tm
 iref ─────────►│ Rb, Cin, Ccas, power-down   │
                │ and fast-charge switches    │◄─ enb, fc, fcb ─ saclna_wake ◄─ en
                └──────┬──────────────┬───────┘   (buffers, rppd + cap_cmim delay)
                       src            vss
                       Ls (coil, Q 15)
            vss ───────┘
```

M1's source has a port of its own (`src`), so that Ls degenerates M1 alone. Every tie, the mirror,
the replica and the switches sit on vss.

## Pins

| pin | function |
|---|---|
| vdd, vss | supply, 1.08 to 1.32 V |
| rfin | RF input from a 50 ohm source, DC 0 V |
| out | tank (cascode drain), DC at vdd through Ld; drives the mixer quad and the detector |
| en | enable, CMOS level; 0 is standby |
| tm | test mode: 1 puts the detector voltage on `test` and powers the detector, 0 puts the replica current there |
| iref | reference current, 50 uA into the pin. The pin is the top of the mirror's diode stack and sits at 1.0 to 1.3 V |
| test | test pin: detector voltage (tester 10 Mohm, 10 pF), or replica current into a tester held at 0.8 V |

## Results

Every figure below comes from one run of `signoff run signoff/saclna.toml` on the schematic
(transistors with junction areas and estimated wire loads, coils as lumped Q 15 models), in
`.ci/run` on a fresh clone of commit 6ec0340. None is from an extracted layout yet. Later commits
changed no circuit or bench figure. The worst corner is named, and the mismatch rows take 10
fixed-seed samples at tt.

| row | limit | worst | at | all corners | from |
|---|---|---|---|---|---|
| gain | >= 11 dB | 16.98 dB | ff_hot | 16.98 to 21.21 dB | schematic |
| nf | <= 4.5 dB | 2.40 dB | ff_hot | 1.48 to 2.40 dB | schematic |
| s11 (2.40 to 2.48 GHz) | <= -7 dB | -15.9 dB | ss_cold | -22.6 to -15.9 dB | schematic |
| power | <= 10 mW, tt | 2.79 mW | tt | | schematic |
| wake | <= 400 ns | 120.1 ns | ss_cold | 73.8 to 120.1 ns | schematic |
| standby | <= 2 uA, ff_hot | 0.139 uA | ff_hot | | schematic |
| testmode | <= 2.5 dB | 0.55 dB | ss_cold | 0.02 to 0.55 dB | schematic |
| function_typical | >= 11 dB, tt | 19.01 dB | tt | | schematic |
| function | >= 11 dB | 16.70 dB | ff_hot | 16.70 to 20.83 dB | schematic |
| stability (mu, 0.1 to 10 GHz) | >= 1 | 1.79 | ss_cold | 1.79 to 2.35 | schematic |
| gain_mismatch | >= 11 dB | 18.70 dB | tt, sample 5 | 18.70 to 19.83 dB | schematic |
| testmode_mismatch | <= 2.5 dB | 0.56 dB | tt, sample 5 | 0.01 to 0.56 dB | schematic |
| nf_typical (stretch) | <= 3.5 dB, tt | 1.95 dB | tt | | schematic |
| model_gain | <= 0.5 dB | not measured | | | the model is not built yet |
| iip3 (stretch) | >= -12 dBm | not measured | | | the model is not built yet |

The gate-poly resistance in these runs is 0.374 ohm, an estimate from the planned geometry of M1
(48 fingers of 4 um, L 0.13 um, contacted at both ends). Contacted at one end only, it would be
1.50 ohm. The detector constant is 0.350 V/V² at tt and 27 C (benches/detector_k.spice). Over the
five corners it moves from -0.44 to +0.67 dB.

Everything that is not met or not built yet is listed in `signoff/pending`, which `make check`
prints.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Python 3.11 with the packages in
`requirements.txt`, and the sign-off command `signoff`. The project needs `signoff` as a tool: it
runs the benches at every corner and judges each figure against the specification's limits. Only a
run whose last line is SIGNOFF PASS is signed off. While items stay in `signoff/pending`, the run
ends SIGNOFF OPEN.

```
make          # gate-resistance term, then every bench of the whole macro at tt, with its table
make check    # the test command: build, pytest, detector-constant check, signoff run, open items
```

`make detector-constant` measures the detector constant at tt and 27 C again and writes
`benches/detector_k.spice`. `make check` fails when the committed constant no longer matches the
circuit by 0.05 dB of inferred gain.

## Planted faults

The sign-off's faults check applies each patch in `tests/faults/` to a copy of the project and
requires a check that passes on the product to fail on the copy.

| fault | slip | caught by |
|---|---|---|
| lg_ls_swapped | gate and source coil values exchanged in the top netlist | row s11 (-0.47 dB at every corner) |
| detector_load_resized | detector load resized without measuring the detector constant again | `make detector-check` (constant stale) |

## Layout of the tree

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: saclna (top), saclna_core, saclna_wake, saclna_det, saclna_mux, mixer_quad (the next stage, used as the load), coil |
| benches/ | ngspice decks: sp, noise, wake, standby, testmode, and the detector constant |
| saclna/ | measurements: gate resistance, S-parameters and mu, wake envelope, detector inference |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | pytest tests, their cases, and the planted faults |
| doc/ | design review and design failures |

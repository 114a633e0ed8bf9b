# akimbo-fold: 2.4 GHz current-folded downconversion mixer

akimbo-fold is a double-balanced current-folded downconversion mixer for 2.40 to 2.48 GHz on IHP SG13G2, delivered as hard IP for low-IF and direct-conversion receivers. It runs from one 1.2 V supply (1.08 to 1.32 V) over -40 to 125 C, takes RF from a 50 ohm source and a 0 dBm differential LO, and drives the next stage's input directly from rppd loads.

Two complementary inverters with resistive self-bias turn the RF voltage into current. Each output is AC-coupled by a MIM capacitor into one source node of an NMOS switching quad. The quad has no tail source: a centre-tapped inductor to ground holds both source nodes at 0 V and resonates with their capacitance at 2.44 GHz. The loads also return to ground, so the quad carries no DC current and each switch is a resistor while its gate is high and open otherwise. An AC-coupled CMOS buffer drives the gates with a rounded pulse around vblo, a bias that a replica of one quad unit holds 0.25 V under the unit's threshold.

```
 rfp ──Cin──[fold_gm]── xp ──C2── yp ──┐                      ┌── ifp ──┬── RL ── vss
 rfn ──Cin──[fold_gm]── xn ──C2── yn ──┤ fold_quad            ├── ifn ──┼── RL ── vss
                                       │ (4 switches x 2 units)│         └── next stage, 1 pF a side
          fold_tank: yp ── L ── vss ── L ── yn        lop, lon ◄── fold_lobuf ◄── loinp, loinn
                                                          ▲ vblo
                                               fold_bias: constant-gm reference, start-up, quad replica
 |<──────────────── fold_core (Cin, fold_gm, C2, fold_quad) ─────────────────>|
```

## Results

Every figure below comes from the schematic (transistor netlists with estimated wire loads; no layout is drawn yet). The rows come from the `signoff run signoff/mixer.toml` that `.ci/run` made in a clean clone on 2026-12-23, which ended in SIGNOFF OPEN. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs) and ff_hot (ff, 1.32 V, 125 C, passives bcs). The gain row at every corner also runs each corner at both supply ends and both temperature ends.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| gain_typical | at least 9 dB | 15.6 dB | 15.6 dB | tt | met |
| gain_corners | at least 5 dB | 14.0 to 17.0 dB | 13.5 dB | ss_cold, 1.08 V, -40 C | met |
| gain_flatness | at most 1.5 dB | 0.09 dB | 0.21 dB | ss_cold | met |
| power | at most 4 mW | 2.14 mW | 2.87 mW | ff_hot at 1.2 V, 27 C | met |
| startup | at most 2 us | 1.38 us | 1.44 us | ss_cold | met |
| stability_transconductor | at least 60 deg | 88.0 deg | 68.3 deg | ss_cold | met |
| stability_lo_buffer | at least 60 deg | 104.9 deg | 87.9 deg | ss_cold | met |
| stability_reference | at most -2 dB | -6.8 dB | -6.5 dB | ff_hot | met |
| reference_live (project) | 3 to 25 uA | 8.49 uA | 5.34 uA | ss_cold | met |
| startup_released (project) | -1.5 to -0.1 V | -0.62 V | -0.50 V | ff_hot | met |
| offset (stretch) | within 30 mV, 3 sigma | -0.19 to 0.14 mV | | tt, 20 mismatch samples | met |
| noise_figure | at most 15 dB | | | | not built: the model is not written |
| noise_typical (stretch) | at most 13 dB | | | | not built: the model is not written |
| iip3 | at least -10 dBm | | | | not built: the model is not written |
| model_agreement | at most 1 dB | | | | not built: the model is not written |

The conversion bench also prints the measured conduction window. It lies between 32.9% (ss_cold, 125 C, 1.08 V) and 40.0% (ff_hot, -40 C, 1.32 V) over the thirteen gain runs, and is 37.5% at tt.

### Review runs at tt

These are make targets, run once at tt outside CI with `signoff sim`. Each figure is from the schematic.

| Target | What it shows | Result |
|---|---|---|
| `make iip3` | two tones at 2.410 and 2.412 GHz, -30 dBm each | IIP3 -9.5 dBm from the 14 MHz product and -8.1 dBm from the 8 MHz product. This clears the -10 dBm limit by only 0.5 dB at tt. The iip3 row is judged on the model, which is not written yet |
| `make compression` | gain from -40 to -5 dBm available | 15.6 dB small-signal, 1 dB compression at -18.7 dBm |
| `make tank` | resonance of the source node with the quad idle, and the plan's gain expression | 2.443 GHz, 102 fF a side, tank Q 7.50, Zt 4.79 kohm, k_in 0.69, Gm 7.96 mS, k_o 0.49, RL 7.78 kohm: (2/pi) Gm k_in k_o [RL ∥ (8/pi^2) Zt] gives 13.0 dB against 15.6 dB from the conversion bench |
| `make window` | conduction window and lop-lon skew | 37.5% and 0.002 ps (the schematic is symmetric, so skew waits for mismatch and layout) |
| `make rnoise` | .noise of an rppd load against 4kTR at 1 MHz | ratio 1.000 for 7.78 kohm |

The expression reads 2.6 dB under the transistors. It assumes 50% windows and a square commutation, while the quad conducts for 37.5% of the period with rounded edges. The model is to solve the switched network over the LO harmonics, with this expression as its check.

![Gate drive and IF output at tt](doc/conversion.png)

![Source node and tank impedance at tt](doc/tank.png)

## Blocks

One block a file in `cells/`, each a hand-written SPICE subcircuit on the kit's devices.

| Cell | Contents | Ports |
|---|---|---|
| fold_gm | sg13_lv inverter (20 um / 56 um, L 0.3 um), 100 kohm rppd self-bias | in out vdd vss |
| fold_quad | four switches of two 5 um / 0.13 um units each, two row-end dummies | lop lon yp yn ifp ifn vss |
| fold_core | Cin (1.5 pF), two fold_gm, C2 (1 pF), fold_quad | rfp rfn lop lon yp yn ifp ifn vdd vss |
| fold_load | two 7.8 kohm rppd loads to vss | ifp ifn vss |
| fold_lobuf | per phase: input MIM, self-biased inverter, skewed inverter, series rppd, output MIM, rppd bias from vblo | loinp loinn vblo lop lon vdd vss |
| fold_bias | beta-multiplier reference with start-up, quad-unit replica and divider for vblo, 1 pF filter | vblo vdd vss |
| fold_tank | lumped symmetric inductor, 38.7 nH a side, k 0.5, grounded centre tap, oxide and substrate network, Q 7.5 at 2.44 GHz | yp yn ct |
| fold_mixer | the blocks above and the estimated wire loads, in one labelled group | rfp rfn loinp loinn ifp ifn vdd vss |

The tank is the project's own model, since the kit has no inductor, and is not part of the drawn core. The wire loads use the kit's `cparasitic`, which follows the corner.

## Running

Tools the project needs: the `signoff` sign-off command, ngspice, the IHP SG13G2 kit under `PDK_ROOT`, GNU make, and Python 3 with NumPy and pytest (matplotlib for `make plots`). `.ci/run` installs the Python packages and make.

```
make conversion    # main bench at tt: prints gain_db and window_pct
make test          # unit tests, the pending list, and signoff run on every configuration
```

`signoff` is the project's sign-off, and its last line is its verdict. Only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, a clean run ends in SIGNOFF OPEN.

Bench times at tt, each deck of a tt run timed alone with ngspice on one thread: conversion 39 s, flatness 79 s (three tones), power 13 s, offset 18 s a sample, startup 1.4 s, stability 0.5 s. The review runs take 78 s (two-tone) and about 4.5 minutes (compression, seven levels). `.ci/run` took 207 s on 8 cores, the rows 189 s of it.

## Verification

- `benches/` holds plain ngspice decks, one for each transistor row: conversion, flatness, power, startup, stability and offset. Sources have 25 ohm a side, the IF is loaded with 1 pF cap_cmim a side, and supplies come from `{vdd}`.
- `measure/` is the Python post-processing that the benches call: tone amplitudes by a DFT over whole periods, the conduction window and skew, the loop return ratios, linearity and the tank figures. `tests/test_measure.py` checks each on signals with known answers, in both orders where a worst is picked, and on missing or garbled files.
- The stability bench measures each loop closed, at its own bias. A unit AC current goes into the loop's gate node and then its output node, the two runs give the impedance matrix, and its inverse gives the return ratio of the transconductance (the self-bias loops) or the loop product (the reference).
- The start-up bench ramps the supply from 0 V with every node discharged, in 1 us and 20 us, and prints the worse time. It fails the run (1000 us) when the final reference current lies outside 3 to 25 uA or the start-up device still conducts at the end, so a reference that never starts, or a start-up that never lets go, cannot pass on flat end values. The project's own rows reference_live and startup_released hold the same two checks as figures.
- One planted fault, `tests/faults/startup_gate.patch`, ties the start-up device's gate to vdd. The start-up row catches it.

## Open items

`signoff/pending` lists what is not met or not built, and `make test` prints it. The noise and error model, the model's rows, the drawn and extracted core, the model and layout faults, the mixed corners of passives against transistors, and the datasheet are still to come. The design review findings and their coverage are in `doc/design_review.rst`, and the failures met on the way are in `doc/failures.md`.

# akimbo-fold datasheet: 2.4 GHz current-folded downconversion mixer

akimbo-fold is a double-balanced downconversion mixer for the 2.40 to 2.48 GHz band on IHP SG13G2, for low-IF and direct-conversion receivers. It takes RF from a 50 ohm differential source and a 0 dBm differential LO, and it drives the next stage's input directly at 0 V common mode. It runs from one 1.2 V supply and draws 1.75 mW at tt, LO buffers included.

The RF voltage is turned into current by two self-biased complementary inverters, fed from a PMOS header that clamps their current to a copy of the reference. Their current is folded through MIM capacitors into a passive NMOS switching quad whose source nodes are held at 0 V by a centre-tapped inductor resonating at 2.44 GHz. The quad carries no DC current, and the IF loads are rppd resistors to ground. An AC-coupled CMOS buffer drives the quad's gates with a rounded pulse around a bias that tracks the switch threshold.

The drawn part is fold_core (input capacitors, transconductors, folding and tuning capacitors, quad). The LO buffer, the bias block and the IF loads are not drawn, and are simulated as schematics with estimated wire loads. The tank is a lumped model of a symmetric inductor (12.65 nH a side, k 0.5, Q 7.5 at 2.44 GHz) and is not drawn either. When the block is integrated, an inductor with that model's impedance must be placed from yp and yn (ports of fold_core) to a grounded centre tap.

## Block diagram

```
          vdd ──[fold_clamp: header, its diode fed by 3 x nbias]── vgm (2.7 pF to vss)
                                 │ vgm feeds both inverters' PMOS sources
 rfp ──Cin──[fold_gm]── xp ──C2── yp ──┬──────────────────────┐                      ┌── ifp ──┬── RL ── vss
 rfn ──Cin──[fold_gm]── xn ──C2── yn ──┼──┬───────────────────┤ fold_quad            ├── ifn ──┼── RL ── vss
                                       Ct Ct                  │ (4 switches x 2 units)│         └── next stage, 1 pF a side
          fold_tank: yp ── L ── vss ── L ── yn               lop, lon ◄── fold_lobuf ◄── loinp, loinn
                                                                  ▲ vblo
                                                       fold_bias: cascoded constant-gm reference, start-up, quad replica; nbias
 |<────────────── fold_core, drawn (fold_clamp, Cin, fold_gm, C2, Ct, fold_quad) ──────────────>|
```

## Pins

The ports are those of the top level, fold_mixer, in this order.

| Pin | Direction | DC level | Connect to |
|---|---|---|---|
| rfp | input | none inside (AC-coupled by 3.5 pF MIM) | RF source, 50 ohm differential (25 ohm a side), positive side |
| rfn | input | none inside (AC-coupled by 3.5 pF MIM) | RF source, negative side |
| loinp | input | none inside (AC-coupled by 600 fF MIM) | LO source, 0 dBm available from 50 ohm differential (0.632 V peak differential EMF), positive side |
| loinn | input | none inside (AC-coupled by 600 fF MIM) | LO source, negative side |
| ifp | output | 0 V (7.8 kohm rppd to vss) | next stage input, positive side |
| ifn | output | 0 V (7.8 kohm rppd to vss) | next stage input, negative side |
| vdd | supply | 1.2 V (1.08 to 1.32 V) | analog supply |
| vss | ground | 0 V | ground, also the tank's centre tap and the return of the IF loads |

The RF input is capacitive and is not matched to 50 ohm. Gain is quoted as the differential IF amplitude over the differential RF amplitude at rfp and rfn, and power levels as the available power of the 50 ohm source. The testbenches hold both sources at 0 V DC through 25 ohm a side.

The IF outputs sit at ground, so the next stage must have a PMOS input or be AC-coupled. Every figure below is with 1 pF cap_cmim from each IF pin to vss. The LO runs 10 MHz below the RF in the testbenches (low side).

## Operating conditions

| Condition | Range |
|---|---|
| Supply vdd | 1.08 to 1.32 V, 1.2 V typical |
| Temperature | -40 to 125 C |
| RF band | 2.40 to 2.48 GHz |
| LO | 0 dBm available, differential, 50 ohm |
| IF | 10 MHz for the gain figures, 1 MHz for the noise figure |
| IF load | 1 pF a side to vss |

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs) and ff_hot (ff, 1.32 V, 125 C, passives bcs). The gain rows also run each corner at both supply ends and both temperature ends. The start-up rows run each corner at both supply ends and both temperature ends, and the line rows at 1.32 V and both temperature ends, where 0.9 vdd stays inside the supply range. The crossings (ss at -40 C with 1.08 V and with 1.32 V, ff at 1.08 V and 125 C, each with bcs and with wcs passives) were run once outside CI.

## Results

Every figure below is from the clamped transconductor. "Extracted core" means fold_core extracted from its layout by Magic, simulated with each group of parallel fingers of equal size merged into one device with m (`make extracted`), with the other blocks as schematics and estimated wire loads on the routes between them. The signoff runs are those that `.ci/run` made in a clean clone on 2026-12-24 (commit 610fa67); the make targets ran in the work tree on the same day on the same netlist.

![Noise figure and gain at every corner and end, model and transistors, extracted core](ends.png)

| Figure | Limit | tt | Worst | Where | Netlist | Run |
|---|---|---|---|---|---|---|
| Conversion gain, 10 MHz IF (gain_typical) | at least 9 dB | 12.5 dB | 12.5 dB | tt | extracted core | signoff run signoff/mixer.toml, clean clone |
| Conversion gain, every corner and end (gain_corners) | at least 5 dB | 12.1 to 12.8 dB | 11.9 dB | ff_hot, 1.08 V, -40 C | extracted core | signoff run signoff/mixer.toml and signoff/fold_core.toml, clean clone |
| Gain flatness, 2.40 to 2.48 GHz (gain_flatness) | at most 1.5 dB | 0.33 dB | 0.44 dB | ff_hot | extracted core | signoff run signoff/mixer.toml, clean clone |
| Supply power, LO buffers included (power) | at most 4 mW | 1.75 mW | 2.11 mW | ff_hot at 1.2 V, 27 C | extracted core | signoff run signoff/mixer.toml, clean clone |
| Reference start-up (startup, startup_ends) | at most 2 us | 0.64 us | 1.03 us | ss_cold, 1.08 V, 125 C (0.80 us at ss_cold itself) | extracted core | signoff run signoff/mixer.toml, clean clone |
| Transconductor phase margin, header and its MIM included | at least 60 deg | 106.9 deg | 98.8 deg | ss_cold | extracted core | signoff run signoff/mixer.toml, clean clone |
| LO buffer phase margin | at least 60 deg | 104.9 deg | 87.9 deg | ss_cold | extracted core | signoff run signoff/mixer.toml, clean clone |
| Reference loop peak | at most -2 dB | -5.7 dB | -5.5 dB | ff_hot | extracted core | signoff run signoff/mixer.toml, clean clone |
| Reference current | 3 to 25 uA | 8.30 uA | 5.13 uA | ss_cold | extracted core | signoff run signoff/mixer.toml, clean clone |
| Start-up device drive at the end of the ramp, every corner and end | -1.5 to -0.1 V | -0.60 to -0.67 V | -0.53 V | ff_hot, 1.32 V, 125 C | extracted core | signoff run signoff/mixer.toml, clean clone |
| Reference current change, vdd to 0.9 vdd, from 1.32 V at -40 C and 125 C | at most 1% | 0.42 to 0.54% | 0.57% | ss_cold, 1.32 V, 125 C | extracted core | signoff run signoff/mixer.toml, clean clone |
| vblo change, vdd to 0.9 vdd, from 1.32 V at -40 C and 125 C | at most 1% | 0.05 to 0.40% | 0.55% | ff_hot, 1.32 V, 125 C | extracted core | signoff run signoff/mixer.toml, clean clone |
| IIP3, two tones, transistors (iip3_transistors) | at least -10 dBm | -4.4 dBm | -8.1 dBm | ss_cold, 1.08 V, 125 C | extracted core | make iip3 (tt), make iip3-ends and signoff run signoff/mixer.toml (worst) |
| 1 dB compression, available input power | | -15.3 dBm | | tt | extracted core | make compression |
| IF differential offset, untrimmed (stretch) | within 30 mV, 3 sigma | -0.07 to 0.05 mV | | tt, 20 mismatch samples | extracted core | signoff run signoff/mixer.toml, clean clone |
| Conduction window of a switch | | 36.7% | 31.4 to 39.4% | ss_cold, 125 C, 1.08 V and ff_hot, -40 C, 1.32 V | extracted core | make window (tt), signoff run signoff/mixer.toml (range over the thirteen gain runs) |
| Tank resonance with the quad idle | | 2.444 GHz, 328 fF a side, Q 7.50 | | tt | extracted core | make tank |
| Lowest gain at the crossings | | | 11.5 dB | ss, bcs passives, 1.08 V, -40 C | extracted core | make crossings |
| Core area | | 19615 um2 (302.5 um by 64.8 um) | | | layout | signoff run signoff/fold_core.toml, clean clone |

The drawn core has no DRC errors, matches its schematic in LVS and carries 458 fF of extracted wiring capacitance (signoff run signoff/fold_core.toml). At the crossings the gain_corners limit of 5 dB applies, and every block works there. The reference current change misses its 1% there once, at ss with bcs passives, 1.32 V and 125 C (1.61%, make crossings).

### IIP3, noise figure and gain at every corner and end

`make iip3-ends` runs the two tones (2.410 and 2.412 GHz, -30 dBm each, products read over 200 to 700 ns) at every corner and end with the extracted core (run before the fingers were merged, on Magic's netlist of the same layout; at the worst end the merged netlist reads within 0.001 dB). The three 1.32 V, -40 C points were run again on the merged netlist after the start-up change in fold_bias. Each IIP3 is the worse of the two third-order products. The model's IIP3, noise figure and the gain are from the same point of the mixer's signoff run in the clean clone.

| Corner | Supply | Temperature | IIP3, two-tone | IIP3, model | Noise figure, model (estimate) | Gain |
|---|---|---|---|---|---|---|
| tt | 1.08 V | -40 C | -6.2 dBm | -5.6 dBm | 8.7 dB | 12.3 dB |
| tt | 1.32 V | -40 C | -0.7 dBm | +0.5 dBm | 8.2 dB | 12.1 dB |
| tt | 1.08 V | 125 C | -7.9 dBm | -7.4 dBm | 10.5 dB | 12.7 dB |
| tt | 1.32 V | 125 C | -4.2 dBm | -3.5 dBm | 10.1 dB | 12.8 dB |
| ss | 1.08 V | -40 C | -6.8 dBm | -6.0 dBm | 9.2 dB | 12.1 dB |
| ss | 1.32 V | -40 C | +0.2 dBm | +1.4 dBm | 8.6 dB | 12.0 dB |
| ss | 1.08 V | 125 C | -8.1 dBm | -7.5 dBm | 11.0 dB | 12.7 dB |
| ss | 1.32 V | 125 C | -4.1 dBm | -3.2 dBm | 10.4 dB | 12.9 dB |
| ff | 1.08 V | -40 C | -6.4 dBm | -6.0 dBm | 8.3 dB | 11.9 dB |
| ff | 1.32 V | -40 C | -2.4 dBm | -1.9 dBm | 7.9 dB | 12.1 dB |
| ff | 1.08 V | 125 C | -7.6 dBm | -7.5 dBm | 10.1 dB | 12.4 dB |
| ff | 1.32 V | 125 C | -4.7 dBm | -4.5 dBm | 9.8 dB | 12.6 dB |

### Model figures

These rows are the noise and error model's. It takes its parameters from block simulations at each corner, and the mixer's signoff run judges the rows on its figures.

| Figure | Limit | Value | Where | Source | Run |
|---|---|---|---|---|---|
| DSB noise figure from 50 ohm, 1 MHz IF (noise_typical, stretch) | at most 13 dB | 9.2 dB | tt | model with the extracted core, estimate from .noise | signoff run signoff/mixer.toml, clean clone |
| DSB noise figure from 50 ohm, 1 MHz IF (noise_figure) | at most 15 dB | 11.0 dB | ss_cold, 1.08 V, 125 C (worst of 13 points) | model with the extracted core, estimate from .noise | signoff run signoff/mixer.toml, clean clone |
| IIP3, available power of the 50 ohm source (iip3) | at least -10 dBm | -7.5 dBm | ss_cold, 1.08 V, 125 C (worst of 13 points; -3.5 dBm at tt) | model with the extracted core | signoff run signoff/mixer.toml, clean clone |
| Model minus transistor conversion gain (model_agreement) | at most 1 dB | 0.08 dB | ss_cold (0.07 dB at tt, 0.06 dB at ff_hot) | model against extracted core | signoff run signoff/mixer.toml, clean clone |
| Conversion gain at the fourth compression level (-20.5 dBm by the model's reading) | | 12.43 dB | tt (transistors 12.31 dB, make compression) | model with the extracted core | signoff run signoff/mixer.toml, clean clone |
| IF differential offset from LO self-mixing and mismatch | | +0.010 mV, 0.051 mV at 3 sigma | tt (transistors: mean -0.007 mV, 0.061 mV at 3 sigma, 20 samples) | model with the extracted core | signoff run signoff/mixer.toml, clean clone |

The noise figure at 10 kHz IF stays within 0.005 dB of its 1 MHz value at tt and at the worst end, so its flicker corner lies below 10 kHz. Each source's share of the noise figure, of the offset and of the gain error is in the error budget (`doc/error_budget.md`).

## Curves

![Conversion gain against RF frequency at tt](gain_rf.png)

Conversion gain at 10 MHz IF with the LO tracking 10 MHz below the RF, at tt on the extracted core (flatness bench, `make flatness`).

![DSB noise figure against IF frequency at tt](noise_if.png)

DSB noise figure from 50 ohm, 10 kHz to 10 MHz IF, at tt (`make model`). It is the model's estimate from .noise at frozen switch states.

![IF output against input power at tt, with the 1 dB point and the two-tone intercept](linearity.png)

IF output fundamental against available input power at tt on the extracted core (`make compression`), with the 1 dB point, and the fundamental and third-order product of the two-tone run (`make iip3`) extended with slopes 1 and 3 to their intercept.

![Gate drive and IF output at tt](conversion.png)

Quad gate drive and IF output at tt on the extracted core, RF 2.41 GHz at -40 dBm (`make conversion`).

![Drawn core, with the rfp side's transconductor and the quad, and the clamp's centre, enlarged below](layout.png)

The drawn core, 302.5 um by 64.8 um (`make layout-picture`).

## Estimates

- The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the model takes each device's noise density from .noise with the switches frozen at their states over the LO period, and carries it, with RL and the tank loss, through the switched network. The rppd loads show their thermal noise in .noise (ratio 1.000 against 4kTR for 7.78 kohm at 1 MHz, `make rnoise`, schematic of fold_load).
- The tank is a lumped model, not a kit device, and is tuned to the extracted source node. A drawn inductor must match its impedance at 2.44 GHz, or the resonance, the gain and the flatness will move.
- The LO buffer, the bias block, the IF loads and the routes between them are schematics with estimated wire loads, so every "extracted core" figure holds only the core's own wiring from extraction.
- The extracted core is simulated with its parallel fingers merged (one device with m a group); under mismatch such a device draws one width and length error for all its fingers, as a multi-finger device of the schematic does.
- The transistor IIP3 comes from one two-tone point at -30 dBm a tone, extrapolated with slopes 1 and 3. The model's IIP3 is a third-order Volterra solution of the switched network with the transconductor's and the switches' own surfaces, and reads 0.2 to 1.2 dB above the two-tone runs.

## Regenerating the curves

`doc/plots.py` draws the curves from run folders under `build/signoff` (or the root given with `--build DIR`). It exits non-zero and names the make target when a transistor run it needs is missing. The benches it reads run at tt:

```
make conversion tank compression iip3
make flatness      # signoff sim signoff/mixer.toml flatness --corner tt
make model         # the noise and error model at tt and its four ends
make layout-picture
make plots
```

The noise curve (`nf_if.csv`) is read from the model run's folder, `build/signoff/mixer.sim.model/spec/model/tt`, which `make model` writes. Without it the noise plot is skipped with a message.

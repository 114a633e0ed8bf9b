# akimbo-fold: 2.4 GHz current-folded downconversion mixer

akimbo-fold is a double-balanced current-folded downconversion mixer for 2.40 to 2.48 GHz on IHP SG13G2, delivered as hard IP for low-IF and direct-conversion receivers. It runs from one 1.2 V supply (1.08 to 1.32 V) over -40 to 125 C, takes RF from a 50 ohm source and a 0 dBm differential LO, and drives the next stage's input directly from rppd loads.

Two complementary inverters with resistive self-bias turn the RF voltage into current. Their PMOS sources hang from a PMOS header that clamps the pair's current to a copy of the reference, so that the current, and with it the noise figure and the gain, holds over process, supply and temperature; where the inverters would draw less than the clamp, the header falls into triode and they run self-biased. Each output is AC-coupled by a MIM capacitor into one source node of an NMOS switching quad. The quad has no tail source: a centre-tapped inductor to ground holds both source nodes at 0 V and resonates with their capacitance at 2.44 GHz. A 147 fF MIM on each source node sets that capacitance and keeps the tank impedance low, because the RF swing on the source nodes sets the intercept. The loads also return to ground, so the quad carries no DC current and each switch is a resistor while its gate is high and open otherwise. An AC-coupled CMOS buffer drives the gates with a rounded pulse around vblo, a bias that a replica of one quad unit holds 0.25 V under the unit's threshold.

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

## Results

The rows come from `signoff run signoff/mixer.toml` and `signoff run signoff/fold_core.toml` as `.ci/run` ran them in a clean clone on 2026-12-24 (commit 610fa67), with the clamped transconductor. In both configurations fold_core is the netlist extracted from its layout, and the other blocks are schematics with estimated wire loads on the routes between them. The extracted netlist is Magic's with each group of parallel fingers of equal size merged into one device with m (`make extracted`, see The drawn core below); against the clean-clone run before the merge every row's figure moved by at most 0.006 dB (the model's IIP3), 0.002 dB for the gains and 0.005 us for the start-up, the offset row's excepted. The mixer's configuration is of kind models, and signoff labels its rows "met on the schematic" because the blocks around the core are schematics; its run folders hold the extracted core. Both configurations ended in SIGNOFF PASS.

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs) and ff_hot (ff, 1.32 V, 125 C, passives bcs). The gain, noise figure, IIP3 and start-up rows also run each corner at both supply ends and both temperature ends, and the line rows run each corner at 1.32 V at both temperature ends, where 0.9 vdd stays inside the supply range. The noise figure is an estimate: the model takes each device's noise density from .noise at frozen switch states, because ngspice has no periodic noise analysis.

| Row | Limit | tt | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| gain_typical | at least 9 dB | 12.5 dB | 12.5 dB | tt | transistors, extracted core | met |
| gain_corners | at least 5 dB | 12.1 to 12.8 dB | 11.9 dB | ff_hot, 1.08 V, -40 C | transistors, extracted core | met in both configurations |
| gain_flatness | at most 1.5 dB | | 0.44 dB | ff_hot | transistors, extracted core | met |
| power | at most 4 mW | | 2.11 mW (1.50 mW least) | ff_hot at 1.2 V, 27 C | transistors, extracted core | met |
| noise_figure | at most 15 dB | 9.2 dB | 11.0 dB | ss_cold, 1.08 V, 125 C | model, extracted core (estimate) | met |
| noise_typical (stretch) | at most 13 dB | 9.2 dB | | tt | model, extracted core (estimate) | met |
| iip3 | at least -10 dBm | -3.5 dBm | -7.5 dBm | ss_cold, 1.08 V, 125 C | model, extracted core | met |
| model_agreement | at most 1 dB | 0.07 dB | 0.08 dB | ss_cold | model against transistors | met |
| startup | at most 2 us | 0.64 us | 0.80 us (0.61 us least) | ss_cold | transistors, extracted core | met |
| startup_ends | at most 2 us | 0.51 to 0.93 us | 1.03 us | ss_cold, 1.08 V, 125 C | transistors, extracted core | met |
| stability_transconductor | at least 60 deg | | 98.8 deg | ss_cold | transistors, extracted core | met |
| stability_lo_buffer | at least 60 deg | 104.9 deg | 87.9 deg | ss_cold | transistors, extracted core | met |
| stability_reference | at most -2 dB | -5.7 dB | -5.5 dB | ff_hot | transistors, extracted core | met |
| reference_live (project) | 3 to 25 uA | 8.30 uA | 5.13 uA | ss_cold | transistors, extracted core | met |
| startup_released (project) | -1.5 to -0.1 V | -0.60 to -0.67 V | -0.53 V | ff_hot, 1.32 V, 125 C | transistors, extracted core | met |
| reference_line (project) | at most 1% | 0.42 to 0.54% | 0.57% | ss_cold, 1.32 V, 125 C | transistors, extracted core | met |
| vblo_line (project) | at most 1% | 0.05 to 0.40% | 0.55% | ff_hot, 1.32 V, 125 C | transistors, extracted core | met |
| iip3_transistors (project) | at least -10 dBm | | -8.1 dBm | ss_cold, 1.08 V, 125 C | transistors, extracted core | met |
| offset (stretch) | within 30 mV, 3 sigma | -0.07 to 0.05 mV | | tt, 20 mismatch samples | transistors, extracted core | met |

The drawn core passes DRC with no errors and matches its schematic in LVS. It covers 19615 um2 (302.5 um by 64.8 um) in the clean-clone run, and Magic extracts it to 228 transistors, one a finger. The configurations simulate that netlist with each group of fingers that share all four nets, model and size merged into one device with m (`layout/merge_fingers.py`, run by `make extracted` before every simulation): 12 transistors, with the sum of each group's diffusion areas and perimeters kept and every capacitor and wiring capacitance copied unchanged. With no wire resistance extracted the merged fingers are exactly parallel. signoff matches the merged netlist against the schematic and still runs LVS on the layout itself (with the quad gate fault planted and the merged netlist left from before, lvs failed). At tt and its four ends the conversion gain moved by at most 0.001 dB and a conversion run went from 262 s to 45 s on one thread; the model's noise figure did not move and its IIP3 moved by at most 0.001 dB (work-tree runs of 2026-12-24 against the clean-clone run before the merge). Under mismatch a merged device draws one width and length error for all its fingers, as a multi-finger device of the schematic does, where Magic's netlist drew one a finger; the kit's threshold and mobility terms scale with the device's whole area either way. The offset row's 3 sigma spread read 0.061 mV against 0.045 mV before the merge. The previous, unclamped core covered 6964 um2. The conversion bench also prints the measured conduction window. It lies between 31.4% (ss_cold, 125 C, 1.08 V) and 39.4% (ff_hot, -40 C, 1.32 V) over the thirteen gain runs, and is 36.7% at tt with 0.05 ps of lop-lon skew (clean-clone run of 2026-12-24).

![Drawn core, with the rfp side's transconductor and the quad, and the clamp's centre, enlarged below](doc/layout.png)

### The transconductor held over supply and temperature

Both cores feed their inverters' PMOS sources from fold_clamp, a PMOS header (two 600 um by 0.3 um halves, 10 um fingers) whose gate comes from a diode 1/26.7 of its size fed by three copies of the reference's diode unit. Where the inverters would draw more, the header holds the pair at that copy and takes the excess supply (227 to 455 mV at 1.2 to 1.32 V); at ss, 1.08 V, 125 C it is in triode and the inverters run self-biased. The inverter is 2.5 times wider than before and Cin grew to 3.5 pF, so k_in stays at 0.74 to 0.82. The targets were set against the unclamped design's clean-clone run of 2026-12-24.

| Target | Before (unclamped) | Clamped | Source and run | Status |
|---|---|---|---|---|
| gm k_in^2 at the 125 C ends, at least 0.9 of tt's | not measured | 0.97 (5.10 against 5.26 mS) | clamp bench, extracted core, `make clamp` on 2026-12-24 | met |
| Pair power at ff, 1.2 V, 27 C, at most 20% over tt's | +44% (1.86 against 1.29 mW) | +22.3% (1.09 against 0.89 mW) | clamp bench, extracted core | missed |
| Gain spread over the 12 ends, at most 3 dB | 5.1 dB (8.7 to 13.8 dB) | 0.97 dB (11.9 to 12.9 dB) | gain_corners rows, clean-clone CI runs | met |
| Noise figure at the worst end, at most 12 dB | 13.7 dB | 11.0 dB (ss, 1.08 V, 125 C) | model, extracted core, clean-clone CI runs | met |
| Noise figure spread over all ends, at most 3 dB | 6.7 dB | 3.1 dB (7.9 to 11.0 dB) | model, extracted core, clean-clone CI runs | missed by 0.1 dB |

The power target misses because the reference's current, which the clamp copies, is 17% higher at ff with the bcs rppd; a 0.6 um header gave 20.6% and a 1.0 um one 20.1% on the schematic, still over 20%. The 0.3 um header was kept when each of its 10 um fingers still cost transient time in the extracted core (`doc/failures.md`); since the fingers are merged that cost is gone, and a 0.6 um header, with four times the gate area, was not redrawn. At ss, 1.08 V, -40 C the header drops 84 mV in triode against about 20 mV planned, and gm k_in^2 there is 0.83 of tt's. The clamp lowered IIP3 at the 1.08 V ends, and the worst two-tone end moved from ff, 1.08 V, -40 C (-5.9 dBm) to ss, 1.08 V, 125 C (-8.1 dBm), where iip3_transistors now stands.

![Noise figure and gain at every corner and end](doc/ends.png)

### IIP3 at every corner and end

`make iip3-ends` runs the two-tone bench (2.410 and 2.412 GHz, -30 dBm each, products read over 200 to 700 ns) at every corner and end with the extracted core (run of 2026-12-24 on Magic's netlist of the clamped core, before the fingers were merged; the merged netlist reads -8.132 dBm at the worst end against -8.133 dBm). The three 1.32 V, -40 C points were run again on the merged netlist after the start-up change in fold_bias (`signoff sim signoff/mixer.toml twotone --corner tt,ss_cold,ff_hot --at vdd=1.32 --at temp=-40`, 2026-12-24), because the start-up device had stayed on there and lifted Iref by about 3%. Each figure is the worse of the two third-order products. The model's IIP3 and the gain are from the same point of the mixer's signoff run in the clean-clone `.ci/run` of 2026-12-24 (commit 610fa67).

| Corner | Supply | Temperature | IIP3, two-tone | IIP3, model | Model minus two-tone | Gain |
|---|---|---|---|---|---|---|
| tt | 1.08 V | -40 C | -6.2 dBm | -5.6 dBm | +0.6 dB | 12.3 dB |
| tt | 1.32 V | -40 C | -0.7 dBm | +0.5 dBm | +1.2 dB | 12.1 dB |
| tt | 1.08 V | 125 C | -7.9 dBm | -7.4 dBm | +0.5 dB | 12.7 dB |
| tt | 1.32 V | 125 C | -4.2 dBm | -3.5 dBm | +0.7 dB | 12.8 dB |
| ss | 1.08 V | -40 C | -6.8 dBm | -6.0 dBm | +0.8 dB | 12.1 dB |
| ss | 1.32 V | -40 C | +0.2 dBm | +1.4 dBm | +1.2 dB | 12.0 dB |
| ss | 1.08 V | 125 C | -8.1 dBm | -7.5 dBm | +0.7 dB | 12.7 dB |
| ss | 1.32 V | 125 C | -4.1 dBm | -3.2 dBm | +0.9 dB | 12.9 dB |
| ff | 1.08 V | -40 C | -6.4 dBm | -6.0 dBm | +0.4 dB | 11.9 dB |
| ff | 1.32 V | -40 C | -2.4 dBm | -1.9 dBm | +0.5 dB | 12.1 dB |
| ff | 1.08 V | 125 C | -7.6 dBm | -7.5 dBm | +0.2 dB | 12.4 dB |
| ff | 1.32 V | 125 C | -4.7 dBm | -4.5 dBm | +0.2 dB | 12.6 dB |

At tt, 1.2 V, 27 C the two-tone reads -4.4 dBm (`make iip3`, merged netlist, 2026-12-24) and the model -3.5 dBm. Every 1.08 V end reads under -6 dBm with the clamp (the cause was not isolated); the worst end, ss at 1.08 V and 125 C (-8.1 dBm), stands as the project row iip3_transistors, 1.9 dB over its -10 dBm limit. Before the clamp the worst end was ff at 1.08 V and -40 C (-5.9 dBm), and the first netlist read -10.5 dBm there (`doc/failures.md`, IIP3 at the highest-gain end). The two-tone bench first read its products from 100 ns, while the gain was still settling, and the settling put sidebands as large as the products into their bins; the figures above are read from 200 ns (`doc/failures.md`, two-tone products read over a settling gain). The model stands 0.2 to 1.2 dB above the two-tone at every end, most at tt and ss at 1.32 V and -40 C, where the intercept is highest.

### Noise and error model

`model/` is a Python package that the mixer's configuration runs as two command benches, `model` and `agreement`, at every corner and end that their rows name. At the corner it is given it makes its own runs, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`:

- the conversion deck itself, which gives the transistor gain and, over the same 100 to 300 ns, the gate waveforms lop and lon folded onto 64 LO phases, the unit threshold, and the source and IF node waveforms;
- AC runs of the extracted core with the quad held at the gate voltages of each phase and its four ports held at 0 V, which give the core's admittance at the source node y and the IF node i, its short-circuit currents from the RF source and from xp, and the transfer to inp and xp (differential and common mode), together with the tank and the IF load;
- .noise of the extracted core with the quad idle and its ports held, of the tank, of the load and of the LO buffer, with each device's density attributed by its terminal nets (nbias is held at its level in the conversion run, and the clamp's header, diode, copies and MIMs sit on nets that both halves share, so they reach the IF in common mode only);
- DC sweeps of fold_gm and of a quad unit (current against both terminal voltages, and its channel noise, at the gate voltage of each phase), from the schematic blocks. fold_gm's vdd pin is held at the virtual supply vgm's level in the conversion run and swept as a third terminal, and both its output current and its supply-pin current are fitted in input, output and supply voltage. The header is left out of this sweep because at DC it would pin the PMOS current, which at RF carries about half of Gm.

It solves the half circuit (ports y and i) as a periodically switched network over the LO harmonics up to the eighth. The conversion gain is the IF output of that solution, and the resonant-tail expression (2/pi) Gm k_in k_o [RL || (8/pi^2) Zt] is printed beside it (`expression_db`, 10.1 dB at tt against 12.6 dB, because the windows are 37% and not 50%). The noise figure carries every device's density from the frequencies around each LO harmonic to the IF through the solution, the switches as white sources that follow the LO, and the gate noise through eq. 4.1 and 4.2 of Low Flicker Noise Current-Folded Mixer (section 4.2) with the quad's real mean current (0.64 uA at tt). Beside the LO buffer's noise, eq. 4.1 carries each switch's own gate-referred flicker, from .noise of one quad unit at that mean current (138 nV/rtHz at 10 kHz at tt). IIP3 is a third-order Volterra solution on the same network: fold_gm's surface in its input, output and supply pin, each switch's surface in both terminals, and the second-order currents of both carried through the common-mode network at the beat and sum frequencies before they mix again. Both transconductors' second-order supply currents flow into vgm, whose impedance there comes from a common-mode AC run of the core with a current into vgm. The first-order solution is differential, so vgm is taken at AC ground at the tones and the LO harmonics, as in the gain and noise solutions. The model prints `iip3_vgm_held_dbm`, the same solution with vgm held, beside `iip3_dbm`. The offset carries each quad unit's threshold and mobility mismatch, with the kit's coefficients, to the IF as a change of its rectified current.

| Comparison | Model | Transistors | Run |
|---|---|---|---|
| conversion gain at tt, -40 dBm | 12.59 dB | 12.52 dB | same conversion run (agreement bench) |
| gain at tt at the fourth compression level (-20.5 dBm by the model's reading) | 12.43 dB | 12.31 dB | `make compression` (fourth level) |
| IIP3 at tt, worse product | -3.5 dBm | -4.4 dBm | `make iip3` |
| IIP3 at the worst end, ss 1.08 V 125 C | -7.5 dBm | -8.1 dBm | `make iip3-ends` |
| IF offset at tt, mean | +0.010 mV | -0.007 mV | offset row, 20 mismatch samples |
| IF offset at tt, 3 sigma | 0.051 mV | 0.061 mV | offset row, 20 mismatch samples |

Model figures are from the clean-clone `.ci/run` of 2026-12-24 (commit 610fa67); `make compression` and `make iip3` ran in the work tree on the same day on the same netlist. The model's gain lies within 0.17 dB of the transistors at all 13 points of the model bench (largest +0.17 dB at ff, 1.08 V, -40 C; -0.08 dB at ss, 1.08 V, -40 C), and its IIP3 0.2 to 1.2 dB above the two-tone at each end, always on the optimistic side. The offset's sensitivity was checked once by hand, on the unclamped core: the offset deck at tt, with the gate of one finger of a switch A unit driven 10 mV below lop, moved the output by -1.8 uV where the model predicts -4.4 uV. Both offsets are under 0.3% of the 30 mV limit.

The noise figure is 9.2 dB at tt (estimate) and 7.8 to 11.0 dB over the corners and ends, highest at ss_cold with 1.08 V and 125 C (13.7 dB before the clamp). The transconductor's channel noise is 73% of the output noise at tt. The noise figure at 10 kHz IF stays within 0.005 dB of its 1 MHz value, so the flicker corner lies below 10 kHz: C2 blocks the transconductor's flicker noise, the tank shorts it at the IF, and the switches carry 0.64 uA at tt and 0.86 uA at the worst end. At 10 kHz every flicker source the model carries together makes under 0.3% of the output noise at tt and at the worst end (`doc/error_budget.md`). `doc/error_budget.md` gives each source's share of the noise figure, of the offset and of the gain error at tt and at the worst end (`make budget`, from the model runs of the same clean-clone run).

![DSB noise figure against IF frequency at tt, model](doc/noise_if.png)

### Crossings

`make crossings` runs each block's shortest bench once at the crossings that the ranges allow: slow and cold (ss, -40 C) at 1.08 V and at 1.32 V, and fast and hot at low supply (ff, 1.08 V, 125 C), each with the bcs and with the wcs passives (`review/crossings.toml`). The conversion, start-up and line benches also ran at the supply and temperature ends of their rows at each crossing. Every figure is with the extracted core.

| Figure | ss cold 1.08 V, bcs | ss cold 1.08 V, wcs | ss cold 1.32 V, bcs | ss cold 1.32 V, wcs | ff hot 1.08 V, bcs | ff hot 1.08 V, wcs |
|---|---|---|---|---|---|---|
| gain at the crossing | 11.5 dB | 12.1 dB | 12.1 dB | 12.0 dB | 12.4 dB | 12.6 dB |
| gain over its four ends | 11.5 to 12.8 dB | 12.0 to 12.9 dB | 11.5 to 12.8 dB | 12.0 to 12.9 dB | 11.9 to 12.6 dB | 11.8 to 12.6 dB |
| window at the crossing | 31.9% | 31.8% | 37.1% | 37.0% | 36.3% | 36.3% |
| tank resonance, node a side | 2.517 GHz, 309 fF | 2.389 GHz, 343 fF | 2.512 GHz, 310 fF | 2.386 GHz, 344 fF | 2.501 GHz, 313 fF | 2.378 GHz, 346 fF |
| start-up | 0.74 us | 0.80 us | 0.57 us | 0.60 us | 0.96 us | 0.79 us |
| start-up, worst of its four ends | 1.50 us | 1.03 us | 1.50 us | 1.03 us | 0.96 us | 0.79 us |
| reference current | 6.91 uA | 5.13 uA | 6.98 uA | 5.18 uA | 14.66 uA | 10.88 uA |
| start-up device drive | -0.78 V | -0.76 V | -0.77 V | -0.73 V | -0.54 V | -0.49 V |
| reference current change at 1.32 V, -40 C and 125 C | 0.48%, 1.61% | 0.46%, 0.57% | 0.48%, 1.61% | 0.46%, 0.57% | 0.39%, 0.53% | 0.38%, 0.40% |
| transconductor phase margin | 101.7 deg | 98.8 deg | 105.9 deg | 101.9 deg | 110.7 deg | 107.0 deg |
| LO buffer phase margin | 85.7 deg | 87.9 deg | 102.3 deg | 103.1 deg | 107.1 deg | 106.3 deg |
| reference loop peak | -5.5 dB | -5.7 dB | -5.5 dB | -5.7 dB | -6.1 dB | -5.8 dB |
| LO buffer testbench window, power | 33.2%, 0.57 mW | 32.9%, 0.57 mW | 38.1%, 0.93 mW | 37.9%, 0.94 mW | 37.0%, 0.85 mW | 37.0%, 0.84 mW |

The run is of 2026-12-24 in the work tree, with the clamped core on the merged netlist and the 2 um sense and start-up devices in fold_bias. The ends of the two ss crossings with the same passives are the same points, so their rows of ends agree. Every block works at every crossing. One row limit is missed: with the bcs passives at ss, 1.32 V and 125 C the reference current moves 1.61% from vdd to 0.9 vdd, because the low rppd raises Iref to 15 uA and leaves xncas 88 mV at 0.9 vdd. That case is listed in `signoff/pending` and described in `doc/failures.md`. Every other row that applies there is met. The tuning capacitors are two thirds of the source node, so the resonance follows the MIM corner by 2 to 3% either way. The lowest gain, 11.5 dB at ss with bcs passives, 1.08 V and -40 C, has that detuning on top of the slow transconductor and a 32% window; before the clamp it was 7.5 dB there. The slowest start-up, 1.50 us at ss with bcs passives, 1.08 V and 125 C, is read on the 20 us ramp.

### Review runs at tt

These are make targets, run once at tt outside CI with `signoff sim`, each on the extracted core. Each ran in the work tree on 2026-12-24 with the clamped core on the merged netlist, except `make rnoise` (fold_load alone, unchanged since it ran).

| Target | What it shows | Result |
|---|---|---|
| `make iip3` | two tones at 2.410 and 2.412 GHz, -30 dBm each | IIP3 -4.4 dBm from the 8 MHz product and -4.3 dBm from the 14 MHz product |
| `make compression` | gain from -40 to -5 dBm available | 12.5 dB small-signal, 1 dB compression at -15.3 dBm |
| `make tank` | resonance of the source node with the quad idle, and the resonant-tail gain expression | 2.444 GHz, 328 fF a side, tank Q 7.50, Zt 1.49 kohm, k_in 0.77, Gm 9.26 mS (fold_gm alone on the core's vgm level), k_o 0.67, RL 7.78 kohm: (2/pi) Gm k_in k_o [RL ∥ (8/pi^2) Zt] gives 10.1 dB against 12.5 dB from the conversion bench |
| `make window` | conduction window and lop-lon skew | 36.7% and 0.05 ps |
| `make rnoise` | .noise of an rppd load against 4kTR at 1 MHz | ratio 1.000 for 7.78 kohm (schematic of fold_load) |
| `make flatness` | gain at 2.40, 2.44 and 2.48 GHz, LO tracking | 12.52, 12.73 and 12.84 dB |
| `make model` | the model at tt and its four ends | as the model rows of the signoff run |

The expression reads 2.4 dB under the transistors. It assumes 50% windows and a square commutation, while the quad conducts for 36.7% of the period with rounded edges. The tank bench first powered fold_gm alone from vdd, which with the clamp read 19.9 mS and an expression of 16.7 dB; it now copies the core's vgm level. The model solves the switched network over the LO harmonics and prints its own reading of the expression (10.1 dB), with Gm k_in taken as the short-circuit current into the source node.

![Gate drive and IF output at tt](doc/conversion.png)

![Source node and tank impedance at tt](doc/tank.png)

## The I/Q pair

fold_iq is the quadrature version for the receivers that need I and Q. One transconductor pair and one tank serve eight switches, two for each quarter of the LO period, so each source node is tied to exactly one IF node at a time. A CML divide-by-two, clocked by a 0 dBm 2 x LO sine, gives i, ib, q and qb at 2.4 GHz, and fold_lo25 turns them into four 25% gates (lo0 = i.qb, lo90 = i.q, lo180 = ib.q, lo270 = ib.qb). lo90 connects yp to ifqn and lo270 yp to ifqp, so Q lags I by 90 degrees for RF above the LO. The switches' sources and drains sit at 0 V, so the gates swing rail to rail with no vblo.

The LO path is in its second form. The track and hold clock devices of each latch share one source node over a short tail, so each latch switches where the difference of lo2p and lo2n crosses zero, whatever the balance of the 2 x LO source. The hold clock devices are 1.5 times the track ones, which keeps the pair at rest when the LO is quiet instead of running free. Each latch pair feeds one restorer, two crossed sense amplifiers whose outputs cross within 2 ps of each other, and the gates run on inverted restorer outputs with skewed drivers. The latch and restorer tails copy the reference through fold_bias's nbias port, which the single mixer leaves open.

```
 rfp,rfn ──Cin──[fold_gm]── xp,xn ──C2── yp,yn ──[fold_octet: 8 switches x 2 units]── ifip,ifin ── RL, next stage
                                          │  Ct                  ▲                     ifqp,ifqn ── RL, next stage
                                   fold_tank (12.65 nH)          │ lo0 lo90 lo180 lo270 (about 22%, rail to rail)
 lo2p,lo2n ──C──┬─ clockp ─[master latch: track/hold on one tail]── masterp,n ──[fold_restore]── i, ib ──┐
 (2 x LO, 0 dBm)└─ clockn ─[slave latch: track/hold on one tail]─── slavep,n ───[fold_restore]── q, qb ──┴─[fold_lo25]
                              ▲ tails and sense tails from fold_bias (nbias)
 |<────── fold_core_iq: fold_clamp, Cin, fold_gm, C2, Ct, fold_octet ──────>|   |<──── fold_div ────>|
```

| Cell | Contents | Ports |
|---|---|---|
| fold_octet | eight switches of two 2.5 um / 0.13 um units each, four row-end dummies | lo0 lo90 lo180 lo270 yp yn ifip ifin ifqp ifqn vss |
| fold_core_iq | fold_clamp, Cin, two fold_gm on vgm, C2, Ct (about 153 fF), fold_octet, estimated wire loads on xp, xn, yp, yn (20 fF) | rfp rfn lo0 lo90 lo180 lo270 yp yn ifip ifin ifqp ifqn nbias vdd vss |
| fold_div | AC-coupled clock with its bias from 2 Iref, two CML latches (2.2 kohm loads) whose track and hold clock devices share one tail, two fold_restore | lo2p lo2n nbias i ib q qb vdd vss |
| fold_restore | two crossed mirror-load sense amplifiers with tails of 16 reference units, inverters and a weak cross-coupled pair | inp inn nbias out outb vdd vss |
| fold_lo25 | four input inverters, four NAND gates with skewed drivers | i ib q qb lo0 lo90 lo180 lo270 vdd vss |
| fold_iq | the blocks above, fold_tank, two fold_load, fold_bias, estimated wire loads | rfp rfn lo2p lo2n ifip ifin ifqp ifqn vdd vss |

The I/Q pair is on schematics: no block of it is drawn yet, and the source node is estimated at the single core's extracted 329 fF.

### Results of the I/Q pair

The rows come from `signoff run signoff/iq.toml` (kind models, project rows), every block a schematic, as `.ci/run` ran it in a clean clone on 2026-12-24 (commit 610fa67), with the clamped transconductor in fold_core_iq. The configuration ends in SIGNOFF OPEN: four rows are missed and stand in `signoff/pending` with their best figures. The first form's figures are given for comparison, from the same configuration before the LO path's second form and the clamp. Where the tt column gives a range, it spans tt and its four supply and temperature ends.

| Row | Limit | tt | Worst | Where | First form, worst | Status |
|---|---|---|---|---|---|---|
| iq_gain_typical | at least 9 dB | 12.33 dB | | tt | 11.86 dB | met |
| iq_gain_corners | at least 5 dB | 11.7 to 13.2 dB | 11.2 dB | ss_cold, 1.08 V, -40 C | 6.0 dB | met |
| iq_flatness | at most 1.5 dB | 0.21 dB | 0.89 dB | ss_cold | 8.28 dB | met |
| iq_image_rejection | at least 40 dB | 68.3 to 82.0 dB | 62.7 dB | ff_hot, 1.32 V, 125 C | 47.4 dB | met |
| iq_source_balance | at least 35 dB with 0.5 dB and 3 degrees of source imbalance | 51.1 dB | 42.2 dB | ss_cold | 29.0 dB | met |
| iq_image_rejection_mismatch | at least 30 dB in each of 20 samples | 23.6 to 48.8 dB | 23.6 dB | tt, sample 16 | 21.8 dB (7 under 30) | missed (10 under 30) |
| iq_gap | at least 3 ps | -5.4 to 31.2 ps | -6.5 ps | ff_hot, 1.32 V, 125 C | -12.4 ps | missed at the 125 C ends |
| iq_power | at most 4 mW | 4.37 mW | 4.93 mW | ff at 1.2 V, 27 C | 5.10 mW | missed |
| iq_divider | 1 | 1 | 0 | ss_cold | 0 | missed at the slow corners |
| iq_startup | at most 2 us | 1.74 us | 1.80 us | ss_cold and ff_hot | 1.74 us | met |
| iq_stability | at least 60 deg | 106.5 deg | 98.1 deg | ss_cold | 67.9 deg | met |

The image rejection without mismatch is 62.7 to 82.9 dB over the twelve supply and temperature ends of the three corners. The gap is 11 to 42 ps at every -40 C end and -1.8 to -6.5 ps at every 125 C end, where the switch threshold is lowest. The divider passes every point at tt and ff_hot; at ss_cold and at ss, 1.08 V, 125 C it divides 4.0 and 4.80 GHz, but not 6.0 GHz (the restorers do not toggle at 3 GHz there), and 4.96 GHz at -6 dBm comes out with 41.7% duty at ss_cold. Under mismatch 10 of the 20 samples read under 30 dB (the median 30.1 dB); before the clamp 3 did (median 33.0 dB). The samples draw other values since the netlist changed, so no sample follows its earlier figure, and the change is not explained further. The mismatch and image-rejection-under-imbalance rows read one 20 MHz IF period (RF at 2.42 GHz, 20 to 70 ns); that short read was checked against the 10 MHz read at tt and in four mismatch samples of the first form and agreed within 0.9 dB.

With the 2 x LO source 0.5 dB and 3 degrees out of balance, q moves from 90.0 to 89.7 degrees after i at tt and to 90.2 degrees at ss_cold (`benches/divider.sp`). The shared tail's common-mode rejection at 4.8 GHz is only 3.9 dB at tt and 6.0 dB at ss_cold, measured as the clock devices' gate-source swing under a differential input against that under a common one, but the crossing follows the difference because both clock devices of a latch share the tail.

The power bench gives each block its own supply in a copy of fold_iq and prints the shares beside the whole pair's total (they agree to 0.01 uW):

| Block | tt | ss | ff |
|---|---|---|---|
| transconductor pair with its clamp | 0.88 mW | 0.72 mW | 1.07 mW |
| divider, latches and restorers | 1.95 mW | 1.72 mW | 2.22 mW |
| gates and drivers | 1.51 mW | 1.41 mW | 1.60 mW |
| reference | 0.03 mW | 0.03 mW | 0.04 mW |
| total | 4.37 mW | 3.87 mW | 4.93 mW |

The shares are from the same clean-clone run. Before the clamp the transconductor pair took 1.29, 0.85 and 1.86 mW and the totals were 4.78, 4.00 and 5.72 mW. The latches take 0.30 mA each at tt and the restorers' four sense tails 0.53 mA. Cheaper cuts of the gates and of the sense tails were measured at 4.29 and 4.09 mW at tt, and both lost the windows at ss_cold (`doc/failures.md`), so the power row stays open at tt and ff (the ss corner, 3.87 mW, is under the limit).

`make divider-curve` records the least 2 x LO power at which the divider locks (output at half the input within 0.1%) with q a quarter period after i, from 3 to 7 GHz, on the schematic (`review/divider.toml`, run in the work tree on 2026-12-24, 26 minutes on 3 cores). The restorers' duty is not part of this test; it is printed at the top power and drawn hollow where it is off 50 +- 5%.

| 2 x LO | tt | ss_cold | ff_hot | ss, 1.08 V, 125 C |
|---|---|---|---|---|
| 3.0 GHz | -23.1 dBm | -38.6 dBm | -8.0 dBm | -19.2 dBm |
| 3.5 GHz | under -39.6 dBm | -26.3 dBm | -11.6 dBm | -24.2 dBm |
| 4.0 GHz | -21.0 dBm | -18.8 dBm | -19.9 dBm | -12.3 dBm |
| 4.5 GHz | -14.8 dBm | -14.5 dBm | -18.1 dBm | -7.7 dBm |
| 5.0 GHz | -11.3 dBm | -10.9 dBm (duty 42.5%) | -9.1 dBm | -4.8 dBm (duty 43.3%) |
| 5.5 GHz | -8.4 dBm | -4.8 dBm (duty 18.3%) | -5.1 dBm | -2.3 dBm (duty 35.5%) |
| 6.0 GHz | -6.2 dBm | none at +6 dBm | -2.6 dBm | +3.1 dBm (duty 9.3%) |
| 6.5 GHz | -4.4 dBm | none | -0.8 dBm | none |
| 7.0 GHz | -2.3 dBm | none | +0.6 dBm | none |

The latches lock down to -19 dBm over the band at every corner, but the minimum at ss_cold lies at 3.0 GHz, near the latches' own free-running frequency, not inside 4 to 6 GHz as planned. Above 5 GHz at the slow corners the restorers, not the latches, set the limit: at ss_cold and 6 GHz i swings only to 0.12 V. -6 dBm divides from 4.0 to 6.0 GHz only at tt (0.2 dB to spare at 6 GHz); ff_hot and ss_cold stop near 5.4 GHz, and ss, 1.08 V, 125 C near 4.8 GHz.

![Divider sensitivity](doc/divider_curve.png)

`make lo-windows` runs the LO path alone (`benches/lo_windows.sp`: the reference, fold_div and fold_lo25 into the octet's gate load and 10 fF of wire a gate) with 20 mismatch samples at tt, and summarises each window's width and centre. Run in the work tree on 2026-12-24 on the schematic (185 s on 2 cores):

| Figure | Mean | Sigma | Range | Budget, 1 sigma |
|---|---|---|---|---|
| width of lo0 | 95.7 ps | 6.1 ps | 83.8 to 105.4 ps | 0.8 ps |
| width of lo90 | 95.2 ps | 5.6 ps | 84.3 to 105.5 ps | 0.8 ps |
| width of lo180 | 94.0 ps | 6.9 ps | 76.0 to 102.3 ps | 0.8 ps |
| width of lo270 | 95.0 ps | 5.7 ps | 79.4 to 104.9 ps | 0.8 ps |
| centre of lo90 against a quarter period after lo0 | -0.3 ps | 1.7 ps | -5.3 to 1.9 ps | 0.6 ps |
| centre of lo180 against half a period | -0.4 ps | 2.1 ps | -4.2 to 3.5 ps | 0.6 ps |
| centre of lo270 against three quarters | -1.8 ps | 3.2 ps | -7.0 to 4.1 ps | 0.6 ps |

Every figure is over its budget, the widths about seven times. About 3.4 ps of the width sigma is common to all four windows of a sample and the rest belongs to each gate. The restorers and gates alone, driven by ideal latch outputs in `benches/lo25.sp` (read by hand from the same target's logs, before that bench was given its window measure), spread their widths by 8.9 to 11.4 ps, so most of the spread comes from the restorers' two amplifiers and the gates, not from the latches. Three restorer cuts were tried against it (`doc/failures.md`).

### Review runs of the I/Q pair

These are make targets, run once outside CI with `signoff sim` on the schematic of the I/Q pair with the second LO path, in the work tree on 2026-12-24. `make iq-image` and `make iq-iip3` ran again with the clamped transconductor; `make iq-settling`, `make iq-iip2` and `make iip2` were not rerun with it. The two-tone deck runs to 800 ns and each figure is read from 200 to 700 ns and again from 300 to 800 ns; a figure whose two readings differ by more than 1 dB is not reported as measured. The IIP2 rows are review figures against the 50 dBm a direct-conversion receiver usually asks; the specification sets no IIP2 limit.

| Target | What it shows | Result |
|---|---|---|
| `make iq-image` | RF at 2.41 GHz and at its image, 2.39 GHz, each read as I + jQ from 20 to 120 ns | image response 11.94 dB on I and Q, image rejection 67.2 dB read directly against 72.3 dB from the gain and phase errors (before the clamp 68.2 against 67.6 dB) |
| `make iq-settling` | the conversion deck run to 320 ns, image rejection read from 20 ns and from 200 ns | 67.6 dB from 20 ns and 82.3 dB from 200 ns at tt without mismatch, before the clamp; the rows read from 20 ns, so their figures are the lower ones |
| `make iq-iip3` | two tones at 2.410 and 2.412 GHz, -30 dBm each, worse product of I and Q | -1.6 dBm at tt (the two windows within 0.1 dB) and -6.1 dBm at ss_cold, 1.08 V, 125 C, the single mixer's worst two-tone end with the clamp (windows within 0.03 dB); at tt the high-side products read 0.9 to 1.0 dB worse than the low-side ones, at ss_cold within 0.04 dB. Before the clamp: -0.5 dBm at tt and -1.0 dBm at ff_hot, 1.32 V, -40 C |
| `make iq-iip2` | the 2 MHz beat of the same tones, 20 mismatch samples at tt | not measured: in all 20 samples the two windows differ by more than 1 dB, because the beat (1 to 16 uV) lies within the floor of the neighbouring 2 MHz bins (1 to 9 uV, their median), not above it. Taking the beat plus that floor as the largest product, IIP2 is at least 39.6 dBm in every sample (at least 45.5 dBm in half of them); this is a bound, not a reading |
| `make iip2` | the same for the single mixer (extracted core), from an earlier run | 37.8 to 78.1 dBm, 11 of 20 samples under 50 dBm; read before the beat was read on the data's own time step, and not rerun |

The IIP2 read first sampled each tone at 64 points a period, so the LO ripple still on the IF folded onto the microvolt beat; it now reads on the data's own time step (`doc/failures.md`). `make iq-iip2` was run again on 2026-12-24 with that read (about 85 minutes on 2 cores). The same deck without mismatch reads a beat of 2 to 6 uV against 5 to 8 uV in the bins at 4, 6, 16 and 18 MHz, which hold fourth- and fifth-order products, so at -30 dBm a tone the beat is not resolved and a run here cannot show which mismatch sets the I/Q pair's IIP2. The earlier readings of 43.4 to 60.0 dBm and their correlations with the quadrature errors were readings of that floor, and are withdrawn.

## Blocks

One block a file in `cells/`, each a hand-written SPICE subcircuit on the kit's devices.

| Cell | Contents | Ports |
|---|---|---|
| fold_gm | sg13_lv inverter (50 um / 140 um, L 0.3 um, 20 fingers), 100 kohm rppd self-bias drawn in eight bars; its vdd pin is the clamp's virtual supply vgm | in out vdd vss |
| fold_clamp | PMOS header in two halves (600 um / 0.3 um each) from vdd to vgm, its diode (45 um / 0.3 um) fed by three copies of the reference's diode unit, and 2.7 pF of MIM from vgm to vss | nbias hgate vgm vdd vss |
| fold_quad | four switches of two 5 um / 0.13 um units each, two row-end dummies | lop lon yp yn ifp ifn vss |
| fold_core | fold_clamp, Cin (3.5 pF), two fold_gm on vgm, C2 (1 pF), tuning capacitors Ct (147 fF), fold_quad | rfp rfn lop lon yp yn ifp ifn nbias vdd vss |
| fold_load | two 7.8 kohm rppd loads to vss | ifp ifn vss |
| fold_lobuf | per phase: input MIM, self-biased inverter, skewed inverter, series rppd, output MIM, rppd bias from vblo | loinp loinn vblo lop lon vdd vss |
| fold_bias | beta-multiplier reference with a cascoded large device and start-up, quad-unit replica and divider for vblo, 1 pF filter; nbias (the gate of its diode device) brings the reference out for the clamp and the I/Q divider | vblo nbias vdd vss |
| fold_tank | lumped symmetric inductor, 12.65 nH a side, k 0.5, grounded centre tap, oxide and substrate network, Q 7.5 at 2.44 GHz | yp yn ct |
| fold_mixer | the blocks above and the estimated wire loads of the routes between them | rfp rfn loinp loinn ifp ifn vdd vss |

fold_core is drawn by `layout/fold_core.py`, one klayout.db script on the kit's PCells. The two transconductor sides, each Cin, inverter, feedback resistor, one half of the virtual supply's MIM and C2, are mirrored about the centre line. The quad is one row, dummy a1 b1 c1 d1 d2 c2 b2 a2 dummy, so each switch's two units sit symmetric about the centre, and its lop, lon, ifp, yp, yn and ifn buses are crossed alike by every strip and riser. The tuning capacitors sit above the quad with their top plates on vss. The clamp's header runs along the top under the vdd rail, xheada on the rfp side and xheadb on the rfn side, with xdiode between them on the centre line in the same well and the xcopy units below it. Its drains and both inverters' PMOS sources and wells meet on vgm through the MIM halves' top plates. Every finger is 10 um or less, because the kit's model holds only up to about 15 um a finger (see `doc/failures.md`). Magic extracts one device a finger; `make extracted` merges each group of parallel fingers of equal size into one device with m (`layout/merge_fingers.py`), and that netlist is the one every configuration simulates. The inverter wells are on vgm, so they are kept clear of the header's well on vdd. Sizes and the number of copies come from the script's SIZE table, and positions follow from the PCells' boxes. `make layout` writes `build/gds/fold_core.gds`.

The kit has inductor PCells for layout but no ngspice model of an inductor, so the tank is the project's own lumped model. It is not drawn, sits outside the core, and is tuned to the extracted source node. The wire loads use the kit's `cparasitic`, which follows the corner.

## Running

Tools the project needs: the `signoff` sign-off command, ngspice, KLayout, the IHP SG13G2 kit under `PDK_ROOT`, GNU make, and Python 3 with NumPy and pytest (matplotlib for `make plots`). `.ci/run` installs make and pip, and stops when a tool or the kit is missing; the make targets install the Python packages.

```
make conversion    # main bench at tt: prints gain_db and window_pct
make test          # unit tests, the pending list, the layout, and signoff run on every configuration
```

Each target that simulates draws the layout, extracts and merges it (`make extracted`) and installs NumPy and pytest first, so either command works alone in a fresh clone. `make iq` runs the I/Q pair's conversion bench at tt, `make divider-curve` the divider's sensitivity curve (26 minutes on 3 cores) and `make lo-windows` the LO path's window spread over 20 mismatch samples (about 5 minutes on 3 cores).

`signoff` is the project's sign-off, and its last line is its verdict. Only SIGNOFF PASS is signed off. While a row stands in `signoff/pending`, a clean run of its configuration ends in SIGNOFF OPEN, as the I/Q pair's does today.

After a signoff run of the mixer, `make budget` writes `doc/error_budget.md` from its model runs. `make plots` draws the curves of `doc/` from the runs of `make conversion tank compression iip3 flatness model`. The datasheet is `doc/datasheet.md`.

Bench times with the extracted core (merged netlist), on one thread each, read from the run folders of the clean-clone `.ci/run` of commit fb79535 with every core busy: conversion 39 to 57 s, model 48 to 65 s, agreement 48 to 51 s, flatness 83 to 88 s (three tones), power 13 to 16 s, twotone 73 s (ss_cold, 1.08 V, 125 C), offset 18 to 29 s a sample, and startup, stability and linesense 0 to 2 s. Outside CI, `make compression` (seven levels), `make crossings` and `make iip3-ends` each take a few minutes on 8 cores. `.ci/run` took 14.4 minutes (866 s) on 8 cores in a clean clone of commit 610fa67 with nothing beside it and an empty HOME (so signoff's lock check was not applicable), within the 30 minute aim: the core's configuration about 1.5 minutes (rows 77 s), the I/Q pair's about 8 (rows 410 s, fault 45 s) and the mixer's about 5 (rows 262 s, faults 36 s). The last run, on commit 4268ddb in the same way, took 15.7 minutes (939 s), every figure identical (rows 72, 439 and 297 s). With Magic's netlist of one device a finger (228 transistors) the same CI took 63.0 minutes (3781 s), a conversion run about 4.8 minutes, and before the clamp 28.1 minutes (1684 s). The I/Q pair, all schematics, is now the longest configuration: its flatness command bench runs three one-tone decks one after the other (215 to 307 s in all), and its longest single deck is a conversion run of 139 s.

## Verification

- `benches/` holds plain ngspice decks, one for each transistor row: conversion, flatness, power, startup, stability, offset, linesense and twotone. Sources have 25 ohm a side, the IF is loaded with 1 pF cap_cmim a side, and supplies come from `{vdd}`. The conversion deck includes the undrawn blocks itself, so that the core's own configuration, which lists fold_core alone, can run it.
- `measure/` is the Python post-processing that the benches call: tone amplitudes by a DFT over whole periods, the conduction window and skew, the loop return ratios, linearity and the tank figures. `tests/test_measure.py` checks each on signals with known answers, in both orders where a worst is picked, and on missing or garbled files.
- The stability bench measures each loop closed, at its own bias. A unit AC current goes into the loop's gate node and then its output node, the two runs give the impedance matrix, and its inverse gives the return ratio of the transconductance (the self-bias loops) or the loop product (the reference).
- The start-up bench ramps the supply from 0 V with every node discharged, in 1 us and 20 us, and prints the worse time. It fails the run (1000 us) when the final reference current lies outside 3 to 25 uA or the start-up device still conducts at the end, so a reference that never starts, or a start-up that never lets go, cannot pass on flat end values. The project's own rows reference_live and startup_released hold the same two checks as figures.
- The linesense bench starts the supply from 0 V, rests at vdd, steps to 0.9 vdd and rests again, and prints how far the settled reference current and vblo moved.
- `model/` is the noise and error model (see Noise and error model above). `tests/test_model.py` checks it on cases with known answers: an ideal switched network with 50% square windows gives 2/pi, a resistor at the IF node gives 4kTR, a cubic with a known g3 gives its known intercept, a supply-pin term mixing with vgm's second-order swing adds its known cubic, a modulated white source gives its mean power, the worse product and the gain error's magnitude are taken in either order, the clamp's devices are classed in a flat extracted core and through the schematic's hierarchy, and missing, cut or garbled simulation output fails, a missing, garbled or unsettled vgm reading among it. `tests/test_model_blocks.py` checks the fits of the block runs on synthetic tables with known coefficients, fold_gm's three-terminal surface among them.
- Planted faults: `tests/faults/startup_gate.patch` ties the start-up device's gate to vdd, and the start-up row catches it. `tests/faults/quad_gate_swap.patch` puts quad unit a1's gate on lon in the layout script, and the core's LVS catches it. `tests/faults/lo_coupling_width.patch` retypes the width of the LO buffer's output capacitors as 1 um, so the window falls to 29% at tt and the typical gain row catches it (5.2 dB against at least 9 dB, in a conversion run on a patched copy). It was first aimed at the noise figure row, which caught it too (up to 23.0 dB at ss_cold, 1.08 V, -40 C), but that reruns the model at twelve ends and took 377 s of the CI run.
- `make crossings` runs each block's shortest bench at the crossings of the ranges (`review/crossings.toml`), outside CI.
- The I/Q pair's benches are `iq_conversion`, `iq_quick` (one 20 MHz IF period, for the mismatch and source-imbalance rows), `iq_flatness` (a command bench that runs one deck a tone, each on one thread), `iq_power`, `iq_divider`, `iq_startup` and `iq_stability`, with `lo_windows` (the divider and gates into the octet's gate load, with each window's width and centre), `divider` and `lo25` as block benches. They read nets only. `measure/quadrature.py` turns the I and Q tones into each channel's gain, the gain and phase errors and the image rejection, IRR = (1 + 2(1+e)cos p + (1+e)^2) / (1 - 2(1+e)cos p + (1+e)^2), and reads the gap between consecutive gates at a switch unit's threshold. `tests/test_quadrature.py` checks it on synthetic pairs of known gain and phase error, with Q leading I (a swapped sign must read far under 0 dB), the worse channel and the smallest gap picked in either order, an overlap read as a negative gap, and missing or garbled tables.
- `measure windows` reads each gate's width and its centre against its ideal place a quarter, half and three quarters of a period after lo0's, and `measure window-spread` gives the mean, sigma and range of each over mismatch samples against the 0.8 and 0.6 ps budgets. `measure twotone` and `iip2` read a second window and fail unless the two agree within 1 dB. `tests/test_quadrature.py` and `tests/test_measure.py` check them on pulses and tones of known width, centre and level, in both orders where a worst is picked, with a swapped gate order, a product that moves between windows, and missing or garbled input.
- `iq_startup` ramps the supply in 1 us and 20 us with the LO and RF quiet and reads the reference current (the drop on its source resistor) and each latch's tail current (the drops on its loads) to 1%, then starts from the operating point, ramps the LO in over 30 ns, and fails the run unless the divider divides with q a quarter period after i.
- Planted fault of the I/Q pair: `tests/faults/octet_quadrature_swap.patch` swaps lo90 and lo270 at every switch of the octet, so Q leads I, and the iq_source_balance row catches it (three short runs, about 50 s on 8 cores).

## Open items

`signoff/pending` lists what is not met or not built, and `make test` prints it. Every row, cell and fault of the specification is built and met for the single mixer. The I/Q pair's missed rows stand there with their best figures (power, the divider at the slow corners, the gate gap at the 125 C ends, and image rejection under mismatch), and so does the model's IIP2, which is not written yet. One unit test is a listed miss that `make unit` prints and that does not fail CI: the curve fit's fifth-order coefficient reads 1.5e-12 against its 1e-12 bound with this machine's NumPy, the rounding of the test's own data, and a second test bounds what the unused terms add at the edge of the range. Two findings of the crossings and the start-up ends stand there too, not mended: the reference current moves 1.61% for 10% of supply at ss with bcs passives, 1.32 V and 125 C, and with the LO quiet the I/Q divider can rest free-running, which the supply ramp reaches at three 1.32 V ends where iq_startup does not run. The design review findings and their coverage are in `doc/design_review.rst`, and the failures met on the way are in `doc/failures.md`.

- The transconductor clamp misses two of its own targets: the pair's power at ff is 22.3% over tt's (20% aimed for) and the noise figure spreads 3.1 dB over the ends (3 dB aimed for); see The transconductor held over supply and temperature.
- The tuning capacitors make the resonance follow the MIM corner by about 3.5% either way.
- The model's IIP3 is 0.2 to 1.2 dB optimistic against the two-tone runs, and its offset sensitivity to one unit's threshold reads about 2.5 times the transistors' in the one check made.
- The I/Q pair's flatness command bench runs its three one-tone decks one after the other, 215 to 307 s in the clean-clone run.

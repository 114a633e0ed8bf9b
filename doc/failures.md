# Design failures

Each entry is a failure met while building the mixer, with its cause and the fix.

## Tank tuned to the planned capacitance
The first tank had 14 nH a side, sized for the planned 300 fF a node. The conversion bench gave 3 dB at tt, and an AC run put the node's resonance at 5.3 GHz. The schematic's source nodes hold only about 100 fF (transconductor drains, C2, quad junctions and the estimated wires), so the tank was far off tune. The inductance is now set against the node's own capacitance (38.7 nH a side), and `make tank` prints the resonance with every capacitance in place.

## Transconductor self-bias loop at 48 degrees
With a 10 kohm feedback resistor the self-bias loop had 48 degrees of phase margin at tt. Below resonance C2 and the tank look like 1 pF to ground, which puts the output pole near 40 MHz, only six times the input pole. A 100 kohm resistor moves the input pole near 1 MHz and gives 88 degrees at tt and 68 at ss_cold.

## Tank Q read low
The tank's series resistance was first computed for Q = 7.5 from the series and substrate losses alone, and the AC run read 7.34. The oxide capacitance lifts the apparent inductance near resonance. The series branch is now set 2% better, and the tank reads 7.50 at 2.44 GHz.

## Flatness runs at the wrong IF
The first flatness deck set the LO with `alterparam flo = {$rf - 10meg}`, which ngspice does not evaluate, so the second and third runs kept the old LO and put the IF at 50 and 90 MHz (-30 and -56 dB at 10 MHz). The LO is now a parameter expression of the RF frequency, re-evaluated on each `reset`.

## Reference current follows the supply
The reference current moves 3 to 5% over the last 10% of the supply ramp because of the output conductance of the large device of the beta multiplier. With a 20 us ramp this sets the start-up time near 1.2 to 1.5 us. A cascode was tried and dropped, because at 1.08 V no bias kept both devices saturated over the corners.

## Start-up barely needed at tt
The reference starts from leakage at tt and on the hot corners, but took 5.4 us at ss_cold without the start-up device. With it ss_cold starts in 0.05 us after a 1 us ramp. This is also why the planted start-up fault is a device that never turns off, not one that never injects.

## Narrow sense device
The sense device that turns the start-up off was 0.5 um wide, and its narrow-width threshold shift left the start-up's gate at 0.55 V at ss_cold. It was made 1 um wide and 4 um long (2 um wide since, see Start-up device held on cold at 1.32 V).

## ngspice names
A net named `ng` collided with the MOS parameter, a parameter named `ln` with the log function, and a vector named `c` with the speed of light. `pi` is not defined in `.param` expressions. `{vdd}` is not replaced inside `.control`, so the power bench multiplies by `v(vdd)` instead.

## LO window spread over corners
A symmetric buffer chain gave a window of 27% at ss_cold and 43% at ff_hot, and a sine-like drive spread about 25 points. The threshold minus vblo moves by 100 mV over the corners while the gate swing follows the supply. The second inverter now trips well below the first one's bias point, so its output is high for about 40% of the period. That duty caps the window at the fast corners and the rounded edges set it at the slow ones. The gain runs now see 32.9 to 40.0%.

## Low gate swing at ss_cold
The first cut of the buffer's self-biased inverter drew 44 uA and gave a gate amplitude of 0.31 V at ss_cold. It was enlarged to 7 um / 32 um (0.3 mA at tt).

## vblo bump when the LO starts
The buffer's output node rests low at the operating point, so the output capacitors dump charge onto vblo when the LO starts. A 294 fF output capacitor lifted vblo by about 120 mV for 200 ns. The output capacitor is now 150 fF with a shorter series resistor, which halves the bump with the same windows, and the conversion bench measures from 100 ns.

## Flatness deck over its time budget
Three 300 ns transients took 125 s on one thread at tt, over the 2 minute budget. Each tone now runs 200 ns and is measured over one IF period after 100 ns of settling, which holds whole periods of every tone. The deck takes 79 s and the spread moved from 0.091 to 0.089 dB.

## IIP3 near its limit
The transistor two-tone run at tt gives -9.5 dBm, just over the -10 dBm limit, so the corners are likely to miss it. With an ideal sine LO in place of the buffer a switch of twice the width gave 3.5 dB more, but with the real buffer a switch of 1.5 times the width gave only 0.5 dB more and pushed the resonance down, so the quad was left at 10 um a switch. Which of the transconductor and the switches dominates is left to the model, which cascades both.

## IIP3 at the highest-gain end
The first netlist read -10.5 dBm at ff, 1.08 V, -40 C (gain 17.0 dB) in the two-tone run, under the -10 dBm limit. We ran three cases at that end, each a copy of the schematic with one change:

| Case | Gain | IIP3 |
|---|---|---|
| first netlist | 17.0 dB | -10.5 dBm |
| IF loads halved to 3.9 kohm | 13.3 dB | -9.6 dBm |
| transconductor output held by 10 nF, its current copied into C2 by a controlled source | 15.1 dB | -13.4 dBm |
| 150 fF MIM from yp and yn to vss, tank retuned to 16.4 nH | 12.4 dB | -7.7 dBm |
| 216 fF MIM from yp and yn to vss, tank retuned to 13.0 nH | 11.4 dB | -6.9 dBm |

Halving RL cost 3.7 dB of gain for 0.9 dB of intercept, and holding the inverter's output made the intercept worse, so the swing at the inverter's output is not what limits it. The held case also took the inverter's drain capacitance off the source node, which raised the tank impedance. Every case fits one reading: the RF swing on yp and yn sets the intercept. With 37.5% windows no switch conducts for about a quarter of each period, and the folded current then charges the source node through the tank impedance (4.8 kohm a side with 102 fF), while partly-on switches see that swing across them. The source nodes now carry 216 fF MIM capacitors a side, which brings the node to about 320 fF and the tank impedance to 1.5 kohm, near the plan's 300 fF budget. The node is also less sensitive to wire loads. The controlled source of the held case was used in that run only.

## LO buffer testbench measured before vblo settled
The LO buffer testbench first took vblo from a behavioural source with 5 kohm behind it, which settled within the 35 ns it allowed. With the bias block in its place vblo was still 46 mV high at 35 ns at tt, and the window read 38.8% against 37.5% settled (schematic). The output capacitors lift vblo by 60 to 80 mV when the LO starts, and the bias block's 1 pF filter brings it back with a 30 to 46 ns time constant. The testbench now runs 300 ns and measures the last twelve periods, where vblo is within 1 mV of its final value at tt, ss_cold and ff_hot.

## Well tap buried layer under NBL.a
The first core layout failed NBL.a (nBuLay at least 1 um wide) at each PMOS well tap. The deck derives a buried layer from the NWell shrunk by 1 um and merges it with the tap's own, which stood 0.93 um proud of the derived one at the well's edge. The tap now sits at mid-height of the PMOS and the well reaches 1 um past it, so the tap's buried layer lies inside the derived one.

## Single vias on Metal3 and Metal4
The Metal2 to Metal5 stacks at the capacitor bottom plates were first one via wide, and their Metal3 and Metal4 pads (0.06 um2) failed M3.d and M4.d (0.144 um2). They are now two by two.

## Unequal crossings in the quad buses
In the first quad layout each strip and gate riser stopped at its own bus, so the buses near the devices were crossed less often than the far ones. The extracted core read 18.9 fF on yp against 19.4 fF on yn, 7.3 fF on ifp against 9.1 fF on ifn, and the conversion bench gave 0.09 ps of lop-lon skew at tt. Every strip and riser now crosses the whole stack, which gives 20.6 fF on both source nodes, and the skew reads 0.02 ps (extracted, tt).

## Longer devices in the beta multiplier
To cut the supply tracking of the reference, xnbig was lengthened to 96 um / 6 um and the three PMOS of the mirror to 24 um / 6 um, each at its old W/L. The linesense bench on the schematic gave an Iref change of 1.97, 2.07 and 1.83% from vdd down to 0.9 vdd (tt, ss_cold, ff_hot) and a vblo change of 0.93, 0.60 and 2.39%, against 3.7, 4.6 and 3.0% and 0.84, 0.30 and 2.5% before. The kit's NMOS keeps an output conductance of about 0.35/V of its current in weak inversion at any length (operating points of xnbig at tt: 0.59/V at 2 um, 0.38/V at 10 um, 0.35/V at 16 um), so length removes only the short-channel part. The longer xnbig also has a lower threshold and raised Iref to 12.2 uA at tt, and lengthening xndiode with it left the start-up device on at ss_cold. xnbig is now cascoded instead.

## Cascode with the short PMOS mirror
The first cascode kept the PMOS at 8 um / 2 um. xncas (16 um / 2 um) took its gate from a 26 kohm resistor between the mirror output and ngate, which holds the gate 0.19 V above ngate at tt and keeps xnbig and xncas saturated at each corner's vdd and at 0.9 vdd. The linesense bench on the schematic gave 0.81, 1.05 and 0.81% for Iref and 0.18, 0.03 and 0.70% for vblo (tt, ss_cold, ff_hot). The rest is the PMOS mirror's own output conductance, whose drain now sits 0.19 V higher. The three PMOS are now 24 um / 6 um at the same W/L, xncas is 32 um / 4 um, the resistor is 23 kohm, and xrsrc is 52 um to bring Iref back near 8.3 uA. The bench now gives 0.46, 0.55 and 0.53% for Iref and 0.13, 0.05 and 0.55% for vblo.

## Tuning capacitor strap under TM1.b
The first strap from the tuning capacitors' top plates to the vss rail was a 2 um TopMetal1 bar across the two plates with a 2 um riser on the centre line. DRC found two notches of 1.39 um between the riser and the plates (TM1.b, 1.64 um). The plates are now joined by one TopMetal1 block over their full height, and the riser leaves its lower edge.

## Tank Q after the retune
With 12.65 nH a side the tank read Q = 7.60 at 2.44 GHz, because its series branch still carried the 2% allowance fitted for the oxide capacitance at 38.7 nH. The oxide matters less at the lower inductance, and the allowance is now 0.7%, which reads 7.50 (make tank, extracted core, tt).

## Flatness deck over its time budget on the extracted core
With the drawn core in place the flatness deck takes 159 s on one thread at tt, against 79 s on the schematic, because the extracted core simulates each finger as a device and carries about 60 wiring capacitors. Each of its three tones still runs in about 53 s. The deck is left as it is, because a shorter settling time would measure the gain before vblo has settled, and CI stays well inside its time.

## Two-tone products read over a settling gain
The two-tone bench read its products over 100 to 600 ns. The conversion gain still drifts there (11.91 dB over 100 to 200 ns, 11.94 dB over 200 to 300 ns in the conversion run at tt), and the drift puts sidebands about 56 dB under each fundamental into every bin 2 MHz apart. At -40 dBm a tone the bins of the third- and fifth-order products all read 23 to 41 uV (an IIP3 of -12 dBm that no cubic can give), while an LO-only run reads 0.02 uV there. At -30 dBm the sidebands were as large as the products, which made them 5.6 dB apart (-4.9 and +0.7 dBm at tt). Read over 200 to 700 ns of a 700 ns run, the products are 168 and 165 uV, the fifth-order bins fall to 7 uV, and the intercepts are -3.5 and -3.3 dBm (extracted core, tt). The bench now runs 700 ns and reads from 200 ns.

## Model IIP3 with the switch as a function of vds alone
The model's first IIP3 took each switch's nonlinearity from a sweep of vds with the IF terminal at 0 V, as g2 vds^2 + g3 vds^3. It read 0.0 dBm at tt, about 3.5 dB above the two-tone run once that was read after settling. A sweep of both terminals showed that the switch has almost no vds^2 term: its second-order current is the common mode of its terminals modulating its conductance, through the body and the source voltage. The model now takes each switch's current as a surface in both terminal voltages (fitted over 10 mV, because wider fits bend the third-order terms), and reads -2.5 dBm at tt against -3.5 dBm, and within 1 dB at every end.

## Model offset from the DC part alone
The model's first offset estimate multiplied each unit's change of DC current by the network's DC transresistance. It gave 0.15 mV at 3 sigma, against 0.033 mV from the 20 mismatch samples. The change of a unit's current g(t) v_ds(t) also has components at every LO harmonic, and the switches commutate those to the IF output as they do a signal. Carried through the solved network at every harmonic, the estimate is 0.039 mV at 3 sigma (tt).

## Two-tone deck over its time budget
Reading the products from 200 ns makes the two-tone deck 700 ns long. It took 194 s on one thread within the full mixer run with every core busy (ff_hot, 1.08 V, -40 C), over the 2 minute aim for one deck, against 135 s for the 600 ns deck. It runs once in CI, at the worst end, so it is left at that length.

## Divider restorers dead at ss_cold
The first divider restored each CML output with an AC-coupled self-biased inverter of 1.5 um and 3 um. It divided at tt, ff_hot and at ss, 1.08 V, 125 C, but not at ss_cold: with both thresholds raised by the cold, an inverter at its trip point on 1.08 V runs in weak inversion, and so small a device has no gain left at 2.4 GHz. A mirror-load sense amplifier in its place had too little current at ss_cold to swing the next inverter, and its wider pairs loaded the latches until they stopped regenerating. The latches themselves needed 12 um rppd loads (3.2 kohm) to regenerate at ss_cold.

## Gate skew spread over the whole chain
The first fold_lo25 skewed every stage (weak pull-downs in the NOR and the inverter, a weak driver pull-up) so that consecutive gates would cross under the switch threshold. The skew narrowed each internal pulse, so the 104 ps pulse died in the chain at ss_cold and no gate reached the threshold (0.51 V). At ff_hot the threshold is only about 0.23 vdd, and the same skew left the gates overlapping by 9 ps. A skew made by sizing follows the speed of the corner, while the skew the gap needs follows the threshold.

## Start-up deck held its supply at zero
The I/Q start-up deck's second part meant to start from a live operating point, but its supply source still read 0 V at time zero, so the operating point was solved with no supply. The supply source now starts at a share of vdd given by a parameter, 0 for the ramps and 1 for the LO part.

## Gate interlocks that cost the window
A series PMOS in each driver's pull-up, gated by the previous gate, made every gate wait until the one before it had fallen. The gap then became the time the stack takes to charge about 45 fF to threshold, about 30 ps at tt and 75 ps at ss_cold, which left no window at ss_cold. A ring of NORs glitched at each handoff, and a lead input delayed through an rppd slowed its edge so much that the ss_cold pulse died. The cell keeps a strong symmetric front end and puts all the skew in the driver.

## Divider duty moves the gate windows
On the gate generator's own bench, with ideal 50% inputs, the chosen sizes gave positive gaps at ss_cold. Inside fold_iq the divider's outputs have 45.6% duty at ss_cold and 52.6% at tt and ff_hot, and a gate made from the inverted outputs is open for 75% minus that duty less its skew, so the windows widen to about 27% at ss_cold and the gates overlap there. Gates built on the rising edges alone (i AND NOT q, and so on), which are a quarter period apart whatever the duty, were tried with three sizings each of two forms, and either died at ss_cold or overlapped by 17 to 27 ps at tt and ff_hot.

## Divider power over its share
Three divider cuts were measured at 1.2 V and 27 C: the first (self-biased restorers) took 1.45 mW at ff but did not divide at ss_cold, the second (tails clocked directly, sense-amplifier restorers) 1.41 mW at tt and 1.56 mW at ff, and a third pass with shared sense stages, smaller tails and lower latch current gave no cut that still divided at ss_cold within 50 +- 5% duty. The latches need about 0.65 mW to regenerate at ss_cold, and the sense tails and inverters about 0.7 mW to restore the edges there.

## Shared-tail latches at 1 kohm without regeneration
The second divider steers each latch's current between its track and hold pairs from one shared tail node, so the latches switch where lo2p and lo2n cross. With 1 kohm loads, 2 um pairs and about 0.25 mA a latch it did not divide at all at tt: the hold pair's gm R was near 1 and the seeded imbalance died away. Hold pairs of 8 um divided at tt, but at ss_cold the reference gives only 0.6 of its tt current and rppd is 10% higher, so the swing fell to about 0.17 V and each latch settled half switched (its high side 50 mV under vdd) and would not divide above 2.5 GHz. Loads of 1.66 kohm, 6 um hold pairs and tails at 24 times the bias diode divide at ss_cold up to 6 GHz, at a swing of 0.49 V and about 0.78 mW of latch power at tt.

## Placeholder restorers dead on the smaller latch swing
With the shared-tail latches dividing at ss_cold at 4.96 GHz and -6 dBm (0.24 V single-ended), the restorers kept for the I/Q pair's first form held i and q at one rail, because their sense pairs were sized for the first form's 0.55 V swing. At tt and ff_hot the same restorers give 53.4 to 55.5% duty. The restorers are rebuilt for the new latch swing.

## Short tail with little common-mode rejection
The shared tail node carries a 12 um tail device and the sources of two 4 um clock devices. The ratio of the clock devices' gate-source swing under a differential input to that under a common input of the same size reads 5.9 dB at tt and 7.4 dB at ss_cold at 4.8 GHz, far from 20 dB, because that capacitance shorts the tail's output resistance at 4.8 GHz. The crossings still follow the difference, so a source 0.5 dB and 3 degrees out of balance moves q against i by less than 0.001 degrees at tt.

## Restorer stages starved by their own tails
The complementary restorer was first cut as two mirror-load sense amplifiers on one latch pair, with 33 uA tails, and then as one pair with a single 50 uA tail into PMOS diodes in parallel with a cross-coupled pair. Neither toggled the gates at tt. A mirror-load output never falls under the tail voltage (about 0.48 V at tt), so the next inverter drew crowbar current and left its output between 0.39 and 1.0 V. The diode-loaded sense nodes rose at about 3 mV/ps, a rise of 165 ps inside a 208 ps half period. A cross-coupled pair 2.5 times the diode and a 100 uA tail make the pair latch and regenerate. It then toggles at tt and ff_hot, at 0.56 and 0.95 mW for the two restorers against 0.35 and 0.4 mW.

## Cross-coupled output pairs held the restorer
Cross-coupled inverters on the restorer's drive and output nodes, at a third of the driving inverters, latched the chain at the operating point and held it there at tt (i between 0 and 0.23 V). Made smaller (0.2 um and 0.4 um on the drive nodes, 0.3 um and 0.6 um on the outputs) they let tt toggle with 59 % duty, and at ss_cold they still held the drive nodes. The cut that toggles has no cross-coupled pair, so its outputs are not exact complements.

## Restorer dead at ss_cold
With the latching pair and the 100 uA tail the sense nodes swing from 0.28 to 0.78 V at ss_cold, against 0.38 to 1.09 V at tt. A first inverter with a 0.4 um pull-down does not trip from 0.78 V, and one with a 0.8 um pull-down toggles at tt with 68 % duty and is still stuck at ss_cold. The sense nodes need to rise to within about 0.2 V of the supply at ss_cold before any fixed inverter can serve all three corners.

## Form-b windows follow the restorer's duty
Without exact complements, lo0 = i and qb is open for the time i and qb overlap, so the windows follow the restorer's duty as in the first form. With the driver pull-up at 2 um by 0.2 um the windows are 19.6 % at tt (54.4 % duty, 22 ps gaps) and 29.9 % at ff_hot (57.8 % duty, -20 ps gaps). A pull-up of 1.5 um by 0.3 um opened the gaps at ff_hot to 24 ps, and the 104 ps pulses no longer reached the 0.41 V threshold at tt.

## Window spread of the first form-b cut
Over 20 mismatch samples at tt (seed 1) the cut without complements lost its windows in 3 samples, and in the other 17 each window's width spread with a sigma of 3.1 to 4.3 % of the period (13 to 18 ps), the centres with 6.3 to 9.2 ps and the worst gap from -12.7 to 29.7 ps. i's duty ran from 45.7 to 62.3 %. The latching sense pair turns the input pair's offset and its own hysteresis into duty, and without complements the duty is the window, so the matching budget waits on a restorer with exact complements.

## Splitter restorer behind a slow sense node
One sense amplifier with a transmission-gate splitter (out through three inverters, outb through the gate and two inverters, cross-coupled pairs at each stage) was tried for exact complements. The pair right after the transmission gate held the splitter at the operating point, and without it the chain still could not follow at ss_cold: the mirror-load amplifier rises at about 4 mV/ps there, and the splitter's input only reached 0.63 V before the next edge.

## AC-coupled inverters without gain at ss_cold
Self-biased inverters AC-coupled from the latch outputs were tried again on the shared-tail latches. At ss_cold the 0.3 V latch swing moves the inverter input by 0.28 V and its output by only 0.12 V, because both devices idle in weak inversion at 1.08 V and -40 C. The restorer keeps a sense amplifier with a tail copied from the reference.

## Form-b gates on complements that do not cross together
lo0 = i and qb, with i and ib from two sense amplifiers of one restorer, needs ib to fall where i rises. Both outputs have 55 to 56% duty at tt, so ib fell 10 to 27 ps after i rose and consecutive windows overlapped by 11 to 49 ps at tt and at the 1.32 V ends. A cross-coupled output pair at half the output inverters halved that skew but not more.

## Windows from falling edges alone
Gates that close on a falling restorer output and open on the falling output of the complement through a local inverter (lo0 = not ib and qb) give windows that no duty can move: at every end the four widths agreed within 0.2 ps and the centres within 0.05 ps, and the gaps ran from 3.4 to 41 ps at 1.2 and 1.32 V. At 1.08 V on tt and ss no window reached the threshold, because the local inverter takes 40 to 65 ps there and leaves the NAND 40 to 60 ps of the 104 ps quarter. Faster inverters and larger NANDs moved the 1.32 V ends to overlaps before the 1.08 V ends came back.

## NOR gates on complements driving the octet
lo0 = not (ib or q) as one NOR with 8 um series PMOS drove the octet directly. Its windows follow the restorers' duty, which moves with temperature: 6% at tt, 1.32 V, -40 C and 32% at ff, 1.08 V, 125 C.

## Gap set by the path's skew
The gates on inverted inputs were kept. Each window then runs from one complement's fall to the next output's rise, so it is a quarter period less the skew of the restorers and the gates between a rise and a fall. That skew is large cold and small hot, where the switch threshold is lowest: the 125 C ends overlap by 1.8 to 6.5 ps while the -40 C ends have 11 to 38 ps of gap. Three widths of the restorers' first pull-down trade the two ends: 1.0, 1.2 and 1.4 um give -5.7, -0.9 and +3.0 ps at ff_hot and windows of 21.9, 15.5 and 5.0% at ss_cold, where about 19% is needed for the 5 dB gain row. 1.0 um was kept.

## Divider free-running with the LO quiet
With equal track and hold clock devices the divider oscillated at ff_hot with the LO quiet, and the start-up deck's 1 us ramp took 6.5 minutes to resolve it (a 20 us ramp would take over an hour). Hold clock devices of 6 um against 4 um for track keep each latch holding when the clock rests, and with the LO running both latches shift their switching by the same amount, so q stays a quarter period after i. Hold pairs of 8 um also stopped the oscillation but lost the -6 dBm points at ss_cold.

## Restorers too slow at 3 GHz at the slow corners
At ss_cold and at ss, 1.08 V, 125 C the latches divide a 6.0 GHz input, but the restorer outputs reach only 0.31 V before the next edge. With the 1.66 kohm latch loads the restorers also gave 23 to 31% duty at 4.96 GHz and -6 dBm; 1.9 kohm gave 37% and 2.2 kohm 42%, so 2.2 kohm was kept.

## LO path power
Three cuts of the LO path's loads were measured at tt, 1.2 V and 27 C: the kept cut takes 4.78 mW in all (divider and restorers 1.95 mW, gates 1.51 mW); gate chains cut by a third take 4.29 mW but leave 14% windows at ss_cold; restorer tails cut from 16 to 12 units as well take 4.09 mW and leave no window at ss_cold.

## Restorers sized up against mismatch
Two restorer cuts with larger devices were run through the LO-path bench with 20 mismatch samples at tt. Sense pairs and mirrors of 3 um instead of 1.5 um narrowed the windows to 58 ps and spread their widths by 8 to 15 ps at 1 sigma; first inverters of 2 um and 4 um at 0.26 um length gave 77 ps and 8.5 to 17 ps. The kept cut gives 95 ps and 5.6 to 6.9 ps. Larger devices slow the amplifier nodes, and each edge then spends longer on a slow slope where a few millivolts of threshold move it by picoseconds.

## IIP2 read on a coarse grid
The two-tone post read every tone at 64 points a period of that tone, so for the 2 MHz beat the LO ripple that the IF still carries folded onto a product some 70 dB under the wanted tone: moving the read's start from 200 to 250 ns changed the beat from 3 uV to about 1 mV. The IIP2 read now samples on the data's own time step, and a test with an LO-rate ripple on a known beat fails on the old read.

## I/Q IIP2 under the floor of its own deck
With the two-tone deck run to 800 ns, the IIP2 of every one of 20 mismatch samples moved by more than 1 dB between the 200 to 700 ns and the 300 to 800 ns windows, and one sample run again with reltol 1e-5 moved alike (48.96 against 54.03 dBm). We first took this for a beat still settling. A spectrum of each sample's IF in 2 MHz bins shows otherwise: the beat (1 to 16 uV) sits within the bins around it at 4, 6, 16, 18 and 20 MHz (1 to 9 uV), which hold fourth- and fifth-order products of the 73 mV IF tones, and the run without mismatch reads 2 to 6 uV at the beat against 5 to 8 uV there. At -30 dBm a tone the beat is not resolved, so IIP2 stays not measured, with a bound of at least 39.6 dBm from the beat plus the floor. A lower tone level would lower the higher-order floor faster than the beat, but was not run.

## Transconductor clamp

Figures in this section come from the clamp bench on the schematic core (fold_core simulated from its schematic, without the extraction's 43 fF a side).

### Clamp that barely held at tt
With the first sizes (inverter 1.5 times the unclamped one, a 0.3 um header, four xcopy units) the pair at ff drew 27% more than at tt at 1.2 V and 27 C. The inverter would draw only 1.6 times the clamp current at tt, so the header took 109 mV, about 4 kT/q, and sat at the edge of saturation while ff sat well inside it. A 2.5 times inverter takes 265 mV across the header at tt with three xcopy units, and a 0.6 um header cuts the drain-induced share of the difference from 5 to 3%. The pair then draws 20.6% more at ff (1.10 against 0.91 mW), just over the 20% aimed for, because the reference alone puts ff 17% over tt (bcs rppd) and a longer header gains little (1.0 um gave 20.1%).

### Hot ends short of gm
The same first sizes gave gm k_in^2 of 4.09 mS at ss, 1.08 V, 125 C against 5.42 mS at tt, 0.75 of it. The header was in triode there and the inverter self-biased at 0.36 mA, so the clamp could not help. The wider inverter draws more at that end, and a clamp lowered from 33 to 26.7 times the diode lowers tt more than it lowers that end, which gives 0.91 at the worst 125 C end.

### k_in read near the tank's resonance
The first size sweep read k_in with the inverter's real load and the old tuning capacitors, and showed 0.97 of tt at the worst hot end. With the real load the Miller capacitance depends on the impedance at xp, so k_in moved by up to 0.05 once the tuning capacitors were retuned, and the same sizes read 0.88. The bench now also prints k_in with the outputs shorted, Cin/(Cin + Cgg), which does not depend on the tank, and the sizes were set again against both.

### Header drop at the weak end
The header drops 75 mV at ss, 1.08 V, -40 C, against about 20 mV aimed for. In weak inversion a 20 mV drop at -40 C needs the clamp current at 1.6 times the current that passes, which with the clamp following Iref (5.1 uA there, 8.3 uA at tt) would set about 0.9 mA an inverter at tt and 2.2 mW for the pair. The drop was left, because gm k_in^2 at that end still reads 0.80 of tt (0.68 with the first sizes).

### Clamp state read from the line sensitivity
The clamp bench first judged the header saturated when the inverter current moved less than twice as fast as vdd. At ss, 1.32 V, -40 C the reference current itself moves 1.1% for 1% of supply, so a header 160 mV into saturation read as triode. The bench now takes the header as saturated once it drops 4 kT/q.

### Start-up held by the slow ramp
Judged on both ramps, the clamp's nodes set the start-up time at 1.80 to 1.86 us, because the header gate sits a diode drop under vdd and follows the last 10% of the 20 us ramp. The start-up benches now judge vgm and hgate on the 1 us ramp only, where the supply has stopped, and read 0.50 to 0.61 us.

### A drawn header five times the transient
The 0.6 um header was first drawn as 120 fingers of 10 um a half, and the diode as nine. Magic extracts one device a finger, so the core grew from about 50 to 352 devices, and the conversion deck on the extracted core took 6.6 minutes against 78 s before, which would have put CI near an hour and a half.

### Fingers past the model's range
The header was then drawn with 40 um fingers (30 a half) and the diode with two of 45 um, 175 devices in all. The tt gain moved from 12.6 to 13.4 dB and the clamp current from 0.37 to 0.46 mA an inverter, with the same W/L. A direct run of sg13_lv_pmos at L = 0.6 um and a 0.45 V gate drive shows why: the current a micron is flat up to 15 um a finger (0.88 to 0.83 uA/um), falls by 35% at 20 um, and at 45 and 90 um a finger is 100 and 500 times too low. The kit's model is not valid there. The header went back to 10 um fingers at 0.3 um length (60 a half, the diode five of 9 um), which keeps the same W/L with half the fingers of the 0.6 um header: 228 devices.

### The header's fingers merged for simulation
With the 0.3 um header the extracted core still carried 228 transistors, one a finger, and the clean-clone `.ci/run` took 63 minutes, a conversion run about 4.8 minutes. Fingers that share all four nets, model and size are exactly parallel in a netlist without wire resistance, so `make extracted` now takes Magic's netlist (`signoff extract` with the configuration's own netlist set aside) and merges each such group into one device with m, keeping the group's total diffusion areas and perimeters (`layout/merge_fingers.py`, 12 transistors). At tt and its four ends the conversion gain moved by at most 0.001 dB and a run went from 262 to 45 s on one thread; over every row of the next clean-clone run the figures moved by at most 0.006 dB, and that run took 18.1 minutes. The offset row moved more (3 sigma 0.061 against 0.045 mV): a merged device draws one width and length error for all its fingers, as the schematic's multi-finger devices do, where Magic's netlist drew one a finger.

### Noise-figure spread just over its target
The noise figure spreads 3.13 dB over the ends (7.83 dB at ff, 1.32 V, -40 C to 10.96 dB at ss, 1.08 V, 125 C), against 3 dB aimed for. The worst end is where the header sits in triode and the inverters run self-biased from 1.08 V, so it follows the inverter's own current there and not the clamp. The three sizings recorded above (the first sizes, the 2.5 times inverter with the clamp lowered to 26.7 times the diode, and the drawn core with 0.3 um header fingers) were judged on gm k_in^2 at the 125 C ends, which sets that end's noise; the model's noise figure over all ends was read on the last one only. Raising gm at that end further needs a wider inverter, which raises the pair's current at every other end as well.

## Start-up device held on cold at 1.32 V
At 1.32 V and -40 C xstart never turned off at tt, ss or ff. The pull-up (0.15 um by 10 um, gate on vss) sources most there, 0.90 uA at tt and 0.77 uA at ss, while Iref is lowest, and the 1 um xsense sank only Iref/8 of the current the loop would settle to. kick rested at 0.67 to 0.76 V, xstart fed 82 to 93 nA into the loop, and Iref followed the pull-up and with it the supply: the start-up device's drive read -0.03 to -0.06 V, the reference current moved 1.46 to 3.75% from vdd to 0.9 vdd, and the start-up deck failed its release check. The start-up and line rows had run at tt, ss_cold and ff_hot only, and the crossings at 1.08 V only, so that end was never simulated. The rows now run there.

Three cuts were run on the extracted core with the other blocks as schematics:
- xsense 2 um wide (Iref/4, 1.55 times the pull-up at the worst end) released xstart everywhere, by 0.53 to 0.76 V, with the reference line at most 0.57%. But the I/Q divider came out of the 1 us ramp free-running at ff_hot (see the next entry), and that deck then took 982 s for its 1 us ramp alone, so iq_startup could not finish. Left out.
- xsense 1.5 um released xstart with 1.16 times the pull-up, too little margin for a corner the rows do not run. Left out.
- xsense 2 um with xstart 2 um wide is kept. Every mixer row holds, the worst start-up over the ends is 1.03 us (0.87 us before, because the loop now finishes its rise alone from 10 to 64% of Iref), and iq_startup reads 1.74 to 1.80 us at its corners as before.
A pull-up 20 um long with the 1 um xsense also left the divider free-running at ff_hot and was not run further. xstart still conducts 100 to 1700 nA on both ramps at -40 C. At 125 C the reference starts from leakage before the pull-up can lift kick, as it did before.

## Divider left free-running by the start-up ramp
With the LO quiet the divider has a free-running state beside its held one at tt, ss_cold and ff_hot. A 50 uA pulse of 100 ps into one master node, with the start-up as it was before, sets it running at full swing (1.0 V at tt, 1.4 V at ff_hot), and it keeps running. Which state the supply ramp leaves it in depends on how nbias comes up. With the kept start-up, the 1 us ramp leaves it running at tt and ss at 1.32 V and 125 C and at ff at 1.32 V and -40 C. The iq_startup row does not run at those ends, and its deck would not finish there. This is not mended and stands in signoff/pending.

## Reference cascode squeezed hot with the bcs passives
At ss with bcs passives, 1.32 V and 125 C, the reference current moves 1.61% from vdd to 0.9 vdd (vblo 0.90%), against 1%. The low rppd raises Iref to 15 uA, and with it the drop on xrcas, so at 1.19 V only 88 mV is left across xncas and it leaves saturation. The same squeeze gives 1.32 to 1.52% from 1.2 V down to 1.08 V at 125 C at tt, ss and ff, where no row runs. This is not mended and stands in signoff/pending.

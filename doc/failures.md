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
The sense device that turns the start-up off was 0.5 um wide, and its narrow-width threshold shift left the start-up's gate at 0.55 V at ss_cold. It is now 1 um wide and 4 um long.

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

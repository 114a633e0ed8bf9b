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

# vbp slew after power-down

From power-down vbp starts at vdd and must fall about 0.8 V. In the folded amplifier the pull-down is the cascode current alone, about 15 uA at slow, into roughly 4 pF, and benches/reference.spice at slow settled vbp to 0.1 % only 305 ns after bias_en (schematic).

We added a slew boost, a short NMOS from vbp to ground whose gate is the input side's folding node. While x is far below vref that node rises to about 0.7 V, and near balance it sits at 0.15 to 0.2 V. Two problems followed:

- At fast and 100 C the boost leaked 165 nA at balance, which moved the offset to 6.8 mV and raised the loop's crossover. A matching device now pulls the mirror diode from the other folding node. The two leak alike and the mirror cancels them at vbp, and the same device speeds vbp up when x overshoots.
- In power-down the folding nodes floated high at fast, the boost turned on against vbp's park device, and the power-down current was 487 uA. Both folding nodes are now held low in power-down.

A stronger boost (2 um) settled slow in 249 ns but overshot at fast, where vbp fell to 0.32 V against 0.59 V and took 260 ns to recover. A current-limited boost from biasn was slower at slow (312 ns). We kept the 1 um device. bias_settling is now 217 ns (tt), 230 ns (slow) and 213 ns (fast), reference bench, schematic.

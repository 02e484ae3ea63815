# Sampler: DAC3 draws DC from the ladder rails

DAC3 is eight inverters supplied from vqh and vql, each driving one R_g unit, and the four units of a side join at rp.
With a mixed code the units of a side connect rp to both rails, so DC flows from vqh to vql through them: 2 x 0.4 V x k(4 - k)/(4 R_unit) for k ones.
The ladder holds about 118 uA, so its span moves with the code and the thresholds remember the last codes.

The sampler bench sweeps the code at DC and prints the current out of vqh. With the R_g units now 62.6 kOhm (see g1-gain-parasitics.md) it is larger than before:

| Corner | code 0 | code ±1 | code ±2 |
| --- | --- | --- | --- |
| tt | 12.3 uA | 9.2 uA | 0 |
| slow | 11.0 uA | 8.2 uA | 0 |
| fast | 13.6 uA | 10.2 uA | 0 |

## Fix

DAC3 now selects the level from the ladder itself: vqh, tap2, middle, tapm2 and vql are vcm + 0.1 c for c = 2 to -2, and the quantizer brings them out. Each level reaches d3p (or d3n) through two transmission gates in series, driven by t and its neighbour, so every code sees the same resistance and a thermometer code selects exactly one level. The R_g units became one chain of four 3.5 kOhm units a side from d3p to rp, which with the two switches makes the same 15.6 kOhm. No DC flows from one tap to another: the sampler bench gives dac3_rail_ua = 0.001 at tt, and g1_path still gives a gain of 0.956 and a pole of 0.157 (schematic).

The switch gates first loaded the comparators' latches so much that the decision time to 90 % of t rose from 0.7 to 1.9 ns at tt. Each t now drives one small inverter pair in the sampler, which drives the gates.

The ladder's span then moved with the swinging code instead: with codes changing every cycle the switched charge of the G1 network draws about 5 uA on average from vqh to vql, 1.15 % of the span at tt. The quantizer keeps its 0.7 % trim, which centres the span over that load.
Run: `signoff sim signoff/praxel.toml sampler --corner CORNER` and `g1_path` (schematic).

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

Not fixed yet. Any resistive mix of two rails passes DC between them, so DAC3 needs a source at each of its five levels.
The simplest is to select the level from the ladder itself: vqh, tap2, middle, tapm2 and vql are vcm + 0.1 c for c = 2 to -2. Four 2:1 transmission-gate muxes a side, driven by t and tb, pick one tap, and one R_g chain of four 3.9 kOhm units in series runs from it to rp. No DC flows, the level is exactly the quantizer's, and one chain has a sixteenth of the rppd area of four parallel units, so rp loses most of its unit capacitance.
This needs the quantizer to bring tap2, middle and tapm2 out as ports. Splitting C_S into one piece a unit with its own rp node was also considered: it has no DC path but each piece is charged to a rail and then returned to X_Q every period, which draws about 13 uA of switched current from vqh that depends on X_Q.
Run: `signoff sim signoff/praxel.toml sampler --corner CORNER` (schematic).

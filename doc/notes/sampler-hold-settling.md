# Sampler: bank does not settle within the track half period at slow

At slow the hold error was 60 mV (11.6 mV at tt) for 0.8 V steps of X_Q between two tracks.
The bank returned from driving G1 with its plates near the DAC3 level and had to settle through the 1 kOhm source, the top gate and the bottom gate to vcm (about 1.15 kOhm each at slow, L = 0.5 um) within 15.6 ns, about 2.5 time constants.
Widening the gates alone did not help much, because the top gate's channel charge then landed on C_S and added about 2.5 % of X_Q to the held value.

Fixed by four changes:

- The bank samples on its bottom plate. Each bank side has a small local inverter pair that opens the top gate one pair of inverter delays after the bottom plate lets go, so the top gate's channel charge goes back into X_Q.
- The bottom plates of the two sides are shorted to each other during track, and each is held at vcm by a small gate. The short carries the differential charge with half the junctions on each plate.
- The track gates use L = 0.3 um, which gives a lower resistance than L = 0.5 um at the same width at slow, with less channel charge.
- C_S is 1.5 pF a bank side instead of 2 pF. The enhancement pole's lower bound C_g/(C_S + C_g) rises from 0.11 to 0.14.

| Corner | error_mv | switch_kohm | kick_mv |
| --- | --- | --- | --- |
| tt | 4.3 | 0.24 | 83 |
| slow | 7.0 | 0.61 | 55 |
| fast | 7.4 | 0.15 | 103 |

Run: `signoff sim signoff/praxel.toml sampler --corner CORNER` (schematic).

# Last integrator layout: wide fingers moved the op-amp's currents

To cut the number of transistors in the extraction, the second pass first drew the arrays that need no unit matching as a few wide fingers: the sinks as 8 fingers of 45 um a side under a diode of two 10 um halves, and the output stage as 6 fingers of 48 um.
LVS passed, since it compares the total width, but the extracted op-amp was another circuit:

| Bench at tt | Schematic | Wide fingers |
| --- | --- | --- |
| loop_last, idd_ma | 1.138 | 1.668 |
| loop_last, gain_db | 53.8 | 50.4 |
| loop_last, cm_error_mv | 1.3 | 24.1 |
| g1_path, g1_gain | 0.955 | 0.942 |

The kit's model gives a narrow finger a higher threshold.
The sinks run at about 0.28 V of gate voltage (L = 2 um), close to weak inversion, where 18 mV is a factor of 1.6 in current: in a DC test 360 um of 45 um fingers under a 10 um diode carried 673 uA from 20 uA, and 360 um of 20 um fingers under the schematic's 20 um diode 410 uA.

Note also that the schematic's devices give ad and as, and the kit's subcircuit then drops ng, so each of them is simulated as one finger of its whole width.
The width that a finger must have in the layout is therefore the schematic device's w (20 um for the sinks and their diode, 8 um for the output stage and the loads), and a mirror's diode and outputs must share it.

The fix is to draw every finger at the schematic's width and to merge the parallel fingers for simulation instead (doc/notes/layout-extraction-cpu.md).
The rows of 45 and 48 um fingers also broke the latch-up rule (LU.a and LU.b, every active area within 20 um of a tie), since their channels put the ties far from the devices' middle, so they needed ties inside the rows as well.

Runs: `signoff sim signoff/praxel.toml loop_last --corner tt --samples 0` and `g1_path` on the extracted netlist, and a DC deck of the two mirrors on the kit's tt models.

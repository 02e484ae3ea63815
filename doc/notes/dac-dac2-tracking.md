# DAC2 sources and sinks did not match

dac2_unit scaled its source and sink from DAC1's gate lines with other widths and lengths. Long narrow devices do not scale like DAC1's, so a unit sourced 0.337 uA and sank 0.289 uA at tt. The difference, 4 (I_p - I_n) a side, had no path but R1 and lifted the last op-amp's input common mode by up to 0.25 V.

DAC2 now has gate lines of its own inside feedback_dac. A copy of the DAC1 sink feeds thirteen DAC2 source devices in parallel, so one source carries I_u1/13 (0.288 uA against the plan's 0.29 uA). Eight more source devices feed eight sink diodes, so a sink carries what a source does, by a ratio of identical devices at every corner.

The first cut of this still gave dac2_cm_na = -63 nA at tt (benches/dac.spice, schematic). The sink devices are 0.3/4 um for a fast gate line, and their output conductance (55 nS) times the 0.23 V between the diodes' drains and the units' drains was about 14 nA a unit. Each sink is now cascoded, and its diode sits under a matching cascode diode, so both drains sit at vbn2. dac2_cm_na is 2.7 nA (tt), 14.8 nA (slow) and -4.8 nA (fast), and i2_ratio is 0.0776, 0.0762 and 0.0790 against 0.0773.

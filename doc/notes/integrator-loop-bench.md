# Loop benches: operating point and loop gain

The integrators have no DC feedback, so the benches close the loop at DC through 1 MH inductors. The first version tied each output to its own virtual ground. That also closed a common-mode loop through the op-amp's input pair, which has positive gain, and loop_first found a second operating point with both outputs at 0 V. The inductors are now driven from the differential output only (a VCVS about the input common mode), so the common mode is left to the CMFB.

The op-amp sits inside the cell, so the loop can't be opened from the ports with a series probe. The differential loop gain is taken from the two-port admittance matrix seen at the op-amp's input and output ports (two test currents): the reciprocal part is the passive network and the rest is the op-amp's transconductance. On a copy of an early version of the first integrator with a Tian probe at the op-amp output, the two agreed to 0.02 dB and 0.3 deg near the crossover.

The common-mode loop gain is T = H/(1 - H), with H the response of the output common mode to vcm. This holds while vcm and the outputs enter the CMFB pairs alike. With the CMFB open, the positive common-mode path through the feedback capacitors can put a right-half-plane pole in the plant, so the common-mode phase rises through 180 deg at high loop gain (loop_last). Both margins are therefore wrapped into -180 to 180 deg.

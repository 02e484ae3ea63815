# X_Q moves before reset release (open)

Read from the sine bench at tt in the signoff run of the README: X_Q leaves
0 V about 0.65 us after the start, at cycle 8, when run starts the quantizer
clock and the sample-and-hold banks begin to drive the G1 network, while both
integrators are still in reset until cycle 16. The G1 charge and DAC2's pulses
reach the last op-amp's virtual ground, and its reset switches, which now pass
two gates in series, let X_Q settle some 0.35 V away from zero, so the last
integrator leaves reset with that charge on C_F. The loop absorbs it: the peak
of |X_Q| after release was 0.46 to 0.52 V over the corners on the DC inputs,
within the 0.55 V row, and every DC row was met.

Not fixed yet. Holding the banks' drive and DAC2 off until reset is released
(drive enabled by reset_n rather than run) is the likely fix; it needs the
clocking cell and a wake-up rerun at every corner.

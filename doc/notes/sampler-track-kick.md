# Sampler: charge injection kicks X_Q at the hold edge

The track gates are sized for 1.5 kOhm at slow (NMOS 12 um and PMOS 24 um, both L = 0.5 um).
When the gate opens at the rising edge, the signal-dependent part of their channel charge goes into X_Q, which has only 1 kOhm and 0.3 pF at that moment.
The benches show a differential spike of 90 mV at tt (64 mV at slow) about 0.07 ns after the edge, roughly 0.22 times the X_Q level, which dies within a nanosecond but overlaps the comparator decision.

Not fixed yet. Options are to let the track phase end a few hundred picoseconds before clkq rises (a clocking change), to shorten the gates where the slow-corner overdrive allows, or to add half-size dummy gates on the X_Q side.
Run: private transient of benches/sampler.spice at tt and slow (kick_mv).

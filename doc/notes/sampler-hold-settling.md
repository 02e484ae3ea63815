# Sampler: bank does not settle within the track half period at slow

At slow the hold error is 60 mV (11.6 mV at tt).
The bank returns from driving G1 with its top plate at the DAC3 level, and it must then settle through the 1 kOhm source, the top gate (up to 1.15 kOhm) and the bottom gate to vcm within 15.6 ns, about 2.5 time constants at slow.

Not fixed yet. The bottom gate to vcm can be made larger, since it only sees mid-rail, and the top gate can be sized down to 1 kOhm if the kick allows.
Run: private transient of benches/sampler.spice at slow (error_mv).

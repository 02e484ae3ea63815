# Sampler: charge injection kicks X_Q at the hold edge

When the track gates open at the rising edge, their channel charge goes into X_Q, which has only 1 kOhm and 0.3 pF at that moment.
The first version showed a differential spike of 90 mV at tt (64 mV at slow) about 0.07 ns after the edge, which dies within a nanosecond but overlaps the comparator decision.

With sampling on the bottom plate (see sampler-hold-settling.md) nearly all of the top gate's channel charge now goes to X_Q by design, and the top gate opens one inverter pair after the track phase falls.
The shorter L = 0.3 um gates carry less charge for their resistance, so the spike is about where it was: 83 mV at tt, 55 mV at slow and 103 mV at fast, printed as kick_mv by the sampler bench (schematic).

Not fixed yet. The spike still overlaps the start of the comparator decision by a few hundred picoseconds.
Half-size dummy gates on the X_Q side, driven in antiphase, would cancel most of it at the cost of some load on X_Q.

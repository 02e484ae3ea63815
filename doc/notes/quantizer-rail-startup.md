# Quantizer: ladder rails overshoot from a discharged start

The first ladder had a fixed NMOS sink at vql and a PMOS at vqh driven by a common-mode loop on the ladder middle.
From a discharged start all the charge for vql had to pass through the ladder, so the span rose to 0.52 V while vql caught up, and it was still 25 % high 250 ns after bias_en (later 3.7 % with a faster loop).
A 5 uA sink diode on a 1.5 pF gate line also delayed the start by about 100 ns.

We now feed the ladder from both ends with equal mirrored currents (8 I_ref each) and drive the middle with an NMOS follower from a small common-mode amplifier, with a 5 uA bleed on the middle so the follower always sources.
Both rails then charge through half the ladder each, and the span reaches 0.31 % of its final value at 250 ns with a time constant of 38 ns at tt.
The sink diode runs at the full I_ref with L = 1 um.
Run: private ngspice transient of benches/quantizer.spice at tt in /tmp/praxel_quant (span_error_pct, rail_tau_ns).

# Reference amplifier offset and the folded cascode

The first reference amplifier was a PMOS pair on an NMOS mirror with vbp as its output. Its systematic offset came from the mirror's two drains sitting at different voltages, the diode near 0.42 V and vbp at vdd - 0.76 V, so the offset followed vdd. benches/reference.spice gave -1.7 mV at tt and -3.9 mV at slow (schematic), against the 1 mV line of the DC budget.

We rebuilt it as a folded cascode. The pair drains into two folding nodes held at the same voltage by NMOS cascodes, and a cascoded PMOS mirror at the top drives vbp. Three things failed on the way:

- With the cascode gate made from biasp through an rppd, the folding nodes sat at 0.26 V at fast and 0.15 V at slow, because biasp's current follows vdd. The sinks ran near triode at fast and 100 C, with an output resistance of about 60 kOhm, and the offset at fast was 1.8 mV. The drop across the rppd now comes mostly from a copy of the DAC source on vbp, which follows I_ref, and the cascodes are 4 um long.
- With the top cascode gate made the same way from biasn, the diode-side PMOS cascode had only 50 mV across it at fast. Its rppd current is now a copy of the DAC sink on vbn.
- A tail taken from copies of the DAC source (so that every current follows I_ref) formed a positive loop with the slew boost: vbp fell, the tail grew, the folding node rose and the boost pulled vbp further down. At slow the start-up check found the loop never settled. The tail is back on biasp.

The systematic offset is now -0.22 mV (tt), -0.34 mV (slow) and -0.23 mV (fast), with pm_deg of 56.3, 60.2 and 58.7 (reference bench, schematic).

Two things got worse. The random offset over 4 mismatch samples at tt is 1.51 mV sigma, against 0.57 mV for the old amplifier with the same seeds, because the folding sinks and the small top mirror add to the pair's own mismatch. The 1 mV 3-sigma budget would need about 0.33 mV sigma, which means several times the pair area and larger, degenerated sinks, and the sinks have no headroom for degeneration at slow. The noise at 100 kHz rose from 24 to 35 nV/rtHz at tt for the same reason. Both are open.

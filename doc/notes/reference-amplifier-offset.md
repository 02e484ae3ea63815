# Reference amplifier offset and the folded cascode

The first reference amplifier was a PMOS pair on an NMOS mirror with vbp as its output. Its systematic offset came from the mirror's two drains sitting at different voltages, the diode near 0.42 V and vbp at vdd - 0.76 V, so the offset followed vdd. benches/reference.spice gave -1.7 mV at tt and -3.9 mV at slow (schematic), against the 1 mV line of the DC budget.

We rebuilt it as a folded cascode. The pair drains into two folding nodes held at the same voltage by NMOS cascodes, and a cascoded PMOS mirror at the top drives vbp. Three things failed on the way:

- With the cascode gate made from biasp through an rppd, the folding nodes sat at 0.26 V at fast and 0.15 V at slow, because biasp's current follows vdd. The sinks ran near triode at fast and 100 C, with an output resistance of about 60 kOhm, and the offset at fast was 1.8 mV. The drop across the rppd now comes mostly from a copy of the DAC source on vbp, which follows I_ref, and the cascodes are 4 um long.
- With the top cascode gate made the same way from biasn, the diode-side PMOS cascode had only 50 mV across it at fast. Its rppd current is now a copy of the DAC sink on vbn.
- A tail taken from copies of the DAC source (so that every current follows I_ref) formed a positive loop with the slew boost: vbp fell, the tail grew, the folding node rose and the boost pulled vbp further down. At slow the start-up check found the loop never settled. The tail is back on biasp.

The systematic offset is now -0.22 mV (tt), -0.34 mV (slow) and -0.23 mV (fast), with pm_deg of 56.3, 60.2 and 58.7 (reference bench, schematic).

Two things got worse. The random offset over 4 mismatch samples at tt is 1.51 mV sigma, against 0.57 mV for the old amplifier with the same seeds, because the folding sinks and the small top mirror add to the pair's own mismatch. The 1 mV 3-sigma budget would need about 0.33 mV sigma, which means several times the pair area and larger, degenerated sinks, and the sinks have no headroom for degeneration at slow. The noise at 100 kHz rose from 24 to 35 nV/rtHz at tt for the same reason. Both are open.

## Sizing for the mismatch row

The row takes the mean plus and minus three sample sigmas of offset_mv over the 4 fixed-seed samples at tt, so with the systematic -0.22 mV the spread must stay under about 0.26 mV sigma. The kit's mismatch coefficients are 3.9 mV um (NMOS) and 2.2 mV um (PMOS) for the threshold. From the operating point at tt the input-referred sigma splits as follows:

| Part | Now | Referred by | Sigma |
|---|---|---|---|
| input pair, PMOS 40/1 um | 2 x 40 um2 | 1 | 0.49 mV |
| folding sinks, NMOS 3 x 12/2 um a side | 2 x 72 um2 | gm_f/gm1 = 1.56 | 1.02 mV |
| top mirror, PMOS 2/1 um | 2 x 2 um2 | gm_m/gm1 = 0.18 | 0.40 mV |
| total | | | 1.2 mV (1.51 mV over the 4 samples) |

The sinks dominate, and sizing alone helps them slowly. They carry the pair's current plus the cascode current, and the folding nodes sit at 0.17 V with vbp at 0.29 V at slow, so the sinks must stay in weak inversion, where gm/I is at its largest. They cannot be degenerated either. Even with the pair moved into deep weak inversion (gm_f/gm1 near 1), 0.26 mV sigma needs about 2 x 400 um2 of pair and 2 x 2300 um2 of sinks. The sinks' common gate would then carry about 30 pF, which its 8 uA diode charges in about 1 us, against 250 ns for bias_settling. The pair's 2.5 pF on x would also put the pole at x (20 kOhm) near 3 MHz, under the 8.7 MHz crossover, unless the reference branch ran at several times I_ref.

We tried an intermediate size on the reference bench at tt: pair 160/1 um, sinks 24/4 um with the diode at four units, top mirror 6/3 um, and the reference branch at four times I_ref (R_ref and R_top as four units in parallel, so the DAC currents are unchanged). Over the same 4 samples the offset spread to 0.31 mV sigma (-1.02 to +0.83 mV, one end just outside), but pm_reference fell to 35.5 degrees and bias_settling rose to 369 ns. With the top mirror at 4/2 um and XCvbp at 60 x 60 um, pm_reference was 48.4 degrees and bias_settling 302 ns, and 2 um boost devices brought it only to 293 ns. At wake-up vbp overshot to 0.27 V and x to 0.45 V, so the slew boost would need retuning around the slower loop as well. The area (about 2000 um2 more) is not the obstacle. The folded cascode cannot reach the row at this headroom without breaking bias settling and the phase margin, so the sizes are back where they were and the row stays open. A fold whose currents are set by rppd (about seven times better matched than a weak-inversion NMOS of the same area) is the next candidate.

The second attempt is in reference-offset-rppd-fold.md and the third in reference-offset-eight-branches.md.

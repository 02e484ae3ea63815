# Reference amplifier offset: an rppd fold (second attempt)

This follows the sizing attempt in reference-amplifier-offset.md.

The second attempt replaced the six folding sinks with one rppd a side (3 x 87 um, about 7.6 kOhm carrying three tail units at 0.18 V). The cascode gate came from a replica of one fold side, a cascode-sized diode on one tail unit above three times the fold resistor, so that the folding nodes and the cascode current follow biasp at every corner. With a resistor under it, a cascode's own threshold mismatch reaches the input divided only by gm1 times R_fold (about 1.9), so the cascodes grew from 8/4 um to 48/4 um. Once the sinks were gone the pair dominated the budget, and it grew to 160/1 um or 240/1 um. The reference branch then ran at four times I_ref (four R_ref and four R_top units in parallel, sixteen source units), which keeps the pole at x above the crossover while every unit still carries the DAC's current.

The figures below come from benches/reference.spice run with ngspice on copies of the cell under build/r2op, at the corner headers and mismatch seeds that `signoff sim` writes. The offset of each sample is the bench's own operating point, which gave exactly the signoff figure for the main design's first sample (1.127 mV). The slow and fast figures of the 160/1 um variant with XCvbp at 60 x 60 um are from `signoff sim` (build/r2-slow, build/r2-fast), and the other slow and fast figures are from the direct runs. The main design's spread is from `signoff sim ... --corner tt --samples 4` (build/r2-base-tt).

| Variant (tt) | Pair | XCvbp | pm_deg | settle_ns | offset_mv | Sigma, 4 samples | Mean +/- 3 sigma |
|---|---|---|---|---|---|---|---|
| main design | 40/1 um | 52 x 52 um | 56.3 | 215 | -0.22 | 1.51 mV | -5.52 to +3.54 mV |
| rppd fold | 240/1 um | 52 x 52 um | 43.9 | 304 | -0.30 | 0.21 mV | -1.003 to +0.25 mV |
| rppd fold | 240/1 um | 66 x 66 um | 54.8 | 253 | -0.30 | as above | as above |
| rppd fold | 160/1 um | 52 x 52 um | 50.1 | 262 | -0.33 | 0.25 mV | -1.17 to +0.33 mV |
| rppd fold | 160/1 um | 60 x 60 um | 56.0 | 235 | -0.33 | as above | as above |

That last variant gave pm_deg 61.8 and 57.6, settle_ns 264 and 264, and offset_mv -0.86 and +0.61 at slow and fast, with pd_current_ua 1.78 at fast. Noise at 100 kHz fell from 35 to 16 to 18 nV/rtHz at tt, and idd_total_ua at tt rose from 625 to about 670 uA for the larger reference branch. The spread comes close to the row, but no size met bias_settling at all three corners, so the cell is back at the main design. Four things went wrong on the way:

- A resistor fold barely moves while the pair is steered. With the whole tail in one resistor the folding node rises to only 0.23 V, so the slew boost never turned on, and settle_ns was 489 (240/1 um pair). We gave the boost devices a small pair of their own with current sinks that take three quarters of its tail. Those nodes sit at 66 mV at balance and rose to 0.7 V at wake-up, but the loop still rang after the boost let go (x overshot vref by 50 mV at 210 ns), and the slower crossover (5.4 to 7.3 MHz against 8.7) left settle_ns at 235 to 304.
- The resistors no longer hide the cascodes' output conductance, so the offset follows the difference between the cascode drains md and vbp, about 9 mV per volt. With a 4/4 um top mirror, md sat 0.28 V under vbp at fast and the offset was 6.9 mV. A 5.5/4 um mirror brings md near vbp at tt, but md follows the cascode current from biasp while vbp follows I_ref, so the systematic offset moves from -0.86 mV at slow to +0.61 mV at fast. A narrower mirror (5/4 um) centred tt at -0.13 mV, but it pushed fast to +0.91 mV and settle_ns at tt to 283 (240/1 um pair).
- At fast and 100 C the wide cascodes leak from the parked vbp and md into the parked folding nodes, and reference_powerdown rose from 0.48 to 1.78 uA. Cascodes of the same area at 24/8 um brought it to 0.74 uA but settle_ns to 315 at fast. Dropping the folding nodes' park devices instead, which the boost no longer reads, kept the 48/4 um cascodes and gave 0.65 uA. With XCvbp at 64 x 64 um that variant settled in 226 ns at fast but 254 ns at slow, where its operating point failed as well.
- The operating point failed, silently falling back to the power-down state, with eight R_ref units in parallel even with nodesets on the branch, and with four units until the folding nodes and the cascode gate had nodesets of their own. Every sample and corner needs that check.

The rppd fold removes the sinks' term, so the spread is now set by the pair's area and by how fast a loop with that pair on x can settle. A 240/1 um pair with the reference branch at eight times I_ref (once its operating point converges), so that a smaller XCvbp can bring the crossover back, and a cascode current taken from I_ref, so that md follows vbp, are the next steps.

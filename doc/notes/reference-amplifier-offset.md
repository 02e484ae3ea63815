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

## An rppd fold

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

## Third attempt: an rppd fold with the branch at eight times I_ref

The third attempt kept the rppd fold of the second one and followed its closing suggestion. The circuit under test was as follows:

- a 240/1 um pair on four biasp tail units, folding into one rppd a side (w = 3 um, l = 87 um)
- 48/4 um cascodes, a 5.5/4 um top mirror, and the cascode gate from a 48/4 um diode above three fold resistors in series (the replica of one fold side)
- the reference branch at eight times I_ref (eight R_ref and eight R_top units in parallel, 32 source units), so every DAC unit still carries its own current, and XCvbp cut to 40 x 40 um
- a slew boost with a pair of its own (16/1 um on two biasp units) into 3/0.5 um sinks on biasn, which take about four fifths of its tail, so the boost nodes sit at 55 mV at balance
- boost devices (4/0.13 um) from vbp and from md to ground, and a 0.5/0.13 um device that pulls md down from the vbp side's boost node

The figures come from benches/reference.spice run with ngspice directly on copies of the cell under build/r3, with the corner headers and mismatch seeds that `signoff sim` writes. For the main design these copies gave exactly the signoff figures (offset_mv -0.219 at tt and 1.124 for sample 1). The variant bench also had the nodesets of the new nodes and the enable change described below. The main design's figures are from `signoff sim signoff/praxel.toml reference` at each corner and at tt with `--samples 4` (build/r3-base-tt, -slow, -fast, -mc). Every figure is from the schematic, on the working copy of branch refamp3.

| Run (schematic) | offset_mv | pm_deg | pm_sink_deg | settle_ns | start_reference_ns | start_sink_ns | pd_current_ua | idd_total_ua | CPU |
|---|---|---|---|---|---|---|---|---|---|
| main design, tt | -0.22 | 61.4 | 56.7 | 207 | 166 | 150 | 0.011 | 625 | 33 s |
| main design, slow | -0.34 | 64.4 | 54.2 | 237 | 182 | 197 | 0.001 | 429 | 30 s |
| main design, fast | -0.24 | 64.0 | 61.2 | 186 | 154 | 137 | 0.48 | 928 | 29 s |
| boost 1/0.13 um, pair 4/1 um, tt | -0.05 | 51.0 | 53.3 | 323 | 266 | 263 | 0.036 | 742 | 99 s |
| listed variant, tt | -0.05 | 50.6 | 53.2 | 238 | 176 | 153 | 0.036 | 742 | 90 s |
| listed variant, slow | -0.58 | 55.3 | 52.8 | 333 | 310 | 264 | 0.003 | 532 | 91 s |
| listed variant, fast | +1.16 | 55.4 | 53.4 | 243 | 209 | 178 | 1.005 | 1060 | 38 s |
| XCvbp 50 x 50 um, tt | -0.05 | 55.8 | 53.7 | 248 | 185 | 183 | 0.037 | 742 | 94 s |
| replica on vbp copies, tt | +0.27 | 47.2 | 51.4 | 229 | 208 | 196 | 0.036 | 745 | 90 s |
| replica on vbp copies, slow | +3.79 | 62.7 | 49.6 | 536 | 553 | 445 | 0.003 | 544 | 101 s |
| replica on vbp copies, fast | -0.03 | 49.4 | 57.1 | 259 | 174 | 176 | 1.004 | 1053 | 34 s |
| replica on vbp copies, pair 480/1 um, top mirror 8/8 um, tt | +1.50 | 47.4 | 48.6 | 325 | 245 | 230 | 0.037 | 745 | 92 s |

start_bias_ns, start_vcm_ns, vcm_settled_pct, pm_vcm_deg and vcm_wake_pct stayed within their rows in every run (at worst 12.6 ns, 55.3 ns, 0.35 %, 60.6 degrees and 2.99 %). The offsets over the 4 mismatch samples at tt (op and loop gain only, 32 to 41 s of CPU each) were these:

| Run (schematic, tt) | Samples 1 to 4 (mV) | Sigma | Mean +/- 3 sigma |
|---|---|---|---|
| main design | +1.124, -1.326, -1.297, -2.460 | 1.51 mV | -5.52 to +3.54 mV |
| listed variant | -0.272, -0.408, +0.113, -0.701 | 0.34 mV | -1.33 to +0.70 mV |
| replica on vbp copies | +0.008, -0.186, +0.340, -0.272 | 0.27 mV | -0.84 to +0.79 mV |
| pair 480/1 um, top mirror 8/8 um | +1.201, +0.992 (two samples) | | |

The variant with its replica on vbp copies meets the mismatch row at tt, but no variant met every row at all three corners, so the cell stays at the main design. The reference branch at eight times I_ref costs about 120 uA at tt (idd_total_ua 742 against 625). The two-stage amplifier was not tried. The failures were these:

- With six or eight reference units in parallel, Newton's method, gmin stepping and source stepping all failed at tt, even with nodesets on every new node (op alone, 9 to 15 s of CPU a run, while four units still converged by source stepping). The fallback is a transient operating point, and it takes the enables' values at time zero, so it found the power-down state (vbp at vdd, x at 0 V). In the variant bench the enables are plain DC sources for op, ac and noise, and their steps are set with `alter @Ven[pwl]` just before the wake-up transient. The fallback then finds the enabled state. The variants still needed it for every analysis at tt and slow (not at fast), so it is a workaround and not a cure.
- The boost was too weak at first. A boost node can rise only to the boost pair's tail node, about 0.5 V while x is at 0 V, and a 1/0.13 um device at that gate took 100 ns to bring vbp to 0.78 V (settle_ns 323). At 8/0.13 um vbp arrived in 40 ns but overshot, and x rose 40 mV above vref. 4/0.13 um was the compromise. These sizes were compared on wake-up transients alone, whose CPU time was not recorded.
- md is parked at vdd and is pulled down only by the cascode on its own side. While the pair is steered, that fold carries the whole tail, its node rises (to about 0.24 V by the tail current and the fold resistor) and the cascode starves. md then stayed near vdd until x came within about 100 mV of vref, and the loop rang once the top mirror woke. The small pull-down on md from the vbp side's boost node brings md down with vbp.
- With the replica on biasp the offset at fast was +1.16 mV. Taking the replica's current from two vbp copies (with a 0.5/0.5 um biasp device to start it), so that the cascode current follows I_ref, brought fast to -0.03 mV. The same change wrecked slow, where vbp is at 0.29 V, md fell to 0.23 V and the fold sat at 0.17 V. The md side's cascode then had 56 mV across it, the loop gain fell to 17 dB and the offset rose to 3.8 mV. A fold at 0.18 V leaves too little room under vbp at slow, so a lower fold voltage (near 0.12 V, with the signal loss in the smaller resistor) would be the next thing to try.
- pd_current_ua at fast rose from 0.48 to 1.00, against the 1 uA row. The likely cause is the reference branch's power-down switches, which must grow with the branch to keep the source's drain voltage equal to the DAC's. We did not split the current by device.
- With the 240/1 um pair the sigma was 0.27 to 0.34 mV. The pair alone should give about 0.2 mV, so the top mirror, the cascodes and the fold resistors add about as much again. With a 480/1 um pair and an 8/8 um top mirror the loop gain fell to 26 dB and the systematic offset rose to 1.50 mV. We did not trace that further.

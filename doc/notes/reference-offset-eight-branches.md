# Reference amplifier offset: the branch at eight times I_ref (third attempt)

This follows reference-offset-rppd-fold.md.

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
